"""Second, independent measurements of the eccii rows (issue 27, item 3).

(a) every eccii row of the spec table has a pair in reports/eccii/pairs.csv (written by
`evas pairs --block eccii`, run here when the file is absent); each pair agrees, and each
value its planted errors would give (x2, a half, a swapped sign, min for max, ...) does
not. (b) every measurement function of evas/blocks/eccii_pairs.py on synthetic data: the
right value, and a pair built on it agrees just inside its tolerance and not just outside."""
from __future__ import annotations

import math

import numpy as np
import pytest
import yaml

from evas import ROOT, pairs, sim
from evas.blocks import eccii as E
from evas.blocks import eccii_pairs as EP

ROWS = {r["parameter"]: r for r in yaml.safe_load((ROOT / "specs" / "limits.yaml").read_text())["rows"]
        if r.get("block") == "eccii"}
SIGNED = {"vgain_yx", "offset_yx", "supply_current"}       # rows whose sign is part of the figure


# ---------------------------------------------------------------- (a) the pairs of the table
@pytest.fixture(scope="module")
def csv_rows():
    rows = pairs.read("eccii")
    if not rows:
        pairs.run("eccii")
        rows = pairs.read("eccii")
    return {r["parameter"]: r for r in rows}


_pair = pairs.Pair.from_row


@pytest.mark.spice
def test_every_eccii_row_has_a_pair(csv_rows):
    assert set(csv_rows) == set(ROWS), f"rows without a pair: {set(ROWS) - set(csv_rows)}"
    assert pairs.unpaired("eccii", csv_rows) == []          # csv_rows is keyed by parameter
    for p, r in csv_rows.items():
        assert r["corner"] == ("mc" if ROWS[p]["corners"] == "mc" else "tt"), p
        assert r["unit"] == (ROWS[p].get("unit") or ""), p
        assert r["method"], p


@pytest.mark.spice
@pytest.mark.parametrize("parameter", sorted(ROWS))
def test_pair_agrees_and_every_planted_error_disagrees(csv_rows, parameter):
    r = csv_rows[parameter]
    p = _pair(r)
    assert r["agree"] == "yes" and p.agrees(), \
        f"{parameter}: row {p.row} against second {p.second} ({p.method}), tol {p.tol}"
    # the tolerance is a stated fraction of the limit window, below a quarter of the row
    assert 0 < p.tol <= 0.25 * abs(p.row) * (1 + 1e-2) + 1e-12
    assert {"x2", "half"} <= set(p.planted)
    if parameter in SIGNED:
        assert "sign" in p.planted
    assert p.missed_plants() == [], f"{parameter}: planted {p.planted} against {p.second} (tol {p.tol})"


# ---------------------------------------------------------------- (b) measurement functions
from conftest import pair_gate  # noqa: E402

_tol, _agrees, _inside_outside = pair_gate("eccii", EP.FRAC)


def test_simpson_mean_is_the_secant_of_a_cubic():
    g1, c2, c3, d = 0.998, 1.3e3, 2.0e7, E.DELTA
    f = lambda x: g1 * x + c2 * x ** 2 + c3 * x ** 3
    df = lambda x: g1 + 2 * c2 * x + 3 * c3 * x ** 2
    secant = (f(d) - f(-d)) / (2 * d)
    assert EP.simpson_mean(df(-d), df(0), df(d)) == pytest.approx(secant, rel=1e-12)
    assert abs(df(0) - secant) > 1e-5            # the plain slope at 0 is not the secant


@pytest.mark.parametrize("param,k,sign", [("gain_err_k0p5", 0.5, 1), ("gain_err_k1", 1.0, -1),
                                          ("gain_err_k2", 2.0, 1), ("mc_gain_err_k2", 2.0, -1)])
