"""Hand analysis: eq. (5)-(7), sensitivities, cascade H, kT/C."""
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from evas import analysis, spec

ROOT = Path(__file__).resolve().parent.parent


def _hand(name):
    p = subprocess.run([sys.executable, "-m", "evas.cli", "hand", str(ROOT / "specs" / name), "--json"],
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    return json.loads(p.stdout)


def test_worked_section_paper_values():
    """Seed 000: R5 = R6 = 5.65k, Ri = 8k, C = 20 pF. By hand: 2 pi x 8e3 x 20e-12 =
    1.00531e-6 s, so f0 = 994.72 kHz (the paper's "1 MHz"); Q = R5/R = 5.65/8 = 0.70625;
    with all k = 1 the gains of eq. (5) are R7/R8 = 1 (LP), R5/R6 = 1 (BP), R1/R4 = 1 (HP)."""
    R = {f"R{i}": 8e3 for i in range(1, 9)}
    R["R5"] = R["R6"] = 5.65e3
    co = analysis.coefficients(R, {"C1": 20e-12, "C2": 20e-12},
                               dict(ka0=1, ka1=1, ka2=1, kb0=1, kb1=1))
    assert co["f0"] == pytest.approx(994.718e3, rel=1e-6)
    assert co["w0"] == pytest.approx(6.25e6, rel=1e-9)          # 1/(8e3 x 20e-12) rad/s
    assert co["Q"] == pytest.approx(0.70625, rel=1e-9)
    assert co["lp_gain"] == pytest.approx(1) and co["bp_gain"] == pytest.approx(1)
    assert co["hp_gain"] == pytest.approx(1)


def test_equal_rc_w0_and_q_r5_over_r():
    """The 1 MHz, Q 0.707 section by hand: R = 0.15 V / (0.5 x 20 uA) = 15 kOhm, C =
    1/(2 pi x 1 MHz x 15 kOhm) = 10.610 pF, R5 = Q R = 10.605 kOhm; its coefficients are
    then w0 = 1/RC = 2 pi x 1e6 = 6.2832e6 rad/s and Q = R5/R = 0.707."""
    h = analysis.section_elements(1e6, 0.707, {"lp": 1, "bp": 1, "hp": 1})
    assert all(h["R"][n] == pytest.approx(15e3) for n in ("R1", "R2", "R3", "R7"))
    assert h["C"]["C1"] == pytest.approx(10.610e-12, rel=1e-4) == h["C"]["C2"]
    assert h["R"]["R5"] == pytest.approx(10.605e3, rel=1e-9)
    assert h["coefficients"]["w0"] == pytest.approx(6.28319e6, rel=1e-6)
    assert h["coefficients"]["Q"] == pytest.approx(0.707, rel=1e-9)


def test_kb0_kb1_scaling():
    """Of the 1 MHz, Q 0.707 section: kb0 = 0.5 / 2 moves f0 to 707.11 kHz / 1.41421 MHz
    (x sqrt(kb0)); alone it moves Q too, since eq. (7) has Q ~ sqrt(kb0)/kb1 (0.707 x
    0.70711 = 0.49992, 0.707 x 1.41421 = 0.99985), and with kb1 = sqrt(kb0) (the tuning
    law) Q stays 0.707. kb1 = 0.5 / 2 moves Q to 1.414 / 0.3535 (x 1/kb1) with f0 held at
    1 MHz."""
    h = analysis.section_elements(1e6, 0.707, {"lp": 1})
    for kb0, f0, q in ((0.5, 707.107e3, 0.49992), (2, 1.414214e6, 0.99985)):
        co = analysis.coefficients(h["R"], h["C"], dict(h["k"], kb0=kb0))
        assert co["f0"] == pytest.approx(f0, rel=1e-6) and co["Q"] == pytest.approx(q, abs=1e-5)
        co = analysis.coefficients(h["R"], h["C"], dict(h["k"], kb0=kb0, kb1=math.sqrt(kb0)))
        assert co["f0"] == pytest.approx(f0, rel=1e-6) and co["Q"] == pytest.approx(0.707)
    for kb1, q in ((0.5, 1.414), (2, 0.3535)):
        co = analysis.coefficients(h["R"], h["C"], dict(h["k"], kb1=kb1))
        assert co["Q"] == pytest.approx(q, rel=1e-9) and co["f0"] == pytest.approx(1e6)


# ---------------------------------------------------------------- section by nodal analysis
def _section_response(R, C, k, f):
    """LP output current / input current of the universal section, by nodal analysis of
    its signal-flow graph with ideal conveyors (v(X) = v(Y), current out of Z = +-k x
    current out of X), written here from the netlist tests/cases/biquad/biquad.subckt.j2,
    not from evas.analysis. AC ground at vcm; unknowns v(n1), v(n2), v(n3):
      n1: R1 to vcm; E1 (ECCII-, X = in) brings kin*Iin; E5 (ECCII-, Y = n2, R5) and
          E7 (ECCII-, Y = n3, R7) take kb1 v2/R5 and kb0 v3/R7
      n2: C1; E2 (ECCII+, Y = n1, R2) brings kint2 v1/R2
      n3: C2; E3 (ECCII+, Y = n2, R3) brings kint3 v2/R3
      LP output: E8 (ECCII+, Y = n3, R8): ka0 v3/R8"""
    kin, k2, k3 = k.get("kin", 1.0), k.get("kint2", 1.0), k.get("kint3", 1.0)
    out = []
    for s in 2j * np.pi * np.asarray(f):
        A = np.array([[1 / R["R1"], k["kb1"] / R["R5"], k["kb0"] / R["R7"]],
                      [-k2 / R["R2"], s * C["C1"], 0],
                      [0, -k3 / R["R3"], s * C["C2"]]], dtype=complex)
        v = np.linalg.solve(A, np.array([kin, 0, 0], dtype=complex))
        out.append(k["ka0"] * v[2] / R["R8"])
    return np.array(out)


def _fit_w0_q(f, h):
    """w0 and Q from a computed response: 1/H(s) = c2 s^2 + c1 s + c0 fitted by linear
    least squares (a second-order low-pass), w0 = sqrt(c0/c2), Q = w0 c2 / c1 (s scaled
    by the geometric mean of the band)."""
    f = np.asarray(f)
    wref = 2 * math.pi * math.sqrt(f[0] * f[-1])      # scale for conditioning only
    x = 2j * np.pi * f / wref
    A = np.stack([x ** 2, x, np.ones_like(x)], axis=1)
    c, *_ = np.linalg.lstsq(np.vstack([A.real, A.imag]), np.concatenate([(1 / h).real, (1 / h).imag]),
                            rcond=None)
    r = math.sqrt(c[2] / c[0])
    return wref * r, r * c[0] / c[1]


def test_analytic_sensitivities_match_finite_perturbation():
    """analysis.sensitivities() against central differences of w0 and Q fitted from the
    section's response computed by nodal analysis (above), for every R, C and k of the
    section: the listed ones match, the others have no effect on w0 and Q."""
    h = analysis.section_elements(1e6, 0.707, {"lp": 1})
    R, C, k = dict(h["R"]), dict(h["C"]), dict(h["k"])
    f = np.logspace(4, 8, 81)
    w0, q = _fit_w0_q(f, _section_response(R, C, k, f))
    assert w0 / (2 * math.pi) == pytest.approx(1e6, rel=1e-6) and q == pytest.approx(0.707, rel=1e-6)
    ana = analysis.sensitivities()
    step = 1e-3
    names = [n for n in list(R) + list(C) + list(k) if math.isfinite({**R, **C, **k}[n])]
    for name in names:
        logs = []
        for sgn in (1, -1):
            R_, C_, k_ = dict(R), dict(C), dict(k)
            for d in (R_, C_, k_):
                if name in d:
                    d[name] *= 1 + sgn * step
            logs.append(np.log(_fit_w0_q(f, _section_response(R_, C_, k_, f))))
        sw0, sq = (logs[0] - logs[1]) / (math.log(1 + step) - math.log(1 - step))
        for p, meas in (("w0", sw0), ("Q", sq)):
            want = ana[p].get(name, 0.0)       # not listed: no effect on w0 or Q
            assert meas == pytest.approx(want, abs=1e-3), (p, name, meas, want)
    assert set(ana["w0"]) | set(ana["Q"]) <= set(names)


def _mhz(text):
    v, u = str(text).split()
    return float(v) * {"Hz": 1.0, "kHz": 1e3, "MHz": 1e6, "GHz": 1e9}[u]


def test_cascade_H_recomputed():
    """|T(0)| of the cascade built with numpy from the spec's poles and zeros (fP, QP, fZ
    of specs/video_4th.yaml), with the H that `evas hand` reports: DC gain 1, a notch at
    fZ, and the paper's printed H = 2 would not give DC gain 1. The sections' element
    coefficients (a2 s^2 + a1 s + a0)/(s^2 + b1 s + b0) give the same response."""
    import yaml
    h = _hand("video_4th.yaml")
    sp = yaml.safe_load((ROOT / "specs" / "video_4th.yaml").read_text())
    H = h["H"]

    def T(s, H):
        out = 1.0
        for sec in sp["sections"]:
            wp, qp = 2 * math.pi * _mhz(sec["fp"]), float(sec["qp"])
            den = np.polyval([1, wp / qp, wp ** 2], s)
            if sec.get("fz"):
                wz = 2 * math.pi * _mhz(sec["fz"])
                out = out * H * np.polyval([1, 0, wz ** 2], s) / den
            else:
                out = out * wp ** 2 / den
        return out

    s_dc = 2j * math.pi * 1.0
    assert abs(T(s_dc, H)) == pytest.approx(float(sp.get("dc_gain", 1.0)), rel=1e-6)
    assert abs(T(s_dc, h["H_printed"])) != pytest.approx(1.0, rel=0.05)   # printed 2: wrong
    assert h["H_printed"] == sp["printed_H"] and "recomputed" in h["H_source"]
    fz = next(_mhz(x["fz"]) for x in sp["sections"] if x.get("fz"))
    f = np.linspace(0.8 * fz, 1.2 * fz, 4001)
    mag = np.abs(T(2j * np.pi * f, H))
    assert f[np.argmin(mag)] == pytest.approx(fz, rel=1e-3)
    assert mag.min() < 1e-3 * abs(T(s_dc, H))
    # the hand analysis' element coefficients: the same cascade
    def T_el(s):
        out = 1.0
        for sec in h["sections"]:
            co = sec["coefficients"]
            out = out * np.polyval([co["a2"], co["a1"], co["a0"]], s) / np.polyval([1, co["b1"], co["b0"]], s)
        return out
    probe = 2j * np.pi * np.array([1.0, 1e5, 1e6, 3e6, 1e7, 1e8])
    assert np.allclose(T_el(probe), T(probe, H), rtol=1e-9, atol=1e-12)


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
