"""Hand analysis: eq. (5)-(7), sensitivities, cascade H, kT/C."""
import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

from evas import analysis, spec

ROOT = Path(__file__).resolve().parent.parent


def _hand(name):
    p = subprocess.run([sys.executable, "-m", "evas.cli", "hand", str(ROOT / "specs" / name), "--json"],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    return json.loads(p.stdout)


def test_worked_section_paper_values():
    # seed 000: R5 = R6 = 5.65k, Ri = 8k, C = 20 pF -> f0 = 1 MHz, Q = 0.707
    R = {f"R{i}": 8e3 for i in range(1, 9)}
    R["R5"] = R["R6"] = 5.65e3
    co = analysis.coefficients(R, {"C1": 20e-12, "C2": 20e-12},
                               dict(ka0=1, ka1=1, ka2=1, kb0=1, kb1=1))
    assert co["f0"] == pytest.approx(1 / (2 * math.pi * 8e3 * 20e-12))
    assert co["f0"] == pytest.approx(0.995e6, rel=0.01)
    assert co["Q"] == pytest.approx(5.65 / 8)
    assert co["lp_gain"] == pytest.approx(1) and co["hp_gain"] == pytest.approx(1)


def test_equal_rc_w0_and_q_r5_over_r():
    h = analysis.section_elements(1e6, 0.707, {"lp": 1, "bp": 1, "hp": 1})
    R, C = h["R"]["R1"], h["C"]["C1"]
    assert h["coefficients"]["w0"] == pytest.approx(1 / (R * C))
    assert h["coefficients"]["Q"] == pytest.approx(h["R"]["R5"] / R)


def test_kb0_kb1_scaling():
    h = analysis.section_elements(1e6, 0.707, {"lp": 1})
    for kb0 in (0.5, 2):
        k = dict(h["k"], kb0=kb0)
        co = analysis.coefficients(h["R"], h["C"], k)
        assert co["w0"] / h["coefficients"]["w0"] == pytest.approx(math.sqrt(kb0))
    for kb1 in (0.5, 2):
        k = dict(h["k"], kb1=kb1)
        co = analysis.coefficients(h["R"], h["C"], k)
        assert co["Q"] / h["coefficients"]["Q"] == pytest.approx(1 / kb1)
        assert co["w0"] == pytest.approx(h["coefficients"]["w0"])


def test_analytic_sensitivities_match_finite_perturbation():
    h = analysis.section_elements(1e6, 0.707, {"lp": 1})
    num = analysis.numeric_sensitivities(h["R"], h["C"], h["k"])
    ana = analysis.sensitivities()
    for p in ("w0", "Q"):
        for k, v in ana[p].items():
            assert num[p][k] == pytest.approx(v, abs=1e-3), (p, k)
    mags = {abs(v) for d in ana.values() for v in d.values()} - {0.0}
    assert mags == {0.5, 1.0}


def test_cascade_H_recomputed():
    h = _hand("video_4th.yaml")
    assert h["H"] == pytest.approx((3.46 / 4.83) ** 2, rel=1e-9)
    assert h["H"] == pytest.approx(0.513, abs=0.001)
    assert h["H_printed"] == 2.0 and "recomputed" in h["H_source"]
    # notch section: DC gain 1 with that H, and its zero where the spec puts it
    s1 = h["sections"][0]["coefficients"]
    assert s1["lp_gain"] == pytest.approx(1.0)
    assert math.sqrt(s1["a0"] / s1["a2"]) / (2 * math.pi) == pytest.approx(4.83e6)


def test_sh_ktc():
    h = _hand("sh_20msps.yaml")
    assert h["ktc_noise_uV"] == pytest.approx(64.3, abs=0.3)
    assert h["ron_max_ohm"] > 1000 and h["sfdr_budget_db"] > 60


def test_biquad_hand_json_has_everything():
    h = _hand("biquad_1mhz.yaml")
    assert h["section"]["coefficients"]["f0"] == pytest.approx(1e6)
    assert h["conveyor"]["i_in_max_pk"] > 0
    assert 0 < h["area_mm2_estimate"] < 0.25
    assert h["tuning"]["kb0_for_f0_max"] == pytest.approx(1.41 ** 2)