def test_gain_error_by_simpson_ac(param, k, sign):
    """A conveyor whose iz(ix) has the measured kind of cubic curvature: the gain error from
    the AC slopes at 0, +-DELTA (Simpson) equals the +-DELTA secant's; planted gain errors
    just inside/outside the tolerance."""
    d = E.DELTA
    row = {"gain_err_k0p5": 0.572, "gain_err_k1": 0.2375, "gain_err_k2": 1.84, "mc_gain_err_k2": 7.14}[param]

    def measure(err_pct):
        g1 = sign * k * (1 - err_pct / 100)           # the secant gain of this synthetic cell
        c3 = -5e-4 * g1 / d ** 2                      # curvature: 0.05 % between slope and secant
        g0 = g1 - c3 * d ** 2                         # slope at 0 for that secant
        df = lambda x: g0 + 3 * c3 * x ** 2 + 1e3 * x
        return abs(EP.gain_error_pct(EP.simpson_mean(df(-d), df(0), df(d)), k, sign))
    assert measure(row) == pytest.approx(row, abs=1e-9)
    _inside_outside(param, row, measure, "mc" if param.startswith("mc") else "tt")
    # an ECCII- read without its sign is 200 % away
    assert abs(EP.gain_error_pct(-k, k, 1)) == pytest.approx(200)


def test_null_offset_keeps_the_sign():
    vcm, g = E.VCM, 1.00078
    vy = np.arange(EP.VY_SWEEP[0], EP.VY_SWEEP[1] + EP.VY_SWEEP[2] / 2, EP.VY_SWEEP[2])

    def measure(off_mv):
        vx = vcm + off_mv * 1e-3 + g * (vy - vcm) + 0.3 * (vy - vcm) ** 2
        return EP.null_offset(vy, vx, vcm) * 1e3
    row = -0.0072436                                   # mV, the tt row's size
    assert measure(row) == pytest.approx(row, rel=1e-3)
    assert measure(-row) == pytest.approx(-row, rel=1e-3)
    _inside_outside("offset_yx", row, measure)
    assert not _agrees("offset_yx", row, measure(-row))          # a swapped sign shows
    _inside_outside("offset_yx", 3.0, measure)                   # a large offset too
    assert math.isnan(EP.null_offset(vy, vcm + 0.1 + 0 * vy, vcm))  # no crossing: nan


def test_current_ratio():
    ref = 7.8e-6
    _inside_outside("mirror_n", 2.0075, lambda n: EP.current_ratio(n * ref, ref))
    _inside_outside("mc_mirror_n", 1.9269, lambda n: EP.current_ratio(-n * ref, -ref), "mc")
    assert EP.current_ratio(2 * ref, -ref) < 0                   # a wrong device shows
    assert math.isnan(EP.current_ratio(1.0, 0.0))


def test_ammeter_cell_keeps_the_devices_and_their_order():
    plain = E.render_subckt()
    am = EP.ammeter_cell()
    mos = lambda txt: [l.split()[0] for l in txt.splitlines() if l.split() and l.split()[0].startswith("X")]
    assert mos(plain) == mos(am)                                  # one draw per MOS, same order
    vam = [l for l in am.splitlines() if l.startswith("VAM")]
    assert len(vam) == 2 * len(EP.AMMETERS)
    for line in am.splitlines():
        t = line.split()
        if t and t[0][1:].lower() in EP.AMMETERS and t[0].startswith("X"):
            assert t[3] == f"am_{t[0][1:].lower()}"
    for line in vam:
        t = line.split()
        assert t[1] in ("vdd", "vss") and t[2] == f"am_{t[0][3:]}" and t[3] == "0"


def test_period_mean_on_the_simulators_grid():
    T = 1 / E.FSIG
    rng = np.random.default_rng(1)
    t = np.sort(np.concatenate([[0, 6 * T], rng.uniform(0, 6 * T, 3000)]))

    def measure(i_ua):
        y = -(i_ua * 1e-6 + 5e-6 * np.sin(2 * np.pi * E.FSIG * t) + 1e-6 * np.cos(4 * np.pi * E.FSIG * t))
        return -EP.period_mean(t, y, 5 * T, 6 * T) * 1e6
    assert measure(239.7) == pytest.approx(239.7, abs=0.01)
    _inside_outside("supply_current", 239.7, measure)


