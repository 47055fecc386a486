"""Second, independent measurements of the video4 rows (issue 44; evas/blocks/video4_pairs.py).

Every measurement function of the module on synthetic data: the right value, and a pair
built on it agrees just inside its tolerance and not just outside, on each side. (That
every video4 row has its pair in reports/video4/pairs.csv, that each agrees and that each
planted error disagrees is tests/test_pairs.py, for every block of PAIR_TABLE_BLOCKS.)"""
from __future__ import annotations

import math

import numpy as np
import pytest
from scipy.optimize import brentq

from evas import corners, pairs, sim
from evas.blocks import Measurement
from evas.blocks import video4 as V
from evas.blocks import video4_pairs as VP

# the table's values at tt (reports/spec_table.csv, 2026-12): the rows the tests pair against
ROW = dict(fp1=3.46006, qp1=3.42033, fz1=4.82998, fp2=2.6499, qp2=0.675064, dc_gain=0.999997,
           response_dev=0.159986, notch_depth=38.8583, thd=0.432032, supply_current=2538.97)
TRIMS = dict(kb0_1=0.986, kb1_1=1.192, ka0_1=0.949, kb0_2=0.972, kb1_2=0.968, ka0_2=1.035)
NOTE = "trims " + " ".join(f"{k}={v:.3f}" for k, v in TRIMS.items())
FZ = 4.83e6


from conftest import pair_gate  # noqa: E402

_tol, _agrees, _inside_outside = pair_gate("video4", VP.FRAC)


def _grid(ppd=VP.AC_PPD, f1=VP.AC_F[0], f2=VP.AC_F[1]):
    n = int(round(math.log10(f2 / f1) * ppd))
    return f1 * 10 ** (np.arange(n + 1) / ppd)


def _design():
    """A video4 design dict by hand (no EVAS conveyor delay run): the worked cascade."""
    el = lambda l: dict(value=1.0, w=2e-6, l_num=l)
    return dict(sections=[dict(fp=3.46e6, qp=3.42, fz=FZ, response="lpnotch", elements={"R1": el(115.461e-6),
                                                                                       "CP4": el(10.207e-6)}),
                          dict(fp=2.65e6, qp=0.675, fz=None, response="lp", elements={"R5": el(77.848e-6)})],
                ia=20e-6, fin_thd=3e6, band=(1e5, 3e6), H=0.5132, dc_gain=1.0,
                lag=dict(RM=dict(value=15e3, w=2e-6, l_num=115.461e-6), CM=dict(value=1.3e-12, w=29.7e-6,
                                                                                 l_num=29.664e-6)))


# ---------------------------------------------------------------- trims
def test_trims_of_the_extra_at_full_precision():
    m = Measurement("video4", "fp1", "tt", 3.46, "MHz", True, NOTE)
    assert VP.trims_of(m) is None                     # the note's 3 decimals are not read
    full = {k: v + 1.234e-4 for k, v in TRIMS.items()}
    m.extra = {"trims": full}                                                  # full precision kept
    assert VP.trims_of(m) == full
    m.extra = {"trims": {k: v for k, v in full.items() if k != "ka0_2"}}      # one missing
    assert VP.trims_of(m) is None
    bad = Measurement("video4", "fp1", "tt", math.nan, "MHz", False, NOTE, {"trims": full})
    assert VP.trims_of(bad) is None


