"""Monte Carlo reductions and the draw check (evas.mcstat, issue 44).

(a) The reduction of every worst-of-N row takes its sense from the row's limit: fed two
unequal instances in both orders, it returns the one nearer (or past) the limit, and the
other end is its `best`; each block's Monte Carlo row builder (sh, eccii, biquad DAC) does
the same on unequal instances in both orders, so a `max` for a `min` at any of them fails
here. (b) A Monte Carlo whose instances do not differ is void (the row fails with its
cause): equal instances, a spread just under the floor, the draw probe run at the nominal
and at the process corner, a probe reading outside its band on either side. (c) The probe
at the real Monte Carlo corner reads the kit's own sigma."""
from __future__ import annotations

import math

import numpy as np
import pytest

from evas import check, corners as cs, limits, mcstat, yieldmc
from evas.blocks import Measurement

MC_ROWS = [r for r in limits.rows_for("eccii") + limits.rows_for("biquad") + limits.rows_for("sh")
           + limits.rows_for("video4") if r.corners == "mc"]
WORST_ROWS = [r for r in MC_ROWS if r.parameter != "mc_yield"]     # worst-of-N rows
SEEDS = [12345 + i for i in range(4)]


# ---------------------------------------------------------------- (a) the reduction
@pytest.mark.parametrize("lo,hi,a,b,worse", [
    (None, 5.0, 2.0, 4.0, 4.0),          # upper limit: the greatest
    (60.0, None, 66.8, 70.5, 66.8),      # lower limit: the least
    (1.9, 2.1, 1.95, 2.08, 2.08),        # range: least margin (0.02 against 0.05)
    (1.9, 2.1, 2.04, 1.93, 1.93),
    (1.9, 2.1, 2.0, 2.15, 2.15),         # past an end is worse than inside
    (None, 5.0, 5.4, 4.9, 5.4),
])
def test_worst_is_the_instance_nearest_the_limit_in_both_orders(lo, hi, a, b, worse):
    better = b if worse == a else a
    for vals in ([a, b], [b, a]):
        i, j = mcstat.worst_index(vals, lo, hi), mcstat.best_index(vals, lo, hi)
        assert vals[i] == worse and vals[j] == better, (vals, lo, hi)


def test_worst_of_many_and_its_ties():
    v = [3.0, 1.0, 4.0, 1.0, 5.0, 9.0, 2.0, 6.0]
    assert mcstat.worst_index(v, None, 10.0) == 5 and mcstat.best_index(v, None, 10.0) == 1
    assert mcstat.worst_index(v, 0.5, None) == 1 and mcstat.best_index(v, 0.5, None) == 5
    assert mcstat.worst_index(v[::-1], None, 10.0) == 2


def test_an_instance_without_a_value_is_no_reduction():
    for bad in ([1.0, math.nan], [math.inf, 1.0], []):
        with pytest.raises(ValueError):
            mcstat.worst_index(bad, None, 5.0)
    with pytest.raises(ValueError):
        mcstat.margin([1.0], None, None)


@pytest.mark.parametrize("row", WORST_ROWS, ids=lambda r: f"{r.block}.{r.parameter}")
def test_every_worst_of_n_row_reduces_by_its_own_limit(row):
    """Two instances, one well inside the limit and one near it, in both orders."""
    lo, hi = row.min, row.max
    w = mcstat.window(lo, hi)
    if lo is not None and hi is not None:
        inside, near = (lo + hi) / 2, hi - 0.05 * w
    elif hi is not None:
        inside, near = 0.2 * hi, 0.99 * hi
    else:
        inside, near = 1.2 * lo, 1.01 * lo
    for vals in ([inside, near], [near, inside]):
        r = mcstat.reduce_row(row.block, row.parameter, vals)
        assert r["value"] == near and r["best"] == inside and r["reason"] == ""
        assert vals[r["index"]] == near and vals[r["best_index"]] == inside


# ---------------------------------------------------------------- the blocks' row builders
@pytest.fixture
def drawn(monkeypatch):
    """The draw probe answers `ok` (its own tests are below): the builders alone."""
    state = {"ok": True}
    monkeypatch.setattr(mcstat, "draw_check", lambda c, s: (state["ok"], "probe (test)" if state["ok"]
                                                             else "draw probe: no mismatch (test)"))
    return state


def test_sh_mc_row_takes_the_least_sfdr_in_both_orders(drawn):
    from evas.blocks import sh
    c = cs.mc_corner()
    for vals in ([66.81, 70.48, 68.0, 67.5], [70.48, 68.0, 67.5, 66.81]):
        m = sh.mc_row(vals, SEEDS, c)
        assert m.valid and m.value == 66.81 and m.extra["best"] == 70.48
        assert m.extra["seed"] == SEEDS[vals.index(66.81)]
        assert m.extra["best_seed"] == SEEDS[vals.index(70.48)]