def _four_text(mags):
    from conftest import fourier_text
    return fourier_text(mags, "i(vzp)", 1e6, 200)


def test_parse_fourier_and_thd():
    def measure(thd_pct):
        h = thd_pct / 100 * 5e-6                       # all distortion in h3 and h2 (3:4)
        mags = [1e-7, 5e-6, 0.6 * h, 0.8 * h, 0, 0, 0, 0, 0, 0]
        tabs = EP.parse_fourier(_four_text(mags) + _four_text([0, 1, 0.5] + [0] * 7).replace("i(vzp)", "i(vzn)"))
        assert [t["vector"] for t in tabs] == ["i(vzp)", "i(vzn)"]
        assert EP.fourier_thd(tabs[1]["mag"]) == pytest.approx(50)
        assert tabs[0]["thd_printed"] == pytest.approx(thd_pct, rel=1e-5)
        return EP.fourier_thd(tabs[0]["mag"])
    assert measure(0.697) == pytest.approx(0.697, rel=1e-9)
    _inside_outside("thd", 0.697, measure)
    assert math.isnan(EP.fourier_thd([0, 1, 0.1]))          # fewer harmonics than asked


FOUR_DECK = """* fourier of a sine with known harmonics (no kit models)
.param h2=0 h3=0
B1 a 0 V = sin(6.283185307179586e6*time) + {h2}*sin(2*6.283185307179586e6*time) + {h3}*cos(3*6.283185307179586e6*time)
R1 a 0 1k
"""


@pytest.mark.spice
def test_fourier_of_a_known_sine_through_ngspice():
    """ngspice's fourier on the sine bench's time grid, read back through the batch log as
    measure_sine reads it: THD of known harmonics just inside / outside the tolerance."""
    from evas import corners
    row = 0.697
    tol = _tol("thd", row)
    thds = [row, row + 0.9 * tol, row - 0.9 * tol, row + 1.1 * tol, row - 1.1 * tol]
    pts = [dict(h2=0.6 * t / 100, h3=0.8 * t / 100) for t in thds]
    T = 1 / E.FSIG
    an = sim.Analysis(f"tran {T / 400:g} {E.NPER * T:g} 0 {T / 400:g}\nfourier {E.FSIG:g} v(a)", ["v(a)"], "tran")
    res = sim.run_batch(corners.get("tt"), FOUR_DECK, pts, [an], "eccii_pairs_test_four")
    got = []
    for i, p in enumerate(res.points):
        assert p.ok, p.error
        tabs = EP.parse_fourier(EP._point_log(res.log, i))
        assert [t["vector"] for t in tabs] == ["v(a)"]
        got.append(EP.fourier_thd(tabs[0]["mag"]))
    assert got[0] == pytest.approx(row, rel=2e-3)
    assert _agrees("thd", row, got[1]) and _agrees("thd", row, got[2])
    assert not _agrees("thd", row, got[3]) and not _agrees("thd", row, got[4])


def _one_pole_step(t, bw, gain=1.0, amp=EP.STEP_A, t0=EP.STEP_TD, tr=EP.STEP_TR, poles=1):
    """Exact response of `poles` equal real poles (each at fp) to the ramped step, with
    fp chosen so that the -3 dB point is bw."""
    fp = bw if poles == 1 else bw / math.sqrt(math.sqrt(2) - 1)
    tau = 1 / (2 * math.pi * fp)

    def R(u):           # integral of the unit step response
        u = np.maximum(u, 0)
        if poles == 1:
            return u - tau * (1 - np.exp(-u / tau))
        return u - 2 * tau + (2 * tau + u) * np.exp(-u / tau)
    return 3e-6 + gain * amp * (R(t - t0) - R(t - t0 - tr)) / tr