def test_the_plain_deck_holds_literal_trims_and_no_warm_start(tmp_path):
    d = _design()
    c = corners.get("tt")
    txt = VP.deck(c, d, ["e.lib", "s1.lib", "s2.lib"], TRIMS, tmp_path / "v4", "ac")
    ib = {l.split()[0]: float(l.split()[3]) for l in txt.splitlines() if l.startswith("IB")}
    for i in (1, 2):
        assert ib[f"IB{i}7"] == pytest.approx(TRIMS[f"kb0_{i}"] * 20e-6, rel=1e-9)
        assert ib[f"IB{i}5"] == pytest.approx(TRIMS[f"kb1_{i}"] * 20e-6, rel=1e-9)
        assert ib[f"IB{i}8"] == pytest.approx(TRIMS[f"ka0_{i}"] * 20e-6, rel=1e-9)
        assert ib[f"IB{i}1"] == pytest.approx(20e-6)
    assert "IB14" in ib and "IB24" not in ib and "IB16" not in ib            # E4 in section 1 only
    low = "\n".join(l for l in txt.lower().splitlines() if not l.startswith("*"))   # not the comments
    assert ".nodeset" not in low and "alterparam" not in low and "warm-start" not in low
    assert "kb0_1*" not in low and "{kb" not in low                          # no trim parameters
    assert f"ac dec {VP.AC_PPD} 80000 1e+08" in txt and "dc iin -1e-06 1e-06 5e-07" in txt
    assert "setseed" not in txt
    mc = VP.deck(corners.mc_corner(), d, ["e.lib", "s1.lib", "s2.lib"], TRIMS, tmp_path / "v4", "ac", seed=12353)
    lines = [l.strip() for l in mc.splitlines()]
    # the draw first, then the iteration limits (a reset clears them)
    assert lines.index("setseed 12353") < lines.index("reset") < lines.index(VP.OPTIONS)
    thd = VP.deck(c, d, ["e.lib", "s1.lib", "s2.lib"], TRIMS, tmp_path / "v4", "thd")
    T = 1 / 3e6
    assert f"sin(0 {V.hand_imax(d):.9g} 3000000)" in thd
    assert f"tran {T / VP.THD_DIV:.6g} {(VP.THD_SETTLE + 1) * T:.6g} 0" in thd
    assert "fourier 3000000 i(vout)" in thd
    # by a bare file name (ngspice runs in the deck's folder): its `fourier > FILE` fails on a
    # path with a dot in a folder name, as mktemp's /tmp/tmp.XXXX
    assert "fourier 3000000 i(vout) > v4_four.txt" in thd


# ---------------------------------------------------------------- dc_gain
def test_dc_slope_of_a_curved_transfer():
    x = np.arange(-VP.DC_STEP, VP.DC_STEP * 1.001, VP.DC_STEP / 2)

    def measure(g):
        y = -8.9e-7 + g * x + 3e3 * x ** 2 - 2e8 * x ** 3       # offset, curvature
        return VP.dc_slope(x, y)
    assert measure(0.99941) == pytest.approx(0.99941, rel=1e-9)
    assert measure(-0.99941) == pytest.approx(-0.99941, rel=1e-9)         # the sign is kept
    assert abs(np.polyfit(x, -8.9e-7 + 0.99941 * x - 2e8 * x ** 3, 1)[0] - 0.99941) > 1e-4   # a line is not
    _inside_outside("dc_gain", ROW["dc_gain"], measure)
    assert not _agrees("dc_gain", ROW["dc_gain"], measure(-ROW["dc_gain"]))   # an inverted output
    with pytest.raises(ValueError):
        VP.dc_slope(x[:3], x[:3])


# ---------------------------------------------------------------- notch_depth
def _notch(f, depth_db, g=1.0, fz=FZ, fx=40e6):
    """g (1 - x^2 + j a x) / (1 + j f/fx), x = f/fz: its smallest |h| is g 10^(-depth/20)
    within a part in 1e4 (the slow pole moves it by far less than the grid resolves)."""
    target = 10 ** (-depth_db / 20)
    a = brentq(lambda a: a * math.sqrt(1 - a * a / 4) - target, 1e-9, 1.0)
    x = np.asarray(f) / fz
    return g * (1 - x * x + 1j * a * x) / (1 + 1j * np.asarray(f) / fx)


def _true_depth(depth_db, g=1.0):
    ff = np.linspace(0.95 * FZ, 1.05 * FZ, 400001)
    return 20 * math.log10(g / np.min(np.abs(_notch(ff, depth_db, g))))


