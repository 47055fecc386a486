"""Monte Carlo reductions and the check that a Monte Carlo draws mismatch (issue 44).

Every worst-of-N row (`corners: mc`) is reduced here, one rule for all blocks, and the
rule comes from the row's own limit, never from a `min` or `max` written at the call:

  limit            the instance that sets the row
  <= hi            the greatest value
  >= lo            the least value
  lo .. hi         the one with the least margin to either end (furthest past an end)

`worst_index(values, lo, hi)` returns it (`best_index` the other end); `reduce_row(block,
parameter, values)` reads the row's limit from the run's table (evas.active) and returns
(value, index, best value, best index); `judge_row` adds the draw probe below and the
row's `void` cause, the one call of every block's Monte Carlo row builder.

A Monte Carlo row passes only if its instances are different circuits. Two checks:

* `spread_reason(values, window)`: the instances' figures differ by more than
  SPREAD_FLOOR of the row's limit window (a run that loads the nominal libraries, or
  draws one instance forty times, gives forty equal values: the row fails, with its cause).
* `draw_check(corner, seeds)`: the probe deck (tests/cases/mc/probe.cir.j2) is run at the
  Monte Carlo corner with the row's own seeds, through the same batch runner (setseed +
  reset per point): two identical diode-connected devices of each MOS type and two
  identical rppd resistors. Their difference within one instance is mismatch alone
  (process shifts both alike). Over the seeds, sd(dVgs) of each MOS pair is held to the
  kit's own sigma, sqrt(2) x delvto_mm / sqrt(W L) read from the kit's mismatch library
  (sg13g2_moslv_mismatch.lib), within draw_band(n); the resistor pair must differ. A corner
  that loads the nominal sections (no mismatch), the process (`_stat`) sections (both
  devices shift alike), or one draw for every seed fails every Monte Carlo row that asks.
"""
from __future__ import annotations

import math
import re
from functools import lru_cache

import numpy as np

SPREAD_FLOOR = 1e-4          # of the row's limit window: forty equal values are no Monte Carlo
# the probe's sd over n seeds against the kit's sigma: s/sigma of a normal sample is
# sqrt(chi2(n-1)/(n-1)); the band holds it but for DRAW_Q on either side (n = 40: 0.605 ..
# 1.438, so a factor 2 either way, or no mismatch, falls outside; fewer seeds, a wider band)
DRAW_Q = 1e-4
PROBE_W = PROBE_L = 1e-6     # probe devices (m): sigma(delvto) = delvto_mm / sqrt(W L / um2)
PROBE_I = 1e-6               # A through each diode-connected probe device
PROBE_R = dict(w=1e-6, l=10e-6)   # rppd of each resistor of the pair
PROBE_IR = 10e-6             # A through each probe resistor


# ---------------------------------------------------------------- the reduction
def _finite(values) -> np.ndarray:
    a = np.asarray(values, dtype=float)
    if a.size == 0:
        raise ValueError("no instances")
    if not np.all(np.isfinite(a)):
        raise ValueError(f"{int(np.sum(~np.isfinite(a)))} of {a.size} instances have no value")
    return a


def margin(v, lo: float | None, hi: float | None) -> np.ndarray:
    """Signed margin of each value to its limit (negative past it): v - lo for a lower
    limit, hi - v for an upper one, the smaller of the two for a range."""
    v = np.asarray(v, dtype=float)
    if lo is None and hi is None:
        raise ValueError("a worst-of-N row needs a limit")
    m = np.full(v.shape, np.inf)
    if lo is not None:
        m = np.minimum(m, v - lo)
    if hi is not None:
        m = np.minimum(m, hi - v)
    return m


def worst_index(values, lo: float | None, hi: float | None) -> int:
    """Index of the instance that sets a worst-of-N row: the least margin to the limit (the
    greatest value under an upper limit, the least over a lower one). Ties: the first."""
    return int(np.argmin(margin(_finite(values), lo, hi)))


