"""The reader of a section's outputs as a user reads them (evas.measure.read_section,
issue 27): f0 at the LP phase -90 deg from its DC phase, Q from the BP peak over its -3 dB
width, gains at the passband or peak; on an exact biquad at the sweep density the block's
bench uses (evas.blocks.biquad.ac_cmd: max(15, 15 Q) points a decade)."""
from __future__ import annotations

import math

import numpy as np
import pytest

from evas import measure as ms
from evas.blocks import biquad as B


def sweep(f0, q, n=None):
    n = n or int(B.ac_cmd(f0, q).split()[2])
    start = min(20e3, 0.02 * f0)
    return np.logspace(math.log10(start), math.log10(200e6), int(n * math.log10(200e6 / start)) + 1)


@pytest.mark.parametrize("f0,q", [(1e6, 0.707), (1.3e6, 2.0), (0.4e6, 5.0), (2e6, 10.0)])
def test_exact_biquad_reads_its_own_f0_q_and_gains(f0, q):
    f = sweep(f0, q)
    lp, bp, hp = ms._biquad_terms(f, f0, q)
    r = ms.read_section(f, 1.1 * lp, 0.9 * bp, 1.05 * hp)
    assert r["f0"] == pytest.approx(f0, rel=2e-3)
    assert r["q"] == pytest.approx(q, rel=1e-2)
    assert r["g_lp"] == pytest.approx(1.1, rel=1e-3)
    assert r["g_bp"] == pytest.approx(0.9, rel=2e-3)
    assert r["g_hp"] == pytest.approx(1.05, rel=2e-3)


def test_lp_only_q_from_the_magnitude_at_f0():
    f = sweep(1e6, 0.707)
    lp, _, _ = ms._biquad_terms(f, 1e6, 0.707)
    r = ms.read_section(f, lp=-lp)          # an inverting output: DC phase 180 deg
    assert r["f0"] == pytest.approx(1e6, rel=1e-3) and r["q"] == pytest.approx(0.707, rel=1e-3)


def test_f0_is_read_at_minus_90_not_at_the_first_point():
    """The sweep's first point lags 1.6 deg at 0.02 f0 (Q 0.707): a reading relative to it
    would sit 2 % high (the swapped reference edge)."""
    f = sweep(1e6, 0.707)
    lp, _, _ = ms._biquad_terms(f, 1e6, 0.707)
    ph = np.degrees(np.unwrap(np.angle(lp)))
    wrong = ms._crossing(f, ph - ph[0], -90.0)
    assert abs(ms.phase_cross(f, lp, -90.0) / 1e6 - 1) < 1e-4
    assert wrong / 1e6 - 1 > 0.015


@pytest.mark.parametrize("shift,inside", [(0.999, True), (1.001, True), (0.995, False), (1.005, False)])
def test_reading_resolves_a_half_percent(shift, inside):
    """Two biquads 0.5 % apart in f0 read apart by more than the 0.1 % the pairs allow for
    the reading itself; 0.1 % apart read within it."""
    f = sweep(1e6, 0.707)
    a = ms.read_section(f, *ms._biquad_terms(f, 1e6, 0.707))["f0"]
    b = ms.read_section(f, *ms._biquad_terms(f, 1e6 * shift, 0.707))["f0"]
    assert (abs(b / a - 1) <= 0.002) is inside


def test_sweep_density_follows_q():
    assert B.ac_cmd(1e6, 0.707) == B.AC_CMD
    assert B.ac_cmd(1e6, 5.0).split()[2] == "75"
    # at the old fixed 15 a decade, Q 5 reads far off: the density is what makes it right
    f = sweep(1e6, 5.0, n=15)
    assert abs(ms.read_section(f, *ms._biquad_terms(f, 1e6, 5.0))["q"] / 5.0 - 1) > 0.1


def test_read_outputs_new_rows_on_an_exact_biquad():
    """response_dev 0 dB, hf_peak -19 dB (LP), lp_rejection_10f0 about 40 dB for the ideal
    section; a 6 dB HP peak at 30 MHz shows in hf_peak."""
    d = B.design()
    f = sweep(d["f0"], d["q"])
    lp, bp, hp = ms._biquad_terms(f, d["f0"], d["q"])
    a = {"frequency": f.astype(complex), "i(vlp)": lp, "i(vbp)": bp, "i(vhp)": hp}
    r = B.read_outputs(a, d)
    assert r["response_dev"] < 0.01
    assert r["hf_peak"] < 0.1                     # the HP plateau is its own passband
    assert r["lp_rejection_10f0"] == pytest.approx(39.9, abs=0.2)
    bump = 1 + 1.0 * np.exp(-np.log(f / 30e6) ** 2 / 0.05)
    a["i(vhp)"] = hp * bump
    assert B.read_outputs(a, d)["hf_peak"] == pytest.approx(6.0, abs=0.3)   # on the grid


def test_the_tester_trims_on_the_read_figures():
    """next_codes and miss use the figures read at the pins (fit['read']) when the
    measurement carries them: a read f0 4 % low raises ktr by 4 % even where the fitted f0
    is on target; the fitted figures alone (an older record) are still understood."""
    from evas.blocks import biquad_bias as bb
    d = B.design()
    codes = bb.default_codes(d)
    fit = dict(f0=d["f0"], q=d["q"], g_lp=1.0, g_bp=1.0, g_hp=1.0,
               read=dict(f0=0.96 * d["f0"], q=d["q"], g_lp=1.0, g_bp=1.0, g_hp=1.0))
    assert bb.next_codes(codes, fit, d)["ktr"] == round(160 / 0.96)
    assert bb.miss(fit, d) == pytest.approx(0.04 / 0.96, rel=1e-6) or bb.miss(fit, d) == pytest.approx(0.04, rel=1e-6)
    plain = {k: v for k, v in fit.items() if k != "read"}
    assert bb.next_codes(codes, plain, d)["ktr"] == 160 and bb.miss(plain, d) == 0.0