@pytest.mark.parametrize("shift", [0.0, 0.3, 0.5, 0.77])
def test_notch_quadratic_on_the_plain_grid(shift):
    """The minimum by a complex quadratic through three 200/decade points, wherever the
    notch falls between them, against the true minimum (a dense linear grid)."""
    f = _grid() * 10 ** (shift / VP.AC_PPD)
    for depth in (32.0, 38.0, 45.0):
        true = _true_depth(depth)
        got = VP.notch_depth(f, _notch(f, depth), 1.0, FZ)
        assert got["depth"] == pytest.approx(true, abs=0.03), (depth, shift)
        assert got["at"] == pytest.approx(FZ * math.sqrt(1 - (10 ** (-depth / 20)) ** 2 / 2), rel=2e-3)


def test_notch_depth_against_the_dc_slope_inside_and_outside():
    f = _grid()
    g = 0.99941

    def measure(depth):
        return VP.notch_depth(f, _notch(f, depth, g), g, FZ)["depth"]
    assert measure(37.75) == pytest.approx(_true_depth(37.75, g), abs=0.03)
    _inside_outside("notch_depth", ROW["notch_depth"], measure)
    # the stopband's largest |h| above 1.3 fZ1, read as the notch, is caught
    got = VP.notch_depth(f, _notch(f, 38.0, g), g, FZ)
    h = _notch(f, 38.0, g)
    assert got["stop"] == pytest.approx(20 * math.log10(g / np.max(np.abs(h[f > 1.3 * FZ]))))
    tol = _tol("notch_depth", ROW["notch_depth"])
    assert abs(got["stop"] - measure(ROW["notch_depth"])) > tol


# ---------------------------------------------------------------- response_dev
def _dev_response(f, peak_db, at=2.6e6, width=0.35):
    """An output whose deviation from its reference is a bump of peak_db at `at` (in log f)."""
    e = peak_db * np.exp(-(np.log(f / at) / width) ** 2)
    return 10 ** (e / 20), np.ones_like(f)


def test_max_dev_refines_the_peak_between_points():
    f = _grid()
    for at in (1.0e6, 2.6e6, 2.63e6):
        h, ref = _dev_response(f, 0.16, at)
        got = VP.max_dev(f, h, ref, (1e5, 3e6))
        assert got["max"] == pytest.approx(0.16, abs=2e-5), at
    _inside_outside("response_dev", ROW["response_dev"],
                    lambda p: VP.max_dev(f, *_dev_response(f, p), (1e5, 3e6))["max"])


def test_max_dev_reads_the_band_end_and_the_smallest_deviation():
    """A deviation falling through zero to -0.29 dB at the band's end (slow corner's shape):
    the band end between two grid points is read, and min_for_max reads near zero."""
    f = _grid()
    lo, hi = 1e5, 3e6
    e = 0.2 - 0.49 * (np.log(f / lo) / math.log(hi / lo)) ** 6
    h = 10 ** (e / 20)
    got = VP.max_dev(f, h, np.ones_like(f), (lo, hi))
    assert got["max"] == pytest.approx(0.29, abs=1e-3)
    assert got["min"] < 0.005
    last = f[f <= hi][-1]
    assert abs(0.2 - 0.49 * (math.log(last / lo) / math.log(hi / lo)) ** 6) < 0.29 - 0.005   # the grid alone misses it
    assert not _agrees("response_dev", 0.2519, got["min"], "slow")


# ---------------------------------------------------------------- the fitted rows
def _cascade(fp1, qp1, fz1, fp2, qp2, f=None, fx=8e6, fpar=30e6, qpar=0.8):
    """The models the rows' fits hold: section 1 g (s^2 + wz^2)/(s^2 + s wp/Q + wp^2)/(1 + s/wx);
    section 2 a low-pass with a second-order parasitic factor; out = section 1 x section 2."""
    f = _grid() if f is None else f
    s = 2j * np.pi * f
    w1, wz, w2, wx, wq = (2 * np.pi * x * 1e6 for x in (fp1, fz1, fp2, fx / 1e6, fpar / 1e6))
    h1 = 0.5132 * (s * s + wz * wz) / (s * s + s * w1 / qp1 + w1 * w1) / (1 + s / wx)
    h2 = w2 * w2 / (s * s + s * w2 / qp2 + w2 * w2) / (1 + s / (wq * qpar) + (s / wq) ** 2)
    return f, h1, h1 * h2