def _tran_grid():
    rng = np.random.default_rng(2)        # uneven steps below the bench's maximum step
    dt = rng.uniform(0.3, 1.0, int(EP.STEP_TSTOP / EP.STEP_TMAX * 1.7)) * EP.STEP_TMAX
    t = np.concatenate([[0], np.cumsum(dt)])
    t = np.union1d(t[t < EP.STEP_TSTOP], [EP.STEP_TD, EP.STEP_TD + EP.STEP_TR, EP.STEP_TSTOP])
    return t


@pytest.mark.parametrize("poles", [1, 2])
def test_step_bw_of_a_synthetic_step(poles):
    t = _tran_grid()
    assert EP.step_bw(t, _one_pole_step(t, 25.5e6, poles=poles)) / 1e6 == pytest.approx(25.5, rel=3e-3)
    assert EP.step_bw(t, _one_pole_step(t, 40e6, gain=-2, poles=poles)) / 1e6 == pytest.approx(40, rel=3e-3)
    _inside_outside("bw_3db", 25.54, lambda b: EP.step_bw(t, _one_pole_step(t, b * 1e6, poles=poles)) / 1e6)
    # the -6 dB point (the wrong edge) of one pole lies at sqrt(3) times the -3 dB point
    if poles == 1:
        f, h = EP.step_response(t, _one_pole_step(t, 25.5e6), EP.STEP_TD, EP.STEP_TR, EP.STEP_A)
        assert EP.db_point(f, h, -6.0206) / 25.5e6 == pytest.approx(math.sqrt(3), rel=5e-3)


def _batch(points, log=""):
    from evas import corners
    return sim.BatchResult(corner=corners.get("tt"), points=points, wall=0, log=log, deck=None)


def test_measure_step_and_sine_plumbing():
    """measure_step/measure_sine on synthetic batches: each k and polarity, ECCII- sign,
    a failed point gives nan (never a pass)."""
    t = _tran_grid()
    bws = {(k, p): (20 + 10 * k + (5 if p == "p" else 0)) * 1e6 for k in E.KS for p in "pn"}
    pts = [sim.PointResult(j, {}, True, {"tran": {"time": t, **{
        f"i(vz{p})": -_one_pole_step(t, bws[(k, p)], gain=(k if p == "p" else -k)) for p in "pn"}}})
        for j, k in enumerate(E.KS)]
    got = EP.measure_step(_batch(pts))
    for (k, p), b in bws.items():
        assert got["bw"][f"bw_{p}_k{k:g}"] == pytest.approx(b / 1e6, rel=3e-3)
    pts[1] = sim.PointResult(1, {}, False)
    got = EP.measure_step(_batch(pts))
    assert math.isnan(got["bw"]["bw_p_k1"]) and math.isnan(got["bw"]["bw_n_k1"])

    T = 1 / E.FSIG
    ts = np.linspace(0, E.NPER * T, 2401)
    log = ""
    spts = []
    for j, k in enumerate(E.KS):
        log += f"EVAS_BEGIN {j}\n" + _four_text([0, 1, 0.01 * k] + [0] * 7)
        log += _four_text([0, 1, 0.02 * k] + [0] * 7).replace("i(vzp)", "i(vzn)") + f"EVAS_END {j}\n"
        spts.append(sim.PointResult(j, {}, True, {"tran": {
            "time": ts, "i(vzp)": 0 * ts, "i(vzn)": 0 * ts,
            "i(vddp)": -(100e-6 * k + 1e-6 * np.sin(2 * np.pi * E.FSIG * ts)), "i(vddn)": -(101e-6 * k + 0 * ts)}}))
    got = EP.measure_sine(_batch(spts, log))
    for k in E.KS:
        assert got["thd"][f"thd_p_k{k:g}"] == pytest.approx(1.0 * k)
        assert got["thd"][f"thd_n_k{k:g}"] == pytest.approx(2.0 * k)
        assert got["supply"][f"i_p_k{k:g}"] == pytest.approx(100 * k, abs=1e-3)
        assert got["supply"][f"i_n_k{k:g}"] == pytest.approx(101 * k, abs=1e-3)