def best_index(values, lo: float | None, hi: float | None) -> int:
    """Index of the instance furthest inside the limit (the other end of worst_index)."""
    return int(np.argmax(margin(_finite(values), lo, hi)))


def row_limits(block: str, parameter: str) -> tuple[float | None, float | None]:
    from . import active
    row = active.table().get((block, parameter))
    if row is None:
        raise KeyError(f"{block}.{parameter}: no such row")
    return row.min, row.max


def window(lo: float | None, hi: float | None) -> float:
    """The width of a limit window: hi - lo, or a one-sided limit's own size."""
    if lo is not None and hi is not None:
        return float(hi - lo)
    return abs(float(hi if hi is not None else lo))


def reduce_row(block: str, parameter: str, values) -> dict:
    """The worst-of-N reduction of a row by its own limit: {value, index, best, best_index,
    reason}; reason is '' or why the row must fail (an instance without a value, or
    instances that do not differ)."""
    lo, hi = row_limits(block, parameter)
    a = np.asarray(values, dtype=float)
    try:
        i, j = worst_index(a, lo, hi), best_index(a, lo, hi)
    except ValueError as e:
        return dict(value=math.nan, index=None, best=math.nan, best_index=None, reason=str(e))
    return dict(value=float(a[i]), index=i, best=float(a[j]), best_index=j,
                reason=spread_reason(a, window(lo, hi)))


def judge_row(block: str, parameter: str, values, corner, seeds) -> dict:
    """reduce_row, and the corner's draw probe at the row's seeds: reduce_row's dict with
    `probe` (the probe's note) and `void` ('' or why the row must fail: no value, no spread,
    or no mismatch drawn)."""
    w = reduce_row(block, parameter, values)
    ok, note = draw_check(corner, seeds)
    return dict(w, probe=note, void=w["reason"] or ("" if ok else note))


def spread_reason(values, win: float) -> str:
    """'' when the instances differ by more than SPREAD_FLOOR x win, else the cause."""
    a = np.asarray(values, dtype=float)
    a = a[np.isfinite(a)]
    if a.size < 2:
        return f"{a.size} instance(s) with a value: no spread to judge"
    sp = float(a.max() - a.min())
    if not sp > SPREAD_FLOOR * win:
        return (f"the {a.size} Monte Carlo instances do not differ (spread {sp:.3g}, under "
                f"{SPREAD_FLOOR:g} of the limit window {win:g}): no mismatch was drawn")
    return ""


def records_spread_reason(records: list[dict], figures) -> str:
    """'' when at least one of `figures` differs across the records that carry it (a yield
    row: its instances must be different circuits), else the cause."""
    why = []
    for f in figures:
        v = [r.get(f) for r in records if isinstance(r.get(f), (int, float))]
        v = [x for x in v if math.isfinite(x)]
        if len(v) < 2:
            continue
        lim = max(abs(x) for x in v) or 1.0
        r = spread_reason(v, lim)
        if not r:
            return ""
        why.append(f)
    return (f"the Monte Carlo instances do not differ in any of {', '.join(why) or 'their figures'}:"
            " no mismatch was drawn")


# ---------------------------------------------------------------- the draw probe
@lru_cache
def kit_sigma() -> dict:
    """{'nmos': V, 'pmos': V}: the kit's delvto mismatch coefficient (V um) of the lv
    devices, read from its ngspice mismatch library."""
    from .sim import spiceinit
    path = spiceinit().parent / "models" / "sg13g2_moslv_mismatch.lib"
    text = path.read_text()
    out = {}
    for t in ("nmos", "pmos"):
        m = re.search(rf"(?mi)^\s*\.param\s+sg13g2_lv_{t}_delvto_mm\s*=\s*([0-9.eE+-]+)", text)
        if not m:
            raise RuntimeError(f"{path.name}: no sg13g2_lv_{t}_delvto_mm")
        out[t] = float(m.group(1))
    return out