def test_section_figures_of_the_fit_models():
    d = _design()
    truth = dict(fp1=3.4601, qp1=3.4056, fz1=4.8358, fp2=2.6502, qp2=0.6741)
    got = VP.section_figures(*_cascade(**truth), d)
    for k, v in truth.items():
        assert got[k] == pytest.approx(v, rel=1e-5), k


@pytest.mark.parametrize("param", ["fp1", "qp1", "fz1", "fp2", "qp2"])
def test_fitted_rows_inside_and_outside(param):
    d = _design()

    def measure(v):
        fig = {k: ROW[k] for k in ("fp1", "qp1", "fz1", "fp2", "qp2")}
        fig[param] = v
        return VP.section_figures(*_cascade(**fig), d)[param]
    _inside_outside(param, ROW[param], measure)


def test_a_swapped_pole_and_zero_disagree():
    d = _design()
    got = VP.section_figures(*_cascade(**{k: ROW[k] for k in ("fp1", "qp1", "fz1", "fp2", "qp2")}), d)
    assert not _agrees("fp1", ROW["fz1"], got["fp1"])          # the zero read as the pole
    assert not _agrees("fz1", ROW["fp1"], got["fz1"])
    assert not _agrees("fp2", ROW["fp1"], got["fp2"])          # the other section's
    assert not _agrees("qp1", ROW["qp2"], got["qp1"])


# ---------------------------------------------------------------- thd, supply
def _four_text(mags):
    from conftest import fourier_text
    return fourier_text(mags, "i(vout)", 3e6, 2048)


def test_fourier_thd_of_the_table():
    def measure(thd_pct):
        h = thd_pct / 100 * 3.2e-6                      # h2 : h3 : h4 = 0.9 : 0.4 : 0.17
        k = h / math.sqrt(0.9 ** 2 + 0.4 ** 2 + 0.17 ** 2)
        return VP.fourier_thd(_four_text([-8.6e-7, 3.2e-6, 0.9 * k, 0.4 * k, 0.17 * k, 0, 0, 0, 0, 0]))
    assert measure(0.381) == pytest.approx(0.381, rel=1e-9)
    _inside_outside("thd", ROW["thd"], measure)
    _inside_outside("thd", 1.05673, measure, "fast")
    with pytest.raises(ValueError):                      # a table short of the 9th harmonic
        VP.fourier_thd(_four_text([0, 1, 0.01, 0, 0]))


def test_supply_mean_over_the_last_whole_period():
    fin = 3e6
    T = 1 / fin
    rng = np.random.default_rng(4)
    t = np.sort(np.concatenate([[0, 12 * T], rng.uniform(0, 12 * T, 5000)]))

    def measure(i_ua):
        i = -(i_ua * 1e-6 + 2e-6 * np.sin(2 * np.pi * fin * t + 0.3) + 4e-7 * np.cos(4 * np.pi * fin * t)
              + 5e-6 * np.exp(-t / T))                   # a start-up, decayed by the last period
        return -VP.last_periods_mean(t, i, fin) * 1e6
    assert measure(2539.63) == pytest.approx(2539.63, abs=0.01)
    _inside_outside("supply_current", ROW["supply_current"], measure)