def _eccii_recs(gains, ns):
    from evas.blocks import eccii
    recs = []
    for s, g, n in zip(SEEDS, gains, ns):
        r = dict(seed=s, ok=True, mirror_n=n)
        for f in eccii.GAIN_FIGURES.values():
            r[f] = g
        recs.append(r)
    return recs


def test_eccii_mc_rows_take_the_worst_in_both_orders(drawn):
    from evas.blocks import eccii
    for gains, ns in (([1.0, 5.43, 2.0, 0.5], [2.0, 1.96, 2.081, 1.99]),
                      ([5.43, 0.5, 1.0, 2.0], [2.081, 1.99, 2.0, 1.96])):
        rows = {m.parameter: m for m in eccii.mc_rows(_eccii_recs(gains, ns), SEEDS, "test")}
        for f in eccii.GAIN_FIGURES.values():
            m = rows["mc_" + f]
            assert m.valid and m.value == 5.43 and m.extra["best"] == 0.5
            assert m.extra["seed"] == SEEDS[gains.index(5.43)]
        m = rows["mc_mirror_n"]
        assert m.valid and m.value == 2.081 and m.extra["best"] == 2.0
        assert m.extra["seed"] == SEEDS[ns.index(2.081)]


class _P:
    def __init__(self, i):
        self.ok = True
        self._i = i

    def __getitem__(self, k):
        return {"i(vout)": np.array([self._i])}


def _dac_points(steps_per_seed):
    """Points of the DAC batch: per seed code 0 (0 A), then each bit alone (binary
    currents, one bit's step off by the seed's error in LSB)."""
    from evas.blocks import biquad_bias as bb
    pts = []
    for err in steps_per_seed:
        pts.append(_P(0.0))
        for j in range(bb.NB):
            pts.append(_P((2 ** j) * 1e-9 + (err * 1e-9 if j == bb.NB - 1 else 0.0)))
    return pts


def test_biquad_mc_dac_dnl_takes_the_greatest_in_both_orders(drawn):
    from evas.blocks import biquad
    for errs in ([0.1, 3.4, 1.0, 0.2], [3.4, 0.2, 0.1, 1.0]):
        m = biquad.mc_dnl_row(_dac_points(errs), SEEDS, cs.mc_corner())
        vals = [m.value]
        assert m.valid, m.void
        big = SEEDS[errs.index(3.4)]
        small = SEEDS[errs.index(0.1)]
        assert m.extra["seed"] == big and m.extra["best_seed"] == small
        assert m.value > m.extra["best"] > 0 and vals


# ---------------------------------------------------------------- (b) no mismatch: void
def test_equal_instances_are_void_and_fail_the_table(drawn):
    from evas.blocks import sh
    m = sh.mc_row([67.41] * 4, SEEDS, cs.mc_corner())
    assert not m.valid and "do not differ" in m.void
    row = [r for r in check.table("sh", [m], "short") if r["parameter"] == "mc_sfdr"][0]
    assert row["status"] == "fail" and row["measured"] == "void" and "no mismatch" in row["_note"]


def test_the_spread_floor_just_inside_and_past():
    w = 60.0
    f = mcstat.SPREAD_FLOOR * w
    assert mcstat.spread_reason([67.0, 67.0 + 1.01 * f], w) == ""
    assert mcstat.spread_reason([67.0, 67.0 + 0.99 * f], w) != ""
    assert mcstat.spread_reason([67.0], w) != ""


def test_a_failing_probe_voids_each_builder(drawn):
    from evas.blocks import biquad, eccii, sh
    drawn["ok"] = False
    assert "no mismatch" in sh.mc_row([66.8, 70.5, 68.0, 67.0], SEEDS, cs.mc_corner()).void
    for m in eccii.mc_rows(_eccii_recs([1.0, 2.0, 3.0, 4.0], [2.0, 1.95, 2.05, 1.99]), SEEDS, "t"):
        assert not m.valid and "no mismatch" in m.void
    assert not biquad.mc_dnl_row(_dac_points([0.1, 3.4, 1.0, 0.2]), SEEDS, cs.mc_corner()).valid


def test_equal_yield_records_are_void(drawn):
    recs = [dict(seed=s, ok=True, sfdr=67.4) for s in SEEDS]
    assert "do not differ" in yieldmc.drawn_reason("sh", recs, SEEDS)
    recs[1]["sfdr"] = 68.0
    assert yieldmc.drawn_reason("sh", recs, SEEDS) == ""
    drawn["ok"] = False
    assert "no mismatch" in yieldmc.drawn_reason("sh", recs, SEEDS)


