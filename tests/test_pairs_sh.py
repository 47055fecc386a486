"""Second, independent measurements of the sh rows (issue 44).

(a) every sh row of the spec table has a pair in reports/sh/pairs.csv at each corner it is
read at (the short form; tt; the Monte Carlo), written by `evas pairs --block sh` (run here
when the file is absent); each pair agrees,
and each value its planted errors would give (x2, a half, a swapped sign or edge, min for
max) does not. (b) every measurement function of evas/blocks/sh_pairs.py on synthetic data:
the right value, and a pair built on it agrees just inside its tolerance and not just
outside, on each side."""
from __future__ import annotations

import math

import numpy as np
import pytest
import yaml

from evas import ROOT, pairs, sim, spectral
from evas.blocks import Measurement
from evas.blocks import sh as S
from evas.blocks import sh_pairs as SP

ROWS = {r["parameter"]: r for r in yaml.safe_load((ROOT / "specs" / "limits.yaml").read_text())["rows"]
        if r.get("block") == "sh"}
T = 1 / 20e6


# ---------------------------------------------------------------- (a) the pairs of the table
@pytest.fixture(scope="module")
def csv_rows():
    rows = pairs.read("sh")
    if not rows:
        pairs.run("sh")
        rows = pairs.read("sh")
    return {(r["parameter"], r["corner"]): r for r in rows}


def _expected():
    out = set()
    for p, r in ROWS.items():
        out |= {(p, r["corners"])} if r["corners"] in ("mc", "tt") else {(p, c) for c in SP.CORNERS}
    return out


@pytest.mark.spice
def test_every_sh_row_has_its_pairs(csv_rows):
    assert set(csv_rows) == _expected()
    for (p, c), r in csv_rows.items():
        assert r["unit"] == (ROWS[p].get("unit") or ""), p
        assert r["method"], p


@pytest.mark.spice
@pytest.mark.parametrize("key", sorted(_expected()))
def test_pair_agrees_and_every_planted_error_disagrees(csv_rows, key):
    r = csv_rows[key]
    p = pairs.Pair.from_row(r)
    assert r["agree"] == "yes" and p.agrees(), f"{key}: row {p.row} against second {p.second} ({p.method}), tol {p.tol}"
    assert 0 < p.tol <= 0.25 * abs(p.row) * (1 + 1e-2) + 1e-12
    need = {"x2", "half"} | {
        "sfdr": {"edge"} if key[1] in ("tt", "fast") else set(),   # slow: the figure is blind to it
        "mc_sfdr": {"max"}, "ron_max": {"min_for_max"}, "ron_flatness": {"min_over_max"},
        "pedestal": {"sign", "edge"}, "droop": {"edge"},
        "vgs_max": {"min_over_time", "min_over_devices"}, "trnoise_agreement": {"quiet_not_removed"}}.get(key[0], set())
    assert need <= set(p.planted), f"{key}: planted {sorted(p.planted)}, needs {sorted(need)}"
    assert p.missed_plants() == [], f"{key}: planted {p.planted} against {p.second} (tol {p.tol})"


# ---------------------------------------------------------------- (b) measurement functions
def _tol(param, row):
    return pairs.tolerance("sh", param, row, SP.FRAC[param])


def _agrees(param, row, second):
    return pairs.Pair("sh", param, "tt", row, second, _tol(param, row)).agrees()


def _inside_outside(param, row, measure):
    """measure(truth) -> the value the method reads from synthetic data whose true figure is
    `truth`: agrees with the row at row +- 0.9 tol, disagrees at row +- 1.1 tol."""
    tol = _tol(param, row)
    for s in (1, -1):
        assert _agrees(param, row, measure(row + s * 0.9 * tol)), (param, s, "inside")
        assert not _agrees(param, row, measure(row + s * 1.1 * tol)), (param, s, "outside")


def _grid(t_end, n, seed=3):
    """An uneven time grid from 0 to t_end, as the simulator's own points."""
    dt = np.random.default_rng(seed).uniform(0.3, 1.0, n)
    t = np.concatenate([[0.0], np.cumsum(dt)])
    return t / t[-1] * t_end