@pytest.mark.spice
def test_fourier_of_a_known_tone_through_ngspice():
    """ngspice's fourier on the THD bench's grid (step T/THD_DIV, FOUR_GRID points, the
    last period of THD_SETTLE + 1) read back by fourier_thd: known harmonics just inside /
    outside the tolerance."""
    fin, row = 3e6, ROW["thd"]
    tol = _tol("thd", row)
    thds = [row, row + 0.9 * tol, row - 0.9 * tol, row + 1.1 * tol, row - 1.1 * tol]
    T = 1 / fin
    deck = ("* fourier of a tone with known harmonics (no kit models)\n.param h2=0 h3=0\n"
            f"B1 a 0 I = 3.2e-6*sin({2 * math.pi * fin!r}*time) + {{h2}}*sin({4 * math.pi * fin!r}*time)"
            f" + {{h3}}*cos({6 * math.pi * fin!r}*time)\nR1 a 0 1k\nVOUT a b 0\nR2 b 0 1\n")
    got = []
    for i, t in enumerate(thds):
        h = t / 100 * 3.2e-6
        res = sim.run_batch(corners.get("tt"), deck, [dict(h2=0.6 * h, h3=0.8 * h)],
                            [sim.Analysis(f"tran {T / VP.THD_DIV:g} {(VP.THD_SETTLE + 1) * T:g} 0 {T / VP.THD_DIV:g}\n"
                                          f"set fourgridsize={VP.FOUR_GRID}\nfourier {fin:g} i(vout) > four.txt",
                                          ["i(vout)"], "tran")], f"video4_pairs_test_four_{i}")
        assert res.points[0].ok, res.points[0].error
        got.append(VP.fourier_thd((res.deck.parent / "four.txt").read_text()))
    assert got[0] == pytest.approx(row, rel=2e-3)
    assert _agrees("thd", row, got[1]) and _agrees("thd", row, got[2])
    assert not _agrees("thd", row, got[3]) and not _agrees("thd", row, got[4])


# ---------------------------------------------------------------- mc_yield
LIMS = {"fp1": (3.36, 3.56), "qp1": (3.08, 3.76), "fz1": (4.69, 4.97), "fp2": (2.57, 2.73),
        "qp2": (0.608, 0.743), "dc_gain": (0.9, 1.1)}


def _records(n=40, bad=()):
    rng = np.random.default_rng(7)
    out = []
    for i in range(n):
        r = dict(seed=12345 + i, ok=True, **{k: (lo + hi) / 2 + (hi - lo) * 0.05 * rng.standard_normal()
                                             for k, (lo, hi) in LIMS.items()})
        out.append(r)
    for i, (fig, v) in bad:
        out[i][fig] = v
    return out


def test_yield_recount_by_its_own_judge():
    recs = _records(bad=[(3, ("qp1", 3.77)), (9, ("dc_gain", 0.899))])
    recs[12] = dict(recs[12], ok=False)                          # a failed run
    del recs[20]["fz1"]                                          # a figure missing
    assert VP.yield_count(recs, LIMS) == 36
    assert VP.yield_count(recs, {k: (hi, lo) for k, (lo, hi) in LIMS.items()}) == 0   # limits swapped
    assert VP.yield_count(_records(), LIMS) == 40
    # one-sided limits
    assert VP.in_spec(dict(ok=True, x=5.0), {"x": (None, 4.0)}) is False
    assert VP.in_spec(dict(ok=True, x=5.0), {"x": (4.0, None)}) is True
    # the verdict nearest a limit, and on which figure
    recs = _records()
    recs[5]["qp2"] = 0.7425
    m, fig = VP.margin(recs[5], LIMS)
    assert fig == "qp2" and m == pytest.approx((0.743 - 0.7425) / (0.743 - 0.608))
    assert VP.margin(dict(ok=False), LIMS)[0] == -math.inf
    assert min(recs, key=lambda r: abs(VP.margin(r, LIMS)[0]))["seed"] == 12350
    # the pair: one instance in 40 is 2.5 %, beyond the tolerance; the same count agrees
    tol = _tol("mc_yield", 100.0)
    assert tol < 2.5
    assert _agrees("mc_yield", 100.0, 100.0 * 40 / 40, "mc") and not _agrees("mc_yield", 100.0, 100.0 * 39 / 40, "mc")
    assert _agrees("mc_yield", 97.5, 100.0 * 39 / 40, "mc") and not _agrees("mc_yield", 97.5, 100.0, "mc")


# ---------------------------------------------------------------- the pairs from readings
def _meas():
    m = {}
    for c in ("tt", "slow", "fast"):
        for p, v in ROW.items():
            m[(p, c)] = Measurement("video4", p, c, v, V.UNITS.get(p, ""), True, NOTE if p == "fp1" else "",
                                    {"trims": dict(TRIMS)} if p == "fp1" else {})
    m[("mc_yield", "mc")] = Measurement("video4", "mc_yield", "mc", 100.0, "%", True, "40/40")
    return m


