"""The section and cascade netlists against eq. (5)-(8), with a behavioural ECCII that
lives only in the test bench (tests/cases/biquad/eccii_behavioural_tb.lib). This
checks the wiring and signs of the templates; the transistor-level figures are checked
by `evas check --block biquad` / `--block video4` (evas/blocks/biquad.py, video4.py; in
make test)."""
import math

import pytest

from evas import corners
from evas.blocks import biquad, video4

pytestmark = pytest.mark.spice
TB = "tests/cases/biquad/eccii_behavioural_tb.lib"


@pytest.fixture(scope="module")
def bq():
    from evas import ROOT
    ms = biquad.run([corners.get("tt")], "short", eccii_override=ROOT / TB, n_mc=2)
    return {m.parameter: m for m in ms}


def test_section_reproduces_eq5(bq):
    # the tester trims the figures read at the pins (issue 27): with ideal conveyors they
    # land on the spec; the fitted coefficients sit within 1.5 % (the behavioural model's
    # own poles and the block's bias tree and buffer: the fitted f0 read 1.012 at tt), where
    # a topology error (a wrong R, a swapped conveyor) moves them by tens of %
    assert bq["f0_read"].value == pytest.approx(1.0, rel=0.005)
    assert bq["q_read"].value == pytest.approx(0.707, rel=0.01)
    for g in ("lp_gain", "bp_gain", "hp_gain"):
        assert bq[g + "_read"].value == pytest.approx(1.0, rel=0.01)
    assert bq["f0"].value == pytest.approx(1.0, rel=0.015)
    assert bq["q"].value == pytest.approx(0.707, rel=0.03)
    for g in ("lp_gain", "bp_gain", "hp_gain"):
        assert bq[g].value == pytest.approx(1.0, rel=0.03)


def test_invariants_hold_with_ideal_conveyors(bq):
    # with ideal conveyors what is left is the block's own transistor parts: the bias tree
    # (IB/IA 1.005-1.009 of code/160; w0 takes three k's) and the common-mode buffer's
    # output impedance (vcm_coeff_shift 0.6-1.2 % at tt): 2.5 % bounds both; a topology
    # error (a wrong R, a swapped conveyor) moves these by tens of %
    vals = {p: bq[p].value for p in ("w0_equal_rc", "q_r5_over_r", "w0_kb0_scaling", "q_kb0_unchanged",
                                     "q_kb0_eq7", "q_kb1_scaling", "w0_kb1_unchanged", "gain_ka_scaling")}
    assert all(v < 2.5 for v in vals.values()), vals
    assert bq["sens_max_err"].value < 0.02
    s = bq["sens_max_err"].extra
    assert s["S_Q_R5"] == pytest.approx(1.0, abs=0.02)
    assert s["S_Q_kb1"] == pytest.approx(-1.0, abs=0.02)
    assert s["S_w0_C1"] == pytest.approx(-0.5, abs=0.02)


def test_cascade_reproduces_eq8():
    from evas import ROOT
    ms = {m.parameter: m for m in video4.run([corners.get("tt")], "short",
                                             eccii_override=ROOT / TB, n_mc=2)}
    assert ms["fp1"].value == pytest.approx(3.46, rel=0.01)
    assert ms["qp1"].value == pytest.approx(3.42, rel=0.03)
    assert ms["fz1"].value == pytest.approx(4.83, rel=0.02)
    assert ms["fp2"].value == pytest.approx(2.65, rel=0.01)
    assert ms["qp2"].value == pytest.approx(0.675, rel=0.02)
    assert ms["dc_gain"].value == pytest.approx(1.0, rel=0.01)
    assert ms["response_dev"].value < 0.3
    assert ms["notch_depth"].value > 30