def expected_dvgs_sd() -> dict:
    """sd of the Vgs difference of two probe devices (V): sqrt(2) x delvto_mm / sqrt(W L)."""
    area = PROBE_W * PROBE_L * 1e12
    return {t: math.sqrt(2) * s / math.sqrt(area) for t, s in kit_sigma().items()}


def draw_band(n: int) -> tuple[float, float]:
    """(low, high) of s / sigma over n seeds, but for DRAW_Q on either side (chi-square)."""
    from scipy.stats import chi2
    if n < 2:
        return (math.inf, math.inf)          # one seed shows no spread: never a pass
    return tuple(math.sqrt(chi2.ppf(q, n - 1) / (n - 1)) for q in (DRAW_Q, 1 - DRAW_Q))


def judge_probe(dv: dict, n: int) -> tuple[bool, str]:
    """dv: {'nmos': [dVgs per seed], 'pmos': [...], 'rppd': [dV per seed]}: (ok, note)."""
    exp = expected_dvgs_sd()
    band = draw_band(n)
    ok, parts = True, []
    for t in ("nmos", "pmos"):
        a = np.asarray(dv.get(t, []), dtype=float)
        if a.size != n or not np.all(np.isfinite(a)):
            return False, f"draw probe: {t} pair read at {int(np.sum(np.isfinite(a)))} of {n} seeds"
        sd = float(np.std(a, ddof=1)) if n > 1 else 0.0
        r = sd / exp[t]
        good = band[0] <= r <= band[1]
        ok &= good
        parts.append(f"{t} pair sd(dVgs) {sd * 1e3:.2f} mV against the kit's {exp[t] * 1e3:.2f} mV"
                     f" (x{r:.2f}{'' if good else ', outside ' + '..'.join(f'{x:.3g}' for x in band)})")
    a = np.asarray(dv.get("rppd", []), dtype=float)
    if a.size != n or not np.all(np.isfinite(a)):
        return False, f"draw probe: rppd pair read at {int(np.sum(np.isfinite(a)))} of {n} seeds"
    rsd = float(np.std(a, ddof=1)) if n > 1 else 0.0
    rgood = rsd > 0.0 and float(np.ptp(a)) > 0.0
    ok &= rgood
    parts.append(f"rppd pair sd(dV) {rsd * 1e3:.3f} mV" + ("" if rgood else " (the pair never differs)"))
    return ok, f"draw probe over {n} seeds: " + "; ".join(parts)


_probe_cache: dict = {}


def draw_check(corner, seeds) -> tuple[bool, str]:
    """Run the probe deck at `corner` with `seeds` (one point per seed): (ok, note).
    Cached per process by corner and seeds."""
    from . import sim
    seeds = [int(s) for s in seeds]
    key = (corner, tuple(seeds))
    if key in _probe_cache:
        return _probe_cache[key]
    deck = sim.render("mc/probe.cir.j2", corner=corner, corner_libs=sim.lib_lines(corner),
                      w=f"{PROBE_W:g}", l=f"{PROBE_L:g}", i=f"{PROBE_I:g}",
                      rw=f"{PROBE_R['w']:g}", rl=f"{PROBE_R['l']:g}", ir=f"{PROBE_IR:g}")
    an = [sim.Analysis("op", ["v(n1)", "v(n2)", "v(p1)", "v(p2)", "v(r1)", "v(r2)"], "op")]
    b = sim.run_batch(corner, deck, [{} for _ in seeds], an, "mc_probe", seeds=seeds)
    dv = {"nmos": [], "pmos": [], "rppd": []}
    for p in b.points:
        if not p.ok:
            for k in dv:
                dv[k].append(math.nan)
            continue
        o = p["op"]
        g = lambda n: float(np.real(o[f"v({n})"][0]))
        dv["nmos"].append(g("n1") - g("n2"))
        dv["pmos"].append(g("p1") - g("p2"))
        dv["rppd"].append(g("r1") - g("r2"))
    res = judge_probe(dv, len(seeds))
    _probe_cache[key] = res
    return res