def test_window_mean_on_an_uneven_grid():
    t = _grid(1e-6, 20000)
    y = 0.6 + 2e3 * t + 1e-3 * np.sin(2 * np.pi * 3e6 * t)
    a, b = 0.21e-6, 0.77e-6
    exact = 0.6 + 2e3 * (a + b) / 2 - 1e-3 * (np.cos(2 * np.pi * 3e6 * b) - np.cos(2 * np.pi * 3e6 * a)) / (2 * np.pi * 3e6 * (b - a))
    assert SP.window_mean(t, y, a, b) == pytest.approx(exact, abs=1e-9)


def _held_record(sfdr_db, n=S.N_FFT, m=S.M_FFT, amp=0.3, spur=2, phase=0.4):
    """Held values: a sine of m cycles in n samples and one spur in bin `spur` (as the S/H's
    HD2 folds to bin 2) that sfdr_db below it."""
    k = np.arange(n)
    h = amp * 10 ** (-sfdr_db / 20)
    ph = 1.1
    if spur == n // 2:                  # a Nyquist spur (no phase): power h^2 against amp^2 / 2
        h, ph = h / math.sqrt(2), 0.0
    return 0.6 + amp * np.cos(2 * np.pi * m * k / n + phase) + h * np.cos(2 * np.pi * spur * k / n + ph)