def _got(shift=0.0):
    ac = dict(fp1=3.46014, qp1=3.40562, fz1=4.83577, fp2=2.65017, qp2=0.674077, dc_gain=0.999976,
              response_dev=0.167813, response_dev_min=8e-5, notch_depth=37.7483, notch_at=4.8797,
              stopband=24.43)
    th = dict(thd=0.381174 + shift, supply_current=2539.63)
    y = dict(n=40, passed=40, swapped=0, limits=LIMS, nearest=12353, margin=0.4616, figure="qp1",
             record=dict(qp1=3.44614), remeasured=dict(qp1=3.44873), margin_new=0.4577, flips=False)
    return {"yield": y, **{f"ac_{c}": dict(ac) for c in ("tt", "slow", "fast")},
            **{f"thd_{c}": dict(th) for c in ("tt", "slow", "fast")}}


@pytest.fixture(params=[False, True], ids=["thd_unpaired", "thd_paired"])
def thd_paired(request, monkeypatch):
    """The pairs as written today (THD_PAIRED False: the cascade's tone, specs/gaps.yaml
    second_thd) and once the cascade is stable (True)."""
    monkeypatch.setattr(VP, "THD_PAIRED", request.param)
    return request.param


def test_the_thd_pair_is_not_written_while_it_stands_in_the_gaps_list():
    from evas import gaps
    listed = {m.item for m in gaps.not_built() if m.block == "video4"}
    assert VP.THD_PAIRED is ("second_thd" not in listed)
    assert "video4_stability" in listed


def test_make_pairs_every_row_at_every_corner_and_the_plants_caught(thd_paired):
    ps = VP.make_pairs(_meas(), _got())
    have = {(p.parameter, p.corner) for p in ps}
    rows = [p for p in ROW if thd_paired or p != "thd"]
    assert have == {(p, c) for p in rows for c in ("tt", "slow", "fast")} | {("mc_yield", "mc")}
    for p in ps:
        assert p.agrees(), (p.parameter, p.corner, p.row, p.second, p.tol)
        assert {"x2", "half"} <= set(p.planted)
        assert p.missed_plants() == [], (p.parameter, p.planted, p.second, p.tol)
        assert 0 < p.tol <= 0.25 * abs(p.row) * (1 + 1e-9)
        assert p.unit == (V.UNITS.get(p.parameter) if p.parameter != "mc_yield" else "%")
    by = {(p.parameter, p.corner): p for p in ps}
    assert set(by[("fp1", "tt")].planted) >= {"zero_for_pole", "other_section"}
    assert "sign" in by[("dc_gain", "tt")].planted
    assert "min_for_max" in by[("response_dev", "tt")].planted
    assert "stopband_for_notch" in by[("notch_depth", "tt")].planted
    assert by[("mc_yield", "mc")].planted["limits_swapped"] == 0.0
    assert "seed 12353" in by[("mc_yield", "mc")].method


def test_make_pairs_a_failed_bench_is_a_failed_pair(monkeypatch):
    monkeypatch.setattr(VP, "THD_PAIRED", True)
    got = _got()
    got["ac_slow"] = {"error": "ngspice wrote no ac data"}
    got["thd_fast"] = {"error": "ngspice wrote no tran data"}
    by = {(p.parameter, p.corner): p for p in VP.make_pairs(_meas(), got)}
    for p in ("fp1", "qp1", "fz1", "fp2", "qp2", "dc_gain", "response_dev", "notch_depth"):
        assert not by[(p, "slow")].agrees() and "no ac data" in by[(p, "slow")].method
        assert by[(p, "tt")].agrees()
    assert not by[("thd", "fast")].agrees() and not by[("supply_current", "fast")].agrees()
    # a THD read off by more than the tolerance disagrees
    by = {(p.parameter, p.corner): p for p in VP.make_pairs(_meas(), _got(shift=0.2))}
    assert not by[("thd", "tt")].agrees()