def _probe(r_n=1.0, r_p=1.0, n=40, rppd=True):
    exp = mcstat.expected_dvgs_sd()
    g = np.random.default_rng(7).standard_normal((3, n))
    g = (g - g.mean(axis=1, keepdims=True)) / g.std(axis=1, ddof=1, keepdims=True)   # sd exactly 1
    return dict(nmos=list(g[0] * exp["nmos"] * r_n), pmos=list(g[1] * exp["pmos"] * r_p),
                rppd=list(g[2] * 1e-4 if rppd else np.zeros(n)))


BAND = mcstat.draw_band(40)


def test_the_band_of_40_seeds():
    assert BAND == pytest.approx((0.605, 1.438), abs=1e-3)
    assert mcstat.draw_band(1) == (math.inf, math.inf)
    lo, hi = mcstat.draw_band(4)
    assert 0 < lo < BAND[0] and hi > BAND[1]          # fewer seeds, a wider band


@pytest.mark.parametrize("rn,rp,ok", [
    (1.0, 1.0, True),
    (BAND[0] * 1.01, 1.0, True), (BAND[0] * 0.99, 1.0, False),
    (BAND[1] * 0.99, 1.0, True), (BAND[1] * 1.01, 1.0, False),
    (1.0, BAND[0] * 1.01, True), (1.0, BAND[1] * 0.99, True),
    (1.0, BAND[0] * 0.99, False), (1.0, BAND[1] * 1.01, False),
    (2.0, 1.0, False), (0.5, 1.0, False), (0.0, 0.0, False),
])
def test_the_probe_band_on_each_side(rn, rp, ok):
    got, note = mcstat.judge_probe(_probe(rn, rp), 40)
    assert got is ok, note


def test_one_seed_is_never_a_drawn_monte_carlo():
    assert not mcstat.judge_probe(dict(nmos=[5e-3], pmos=[3e-3], rppd=[1e-4]), 1)[0]


def test_the_probe_fails_on_a_resistor_pair_that_never_differs_or_a_missing_seed():
    assert not mcstat.judge_probe(_probe(rppd=False), 40)[0]
    d = _probe()
    d["nmos"][3] = math.nan
    assert not mcstat.judge_probe(d, 40)[0]
    assert not mcstat.judge_probe(_probe(n=39), 40)[0]


def test_the_kit_sigma_is_read_from_the_kit():
    s = mcstat.kit_sigma()
    assert s["nmos"] == pytest.approx(0.0039) and s["pmos"] == pytest.approx(0.0022)
    e = mcstat.expected_dvgs_sd()
    assert e["nmos"] == pytest.approx(math.sqrt(2) * 0.0039)     # W = L = 1 um


# ---------------------------------------------------------------- (c) the probe on the kit
@pytest.mark.spice
def test_the_probe_reads_the_kits_mismatch_at_the_mc_corner_and_none_elsewhere():
    seeds = [cs.monte_carlo()["seed"] + i for i in range(int(cs.monte_carlo()["n_ci"]))]
    mcstat._probe_cache.clear()
    ok, note = mcstat.draw_check(cs.mc_corner(), seeds)
    assert ok, note
    # the plant: the Monte Carlo corner loading the nominal libraries
    nominal = cs.mc_corner().with_(mos="mos_tt", res="res_typ", cap="cap_typ")
    ok, note = mcstat.draw_check(nominal, seeds)
    assert not ok and "x0.00" in note, note
    # the process sections move both devices of a pair alike: no mismatch either
    ok, note = mcstat.draw_check(cs.mc_corner(mismatch=False, process=True), seeds)
    assert not ok, note
    # one draw for every instance (the same seed forty times)
    ok, note = mcstat.draw_check(cs.mc_corner(), [seeds[0]] * len(seeds))
    assert not ok, note


def test_the_yield_report_writes_min_and_max_in_both_orders(tmp_path, monkeypatch):
    """`make yield`'s report (reports/<block>/yield.md): the min and max columns of a
    figure fed two unequal instances, in both orders."""
    monkeypatch.delenv("EVAS_SPEC", raising=False)
    monkeypatch.setenv("EVAS_REPORTS_DIR", str(tmp_path / "reports"))
    for vals in ([66.81, 70.48], [70.48, 66.81]):
        recs = [dict(seed=s, ok=True, sfdr=v) for s, v in zip(SEEDS, vals)]
        res = dict(block="sh", n=2, passed=2, yield_pct=100.0, ci95=(34.2, 100.0), records=recs, void="")
        md = open(yieldmc.report(res)).read()
        line = next(l for l in md.splitlines() if l.startswith("| sfdr |"))
        cells = [c.strip() for c in line.split("|")[1:-1]]
        assert cells[4] == "66.81" and cells[5] == "70.48", line
