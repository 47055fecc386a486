"""Block vcmbuf (the section's common-mode buffer): the bench at tt held to its targets.

One ngspice process (tt: op, DC load sweep, AC Zout, noise, two load-step transients,
about 5 s), then a second one with the Miller cap shrunk to 1 um x 1 um, which must
break the stability rows (the peaking and ringing checks can fail). Targets are the
design note's (cells/vcmbuf/README.md, evas.blocks.vcmbuf.TARGETS); zout_2meg and
zout_10meg miss their targets at tt and are held to their hand values (2 pi f L)
instead, the noise to a hand floor and estimate."""
from __future__ import annotations

import pytest

from evas.blocks import vcmbuf as vb

pytestmark = pytest.mark.spice


@pytest.fixture(scope="module")
def tt():
    return {m.parameter: m for m in vb.rows(["tt"], tag="test_vcmbuf")}


def _val(rows, p):
    m = rows[p]
    assert m.valid, f"{p}: not measured ({m.note})"
    return m.value


def test_rows_complete(tt):
    need = {"vcm_dc_err", "zout_dc", "zout_2meg", "zout_10meg", "zout_peaking",
            "vcm_shift_60u", "supply", "noise", "step_ring", "step_peak"}
    assert need <= set(tt)
    for p in need:
        assert tt[p].block == "vcmbuf" and tt[p].corner == "tt"
        _val(tt, p)


def test_dc_accuracy(tt):
    assert abs(_val(tt, "vcm_dc_err")) <= vb.TARGETS["vcm_dc_err"]


def test_load_regulation(tt):
    # +-60 uA DC load: the shift is the DC output resistance times 60 uA
    assert _val(tt, "vcm_shift_60u") <= vb.TARGETS["vcm_shift_60u"]
    assert _val(tt, "zout_dc") <= vb.TARGETS["zout_dc"]


# Zout by hand (cells/vcmbuf/README.md, tt operating point): below the loop's crossover the
# output looks like R0 + jwL with L = Cgn / (gm1 gm_o); gm1 = 140 uS (one input device),
# gm_o = gm(MNO) + gm(MPO) = 0.60 + 0.56 = 1.16 mS, Cgn = 350 fF (CC 218 fF + MNO's gate +
# the PMOS gate through CAB + Cgd): L = 350e-15 / (140e-6 x 1.16e-3) = 2.155 uH, so
# |Zout| = 2 pi f L = 27.08 Ohm at 2 MHz and 135.4 Ohm at 10 MHz (R0, a few Ohm, adds
# under 1 % in quadrature). The targets 20 / 100 Ohm are not met (README); the hand values
# +-20 % (the op figures are rounded, Cgn an estimate) bound the rows from both sides.
ZOUT_HAND = {"zout_2meg": 27.08, "zout_10meg": 135.4}


def test_zout_band(tt):
    for p, z in ZOUT_HAND.items():
        assert 0.8 * z <= _val(tt, p) <= 1.2 * z, (p, tt[p].value, z)
    # inductive: |Zout| ~ f, so the 10 MHz maximum is 5x the 2 MHz one (within 10 %)
    assert tt["zout_10meg"].value / tt["zout_2meg"].value == pytest.approx(5.0, rel=0.10)
    assert tt["zout_2meg"].value > tt["zout_dc"].value


def test_stability(tt):
    assert _val(tt, "zout_peaking") <= vb.TARGETS["zout_peaking"]
    assert _val(tt, "step_ring") <= 15.0       # % undershoot after the first peak


def test_supply(tt):
    s = _val(tt, "supply")
    assert 30.0 < s <= vb.TARGETS["supply"]


# rms noise at vcm over 1 kHz-10 MHz by hand (kT = 4.144e-21 J at 27 C):
# * the divider: 200 k || 200 k = 100 kOhm onto the two 2.06 pF filter caps (4.12 pF, both
#   returned to vref): pole 1/(2 pi 100k 4.12p) = 386 kHz, all of kT/C = 31.7 uV but the
#   band's 97.4 % of the power: 31.3 uV;
# * the input pair (PMOS, gm1 = 140 uS each, gamma 2/3): 2 x 8kT/(3 gm1) = 1.58e-16 V^2/Hz
#   (12.6 nV/rtHz), flat in the band (the loop closes at 79 MHz): 39.7 uV.
# These two cannot be absent: floor sqrt(31.3^2 + 39.7^2) = 50.6 uV. The folded stage's
# other devices add (1 + gm_N5/gm1 + gm_P5/gm1) with gm <= I/(n UT), n = 1.2: bottom NMOS
# 10.4 uA -> <= 335 uS, PMOS sources 3.0 uA -> <= 97 uS, an excess <= 4.09: white
# 80.3 uV, with the divider 86.2 uV. Held to the floor and twice that estimate (flicker
# and the second stage are not in it): 50.6 .. 172 uV.
NOISE_FLOOR_UV, NOISE_HAND_UV = 50.6, 86.2


def test_noise_reported(tt):
    n = _val(tt, "noise")
    assert NOISE_FLOOR_UV <= n <= 2 * NOISE_HAND_UV, n


def test_stability_rows_can_fail():
    """The same bench with the Miller cap shrunk: the loop loses its phase margin and the
    peaking / ringing rows must fail their limits."""
    lib = vb.render_subckt(cc=dict(w=1.0, l=1.0), rz=None)
    rows = {m.parameter: m for m in vb.rows(["tt"], lib=lib, tag="test_vcmbuf_bad")}
    bad = (not rows["zout_peaking"].valid or rows["zout_peaking"].value > vb.TARGETS["zout_peaking"]
           or not rows["step_ring"].valid or rows["step_ring"].value > 15.0)
    assert bad, {p: rows[p].value for p in ("zout_peaking", "step_ring")}