def test_fit_sfdr_of_a_known_record():
    y = _held_record(69.07)
    got = SP.fit_sfdr(y, S.M_FFT)
    assert got["sfdr"] == pytest.approx(69.07, abs=1e-6)
    assert got["spur_bin"] == 2 and got["amp"] == pytest.approx(0.3, rel=1e-9)
    assert got["sfdr"] == pytest.approx(spectral.coherent(y, S.M_FFT)["sfdr"], abs=1e-9)
    ny = _held_record(66.0, spur=S.N_FFT // 2)
    assert SP.fit_sfdr(ny, S.M_FFT)["sfdr"] == pytest.approx(66.0, abs=1e-6)
    assert SP.fit_sfdr(ny, S.M_FFT)["sfdr"] == pytest.approx(spectral.coherent(ny, S.M_FFT)["sfdr"], abs=1e-9)
    _inside_outside("sfdr", 69.07, lambda v: SP.fit_sfdr(_held_record(v), S.M_FFT)["sfdr"])
    _inside_outside("mc_sfdr", 66.81, lambda v: SP.fit_sfdr(_held_record(v, S.N_MC, S.M_MC), S.M_MC)["sfdr"])
    assert math.isnan(SP.fit_sfdr(np.full(S.N_FFT, np.nan), S.M_FFT)["sfdr"])


def _sh_waveform(held, track, n_settle=S.SETTLE, tail=2e-5, seed=5):
    """v(vout)-v(voutb) of an S/H on an uneven grid: period k tracks track[k] in 0..0.5 T
    and holds held[k] in 0.5..1 T, plus a settling tail after the sampling edge that every
    hold phase shares (it moves each held mean by the same amount)."""
    n = len(held)
    hv = np.concatenate([np.full(n_settle, held[0]), held])
    tv = np.concatenate([np.full(n_settle, track[0]), track])
    t = _grid((n + n_settle) * T, 60 * (n + n_settle), seed)
    k = np.minimum((t // T).astype(int), n + n_settle - 1)
    ph = t / T - k
    y = np.where(ph < 0.5, tv[k], hv[k] - tail * np.exp(-(ph - 0.5) / 0.1))
    return t, y


def test_held_means_read_the_hold_phase_and_the_edge_the_track():
    n, m = S.N_FFT, S.M_FFT

    def measure(v, win=SP.HOLD_WIN):
        t, y = _sh_waveform(_held_record(v), _held_record(75.0, phase=0.9))
        return SP.sine_sfdr(t, y, T, n, m, win=win)
    assert measure(69.07) == pytest.approx(69.07, abs=1e-4)
    _inside_outside("sfdr", 69.07, measure)
    _inside_outside("sfdr", 65.77, measure)
    # read in the track phase (the edge plant) the track record's own SFDR comes back
    assert measure(69.07, SP.TRACK_WIN) == pytest.approx(75.0, abs=1e-4)
    # the held means: the hold value plus the tail's mean over the window
    t, y = _sh_waveform(np.arange(8) * 0.01, np.zeros(8), tail=0.0)
    assert SP.held_means(t, y, T, 8, S.SETTLE * T) == pytest.approx(np.arange(8) * 0.01, abs=1e-12)


def test_stair_plan():
    lv = SP.stair_levels(0.3, 0.9)
    assert lv == pytest.approx([0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9])
    pts, read, nper = SP.stair_plan(lv, T)
    assert nper == SP.STAIR_SETTLE + SP.STAIR_PER * len(lv) == 30
    assert read[0] == [4, 5] and read[-1] == [28, 29]
    # each level changes at 0.75 T of a hold phase, before the periods read
    for j in range(1, len(lv)):
        t_change = pts[2 * j - 1][0]
        assert t_change == pytest.approx((SP.STAIR_SETTLE + SP.STAIR_PER * j - 1 + 0.75) * T)
        assert t_change + SP.STAIR_RAMP < read[j][0] * T
    assert "+ 0.000000000e+00 0.3" in SP.pwl_text(pts)


def _stair_waveform(errors, droop, kappa=3e-4, seed=7):
    """The staircase as the S/H holds it: in track each period follows its level; in hold it
    reads level + error + a ramp that moves it by `droop` from 0.56 T to 0.95 T, plus a
    curvature kappa (x - 0.755)^2 (x = phase / T; equal at 0.56 and 0.95) shared by every level."""
    lv = SP.stair_levels(0.3, 0.9)
    _, read, nper = SP.stair_plan(lv, T)
    lev = np.empty(nper)
    err = np.empty(nper)
    for j, ks in enumerate(read):
        lo = ks[0] - (SP.STAIR_PER - 2)
        lev[lo:ks[-1] + 1] = lv[j]
        err[lo:ks[-1] + 1] = errors[j]
    lev[:read[0][0]] = lv[0]
    err[:read[0][0]] = errors[0]
    t = _grid(nper * T, 400 * nper, seed)
    k = np.minimum((t // T).astype(int), nper - 1)
    x = t / T - k
    slope = droop / 0.39
    hold = lev[k] + err[k] + slope * (x - 0.95) + kappa * (x - 0.755) ** 2
    return t, np.where(x < 0.5, lev[k], hold), lv, read


def test_pedestal_and_droop_of_a_synthetic_staircase():
    shape = np.array([0.0, 0.7, 1.0, 0.95, 0.6, 0.3, 0.05])       # ptp 1

    def pedestal(v_mv):
        t, y, lv, read = _stair_waveform(4.9e-3 + shape * v_mv * 1e-3, 0.07e-3)
        return float(np.ptp(SP.held_errors(t, y, T, lv, read))) * 1e3

    def droop(v_mv):
        t, y, lv, read = _stair_waveform(4.9e-3 + shape * 0.09e-3, v_mv * 1e-3)
        return float(SP.droops(t, y, T, read).max()) * 1e3
    assert pedestal(0.0906) == pytest.approx(0.0906, abs=1e-6)
    assert droop(0.0698) == pytest.approx(0.0698, abs=1e-6)
    _inside_outside("pedestal", 0.0906, pedestal)
    _inside_outside("pedestal", 0.1647, pedestal)
    _inside_outside("droop", 0.0698, droop)
    _inside_outside("droop", 0.0429, droop)
    # the same instants read in track (the edge plant): the track phase follows the level
    t, y, lv, read = _stair_waveform(4.9e-3 + shape * 0.09e-3, 0.07e-3)
    assert float(np.ptp(SP.held_errors(t, y, T, lv, read, win=SP.TRACK_WIN))) == pytest.approx(0, abs=1e-12)
    assert float(SP.droops(t, y, T, read, at=SP.DROOP_TRACK).max()) == pytest.approx(0, abs=1e-12)
    # a droop of either sense reads as its size
    t, y, lv, read = _stair_waveform(4.9e-3 + shape * 0.09e-3, -0.05e-3)
    assert float(SP.droops(t, y, T, read).max()) * 1e3 == pytest.approx(0.05, abs=1e-6)


def test_local_value_is_exact_for_a_quadratic():
    t = _grid(1e-8, 2000, seed=11)
    y = 0.3 - 2e5 * (t - 4e-9) + 7e14 * (t - 4e-9) ** 2
    assert SP.local_value(t, y, 4e-9, 0.25e-9) == pytest.approx(0.3, abs=1e-12)
    sparse = np.array([0.0, 1e-9, 3e-9, 6e-9])          # fewer than 3 inside: nearest three
    assert SP.local_value(sparse, 1 + sparse * 1e8, 2.9e-9, 1e-12) == pytest.approx(1.29, abs=1e-9)


def _meas_text(vals):
    return "\n".join(f"{k:<20}=  {v:.6e} at=  {1.1e-7:.6e}" for k, v in vals.items())


DEVS = [("XA", "n1", "clk", "vss", "vss"), ("XB", "vddi", "vddi", "n2", "vss")]


def test_parse_meas_and_stress_summary():
    keys = SP.stress_keys(DEVS)
    assert [k[0] for k in keys] == ["xa_gs", "xa_gd", "xa_ds", "xb_gs", "xb_gd", "xb_ds"]

    def run(worst, least=0.9):
        v = {"xa_gs_hi": worst, "xa_gs_lo": 0.0, "xa_gd_hi": 0.8, "xa_gd_lo": -0.2, "xa_ds_hi": 1.0,
             "xa_ds_lo": least, "xb_gs_hi": 0.43, "xb_gs_lo": 0.39, "xb_gd_hi": 0.0, "xb_gd_lo": 0.0,
             "xb_ds_hi": 0.43, "xb_ds_lo": 0.39}
        return SP.parse_meas("noise line\n" + _meas_text(v) + "\nEVAS_END 0\n")
    got = SP.stress_summary([run(1.2), run(1.05, 0.95)], keys)
    assert got["worst"] == pytest.approx(1.2) and got["who"] == "XA:gs"
    assert got["min_over_time"] == pytest.approx(0.95)       # xa_ds never below 0.95 V in run 2
    assert got["min_over_devices"] == pytest.approx(0.43)    # XB's worst
    neg = run(0.5)
    neg["xa_gd_lo"] = -1.3                                    # a negative excursion counts by size
    assert SP.stress_summary([neg], keys)["worst"] == pytest.approx(1.3)
    _inside_outside("vgs_max", 1.10993, lambda v: SP.stress_summary([run(v)], keys)["worst"])
    bad = run(1.2)
    del bad["xb_ds_lo"]
    assert math.isnan(SP.stress_summary([bad], keys)["worst"])
    assert math.isnan(SP.stress_summary([], keys)["worst"])


def test_noise_total_and_ron_figures():
    assert SP.parse_noise_total(" onoise_total = 5.887540324434e-05\n inoise_total = 5.9e-03\n") == pytest.approx(5.88754e-5)
    assert math.isnan(SP.parse_noise_total("no total here"))
    _inside_outside("noise", 58.907, lambda v: SP.parse_noise_total(f"onoise_total = {v * 1e-6:.12e}") * 1e6)
    assert SP.ron_from_ac(np.array([70.05 - 3e-4j])) == pytest.approx(70.05)
    lv = np.linspace(0.3, 0.9, 13)

    def rons(top):            # a Ron that rises linearly over the input range to `top`
        return 57.485 + (top - 57.485) * (lv - 0.3) / 0.6
    assert SP.ron_figures(rons(70.05))[0] == pytest.approx(70.05)
    _inside_outside("ron_max", 70.05, lambda v: SP.ron_figures(rons(v))[0])
    _inside_outside("ron_flatness", 1.2186, lambda f: SP.ron_figures(rons(57.485 * f))[1])
    mx, flat, inv = SP.ron_figures(rons(70.05))
    assert inv == pytest.approx(1 / flat) and not _agrees("ron_flatness", flat, inv)
    assert all(math.isnan(x) for x in SP.ron_figures([57.0, math.nan]))
    assert all(math.isnan(x) for x in SP.ron_figures([57.0, -1.0]))


def test_trnoise_sizing_of_known_transfers():
    f = np.logspace(3, 11, 801)
    fp = 1e9
    h = 1 / np.sqrt(1 + (f / fp) ** 2)            # one pole: ENBW fp atan(1e11 / fp)
    sz = SP.trnoise_sizing(f, 3e-9 * h, 3e-9 * np.ones_like(f), 58.9e-6, nt=1e-15)
    assert sz["enbw_trn"] == pytest.approx(fp * math.atan(1e11 / fp), rel=1e-4)
    assert sz["e_n"] == pytest.approx(58.9e-6 / math.sqrt(sz["enbw_trn"]))
    assert sz["na"] == pytest.approx(sz["e_n"] / math.sqrt(2e-15))
    # a flat transfer: the linear interpolation's sinc^4 alone, 1 / (3 nt)
    flat = SP.trnoise_sizing(f, np.ones_like(f), np.ones_like(f), 1.0)
    assert flat["enbw_trn"] == pytest.approx(1 / (3 * S.TRN_NT), rel=2e-3)


def test_trnoise_agreement_removes_the_quiet_scatter():
    rng = np.random.default_rng(12)
    n, tot = S.N_TRN, 58.9e-6
    quiet = 15e-6 * np.sign(np.sin(np.arange(n) * 0.7))      # a deterministic pattern
    quiet -= quiet.mean()
    g = rng.standard_normal(n)
    g -= g.mean()
    g -= quiet * (g @ quiet) / (quiet @ quiet)                 # orthogonal to the pattern
    g /= np.std(g, ddof=1)

    def measure(pct):                                           # the record reads pct % low
        return SP.trnoise_agreement(0.6 + quiet + tot * (1 - pct / 100) * g, 0.6 + quiet, tot)["agreement"]
    got = SP.trnoise_agreement(0.6 + quiet + 50.9e-6 * g, 0.6 + quiet, tot)
    assert got["rms"] == pytest.approx(50.9e-6, rel=1e-9)
    assert got["quiet"] == pytest.approx(np.std(quiet, ddof=1))
    assert got["agreement"] == pytest.approx(100 * (1 - 50.9 / 58.9), rel=1e-9)
    assert got["raw_agreement"] == pytest.approx(100 * abs(math.hypot(50.9e-6, got["quiet"]) - tot) / tot, rel=1e-9)
    _inside_outside("trnoise_agreement", 13.53, measure)


def test_mc_worst_and_best_instance(monkeypatch):
    from evas import mcstat
    monkeypatch.setattr(mcstat, "draw_check", lambda c, s: (True, "probe (test)"))   # tests/test_mcstat.py
    vals = [67.7, 67.4, 66.8, 70.5, 67.0]
    # the row's extras name its instances (evas.mcstat); a row without them draws none
    bare = {("mc_sfdr", "mc"): Measurement("sh", "mc_sfdr", "mc", 66.8, "dB", True, "", {"sfdr_all": vals})}
    assert SP.mc_worst_best(bare) == (None, None, None)
    s0 = S.mc_seeds(5)[0]
    row = S.mc_row(vals, S.mc_seeds(5), S.cs.mc_corner())
    assert SP.mc_worst_best({("mc_sfdr", "mc"): row}) == (s0 + 2, s0 + 3, 70.5)
    kept = {("mc_sfdr", "mc"): Measurement("sh", "mc_sfdr", "mc", 66.8, "dB", True, "",
                                           {"sfdr_all": vals, "seed": 999, "best_seed": 998, "best": 70.4})}
    assert SP.mc_worst_best(kept) == (999, 998, 70.4)
    assert SP.mc_worst_best({}) == (None, None, None)
    failed = {("mc_sfdr", "mc"): Measurement("sh", "mc_sfdr", "mc", math.nan, "dB", False, "", {"sfdr_all": [67.0, None]})}
    assert SP.mc_worst_best(failed) == (None, None, None)


def test_make_pairs_plants_and_nan_rows():
    """make_pairs on kept readings: the edge plant only where it is material; a row the check
    did not deliver, or a bench that failed, gives a pair that disagrees (never a pass)."""
    meas = {("sfdr", c): Measurement("sh", "sfdr", c, v, "dB") for c, v in
            (("tt", 69.07), ("slow", 65.77), ("fast", 71.15))}
    got = {("sine", "tt"): dict(sfdr=70.26, sfdr_track=72.41), ("sine", "slow"): dict(sfdr=66.08, sfdr_track=66.28),
           ("sine", "fast"): {"error": "timestep too small"}}
    ps = {(p.parameter, p.corner): p for p in SP.make_pairs(meas, got)}
    assert ps[("sfdr", "tt")].agrees() and ps[("sfdr", "tt")].planted["edge"] == pytest.approx(72.41)
    assert ps[("sfdr", "tt")].missed_plants() == []
    assert "edge" not in ps[("sfdr", "slow")].planted and ps[("sfdr", "slow")].agrees()
    assert not ps[("sfdr", "fast")].agrees() and "timestep too small" in ps[("sfdr", "fast")].method
    assert not ps[("mc_sfdr", "mc")].agrees() and not ps[("noise", "tt")].agrees()
    assert {k[0] for k in ps} == set(ROWS)


# ---------------------------------------------------------------- ngspice's own readings
KNOWN_DECK = """* meas MAX/MIN and the noise total of known circuits (no kit devices)
.param vdd=1.2 amp=1.1
B1 a 0 V = {amp}*sin(6.283185307179586e7*time) + 0.05
R1 a 0 1k
VSRC src 0 DC 0 AC 1
RN src vin 1k
CN vin 0 1p
.options reltol=1e-5
"""


@pytest.mark.spice
def test_meas_and_noise_total_through_ngspice():
    """ngspice's `meas tran MAX/MIN` of a known sine and its integrated .noise of an RC (kT/C)
    read back through the batch log as the benches read them."""
    from evas import corners
    tol = _tol("vgs_max", 1.1)
    amps = [1.1, 1.1 + 0.9 * tol, 1.1 + 1.1 * tol]
    an = [sim.Analysis("tran 1n 200n 0 1n\nlet va = v(a)\nmeas tran va_hi MAX va from=50n to=150n\n"
                       "meas tran va_lo MIN va from=50n to=150n", ["v(a)"], "tr"),
          sim.Analysis("noise v(vin) vsrc dec 20 1e3 1e13\nsetplot noise2\nprint onoise_total",
                       ["noise1.onoise_spectrum"], "nz")]
    res = sim.run_batch(corners.get("tt"), KNOWN_DECK, [dict(amp=a) for a in amps], an, "sh_pairs_test_known")
    got = []
    for i, p in enumerate(res.points):
        assert p.ok, p.error
        v = SP.parse_meas(SP.point_log(res.log, i))
        assert v["va_hi"] == pytest.approx(amps[i] + 0.05, rel=2e-3)
        assert v["va_lo"] == pytest.approx(-amps[i] + 0.05, rel=2e-3)
        got.append(max(abs(v["va_hi"]), abs(v["va_lo"])) - 0.05)
        ktc = math.sqrt(1.380649e-23 * 300.15 / 1e-12)
        assert SP.parse_noise_total(SP.point_log(res.log, i)) == pytest.approx(ktc, rel=2e-3)
    assert _agrees("vgs_max", 1.1, got[1]) and not _agrees("vgs_max", 1.1, got[2])
