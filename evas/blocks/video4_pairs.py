"""Second, independent measurements of every video4 row (issue 44; evas.pairs).

Each figure of the video4 table is read again by another bench, and where the figure is
not a fit parameter by another method, at tt, slow and fast in the trimmed state the
table reports (the trims of the fp1 row: its extra's "trims" where kept, else the values
printed in its note; nothing is trimmed again), and mc_yield on the Monte Carlo's kept
runs and one instance drawn again by its seed. The bench is the plain deck
tests/cases/video4/pairs_plain.cir.j2, written out here (not the row's bench_ac): literal
reference, bias and trim currents, no .param trims, no .nodeset and no EVAS warm start
(each deck solves its operating point cold), its own AC grid (200/decade from 80 kHz,
not the row's 40/decade from 100 kHz) and its own transient:

  row (evas.blocks.video4)                       second (here)
  fp1, qp1, fz1: the notch fit (fit_notch) of     the same fits (the figures are defined by
      i(vm1) on the 40/decade AC                  their model) on the plain deck's own
  fp2, qp2: fit_section of i(vout)/i(vm1)         200/decade sweep
  dc_gain: |i(vout)| at 100 kHz (the AC's         slope at 0 of a DC sweep of the input
      lowest point)                               current (+-1 uA, cubic through 5 points),
                                                  signed (an inverted output shows)
  response_dev: max |dB(out / eq. 8)| on the      the same deviation on the 200/decade sweep,
      0.1-3 MHz grid points                       maximum refined by a parabola through its
                                                  points, the band ends interpolated
  notch_depth: |out(100 kHz)| over the minimum    the DC slope over the minimum of |out| by a
      of |out| in 0.7-1.3 fZ1, the complex        complex quadratic (in log f) through the
      response linear between the 40/decade       three 200/decade points around it
      points
  thd: numpy FFT of i(vout) resampled, 2          ngspice `fourier` (last period, 2048-point
      periods after video4.thd_settle (11)        grid) of i(vout) after 11 periods of
      periods of settling, step T/100             settling, step T/200, THD of harmonics 2..9:
                                                  measured, NOT written as a pair (THD_PAIRED):
                                                  the cascade holds a 61-74 MHz tone and the
                                                  figure moves with the step (specs/gaps.yaml
                                                  second_thd, video4_stability)
  supply_current: op i(vdd)                       mean -i(vdd) over the last whole period of
                                                  that transient (trapezoid)
  mc_yield: yieldmc.judge (limits.Row.passes)     the kept per-instance figures (build/yield/
      on the runs it keeps                        video4/check_runs_<seed>.jsonl) recounted
                                                  against the limits by a judge of its own
                                                  (min <= v <= max, every figure present);
                                                  the instance whose verdict hangs nearest a
                                                  limit drawn again by its seed at its kept
                                                  trims in the plain deck, measured as the
                                                  tt pairs are, and judged again (a flipped
                                                  verdict moves the count)

At most WORKERS ngspice processes at once, one thread each, fixed seeds, iteration limits
by count (ngspice's own, with its gmin stepping left out: source stepping alone solves
the cold operating point, in half the time)."""
from __future__ import annotations

import math
import subprocess
import time
from pathlib import Path

import numpy as np

from .. import active, corners as cs, measure as ms, pairs, sim, yieldmc
from . import video4 as V
from .biquad import _fmt_len
from .biquad_pairs import _vertex
from .biquad_pairs_more import parse_fourier, thd_from_harmonics, time_mean

BLOCK = "video4"
TAG = "video4_pairs"
WORKERS = 2                 # ngspice processes at once
AC_PPD = 200                # points per decade of the plain sweep (the row: 40)
AC_F = (80e3, 100e6)        # its span (the row: 100 kHz .. 100 MHz)
DC_STEP = 1e-6              # DC sweep of the input: -1 .. +1 uA in 0.5 uA steps
THD_SETTLE = 11             # periods of settling before the fourier period (the row: video4.thd_settle, 11)
# The thd pair is not written while the cascade is unstable: with no input it holds a
# steady tone (64.5 MHz, 4.5 nA at tt; 74 MHz, 22 nA at fast, at a 0.83 ns step), which a
# T/100 step damps and finer steps resolve, so the THD figure itself moves with the step
# (fast: 0.73 / 0.81 / 0.86 % at T/100, T/200, T/400) and this reading (T/200) and the row's
# (T/100) disagree at fast by 0.10 %. The row stands in specs/gaps.yaml (second_thd) until
# the cascade is stable (video4_stability); the transient still gives supply_current.
THD_PAIRED = False
THD_DIV = 200               # transient step T/200 (the row: T/100)
FOUR_GRID = 2048            # ngspice fourier grid over the last period
NOTCH_WIN = (0.7, 1.3)      # notch search window, x fZ1 (as the row)
STOP_FROM = V.STOP_FROM     # stopband above 1.3 fZ1 (a planted reading of the notch row)
OPTIONS = sim.ITERATION_LIMITS.replace("gminsteps=1", "gminsteps=0")
CONVEYORS = {1: (1, 2, 3, 4, 5, 7, 8), 2: (1, 2, 3, 5, 7, 8)}   # E<k> present per section
TRIM_OF = {5: "kb1", 7: "kb0", 8: "ka0"}                          # E<k> bias = trim x IA
YIELD_FIGS = tuple(V.MC_FIGURES)     # fp1, qp1, fz1, fp2, qp2, dc_gain

# Tolerances: FRAC[parameter] = fraction of the row's limit window (pairs.tolerance, which
# also caps it at 25 % of the row). In brackets the differences row - second measured at
# tt, slow, fast (2026-12); the note's trims carry 3 decimals, which alone moves a figure
# by up to 0.1 % (dc_gain at fast, where the k are near 0.6).
FRAC = {
    # window 0.2 MHz: 0.01 MHz (0.29 %); fZ1 is 1.37 MHz and fP2 0.81 MHz away.
    # [-0.0001, +0.0034, -0.0008 MHz]
    "fp1": 0.05,
    # window 0.68: 0.034 (1 %); QP2 is 2.7 away. [+0.015, -0.001, +0.002: the fit of a
    # model that does not hold exactly reads Q 0.4 % apart on the two grids at tt; a
    # Levy fit with a free numerator reads 2.9-3.0: QP1 is a figure of the row's model]
    "qp1": 0.05,
    # window 0.28 MHz: 0.022 MHz (0.46 %); fP1 is 1.37 MHz away. [-0.0058, -0.0096, -0.0025
    # MHz. The steepest phase of i(vm1), a reading at the pins, sits 0.4-1.1 % above the
    # fitted zero: the zero has a real part, which the fit's model (s^2 + wZ^2) has not]
    "fz1": 0.08,
    # window 0.16 MHz: 0.008 MHz (0.3 %); fP1 is 0.81 MHz away. [-0.0003, +0.0026, -0.0013]
    "fp2": 0.05,
    # window 0.135: 0.0068 (1 %); QP1 is 2.7 away. [+0.0010, +0.0011, +0.0014]
    "qp2": 0.05,
    # window 0.2: 0.002 (0.2 %); an inverted output is 2 away. [+0.00002, -0.00011,
    # -0.00091: the AC at 100 kHz against the DC slope, and the note's trims at 3 decimals]
    "dc_gain": 0.01,
    # window 1 dB (one-sided): 0.06 dB, capped at 25 % of the row (0.040, 0.063, 0.035 dB);
    # a half is 0.08-0.16 dB away, the band's smallest deviation 0.15-0.29 dB. [-0.008,
    # -0.035, -0.011 dB: at slow the deviation falls steeply at the band's end (-0.24 dB at
    # 2.98 MHz, -0.29 dB at 3 MHz), which the row's last point (2.985 MHz) stops short of]
    "response_dev": 0.06,
    # window 25 dB (one-sided): 3 dB; a half is 16-24 dB away, the stopband maximum read as
    # the notch 8-21 dB. [+1.11, -1.95, +0.50 dB: the row's minimum of the complex response
    # taken linear between its 40/decade points reads up to 2 dB off the true minimum (a
    # 20000/decade AC at tt: 37.745 dB, the quadratic on 200/decade 37.748, the row's
    # reading 38.86); the pair's tolerance holds that resolution]
    "notch_depth": 0.12,
    # window 2 % (one-sided): 0.08 %, capped at 25 % of the row; a half is 0.14-0.4 % away.
    # [+0.051, -0.044, +0.227 % against the row's former 4 periods of settling, whose
    # record still held the start-up (the row's own FFT on this deck's record at 4+2 periods:
    # 0.426, 0.278, 1.109 %); after 11 periods (video4.thd_settle) +0.012, 0.000, -0.096 %:
    # fast is the step dependence of THD_PAIRED's comment, so no pair is written]
    "thd": 0.04,
    # window 4000 uA (one-sided): 8 uA (0.3 % of the row); a half is 1250 uA away.
    # [-0.65, -0.01, -1.86 uA: the tone's second-order share of the supply]
    "supply_current": 0.002,
    # window 90 % (one-sided): 1.8 %, below one instance in 40 (2.5 %). [same count]
    "mc_yield": 0.02,
}


# ---------------------------------------------------------------- measurement functions
def trims_of(m) -> dict | None:
    """The trims of a row (a Measurement): its extra's "trims" (full precision; video4.run
    keeps them with the fp1 row), or None (the pair then fails: no trimmed state to read)."""
    if m is None or not m.valid:
        return None
    ex = (m.extra or {}).get("trims") if isinstance(m.extra, dict) else None
    if isinstance(ex, dict) and set(V.TRIM_KEYS) <= set(ex):
        return {k: float(ex[k]) for k in V.TRIM_KEYS}
    return None


def dc_slope(x, y) -> float:
    """Slope at x = 0 of a DC transfer y(x) sampled around 0: the linear coefficient of the
    cubic through the points (least squares; exact for a cubic y, so the sweep's curvature
    does not enter). Signed."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    if len(x) < 4:
        raise ValueError("dc_slope: fewer than 4 points")
    sc = float(np.max(np.abs(x))) or 1.0
    c = np.polyfit(x / sc, y, 3)
    return float(c[2] / sc)


def notch_quadratic(f, h) -> tuple[float, float]:
    """(frequency, |h|) of the smallest |h| of a complex response on a grid: h taken as a
    complex quadratic in log f through the grid point of smallest |h| and its two
    neighbours, its modulus minimised between them (the row takes h linear between points,
    which on a coarse grid passes nearer zero than the response does)."""
    f = np.asarray(f, float)
    h = np.asarray(h, complex)
    i = int(np.argmin(np.abs(h)))
    if i == 0 or i == len(f) - 1:
        return float(f[i]), float(abs(h[i]))
    x = np.log(f[i - 1:i + 2] / f[i])
    A = np.stack([np.ones(3), x, x * x], axis=1).astype(complex)
    c = np.linalg.solve(A, h[i - 1:i + 2])
    xs = np.linspace(x[0], x[2], 4001)
    hs = np.abs(c[0] + c[1] * xs + c[2] * xs * xs)
    k = int(np.argmin(hs))
    return float(f[i] * math.exp(xs[k])), float(hs[k])


def notch_depth(f, h, g_dc: float, fz: float, win=NOTCH_WIN) -> dict:
    """Depth (dB) of the notch: |g_dc| over the smallest |h| within win x fz (notch_quadratic);
    and the depth the stopband maximum (above STOP_FROM fz) would read."""
    f = np.asarray(f, float)
    h = np.asarray(h, complex)
    w = (f > win[0] * fz) & (f < win[1] * fz)
    fmin, hmin = notch_quadratic(f[w], h[w])
    sb = f > STOP_FROM * fz
    return dict(depth=20 * math.log10(abs(g_dc) / max(hmin, 1e-30)), at=fmin,
                stop=20 * math.log10(abs(g_dc) / float(np.max(np.abs(h[sb])))) if sb.any() else math.nan)


def max_dev(f, h, href, band) -> dict:
    """Largest and smallest |dB(h / href)| over band = (f_lo, f_hi): the grid's maximum
    refined by a parabola in log f through its points (biquad_pairs._vertex), the band ends
    taken by linear interpolation in log f."""
    f = np.asarray(f, float)
    e = 20 * np.log10(np.abs(np.asarray(h)) / np.abs(np.asarray(href)))
    b = (f >= band[0]) & (f <= band[1])
    ends = [abs(float(np.interp(math.log(fe), np.log(f), e))) for fe in band]
    a = np.abs(e[b])
    return dict(max=max(_vertex(f[b], a), *ends), min=min(float(a.min()), *ends))


def section_figures(f, h1, hout, d) -> dict:
    """fp1, qp1, fz1 (MHz, the row's notch fit of the section-1 output i(vm1)) and fp2, qp2
    (the row's section fit of i(vout)/i(vm1)) on a sweep of the plain deck."""
    s1, s2 = d["sections"]
    f = np.asarray(f, float)
    n1 = V.fit_notch(f, np.asarray(h1), s1["fp"], s1["qp"], s1["fz"])
    f2 = ms.fit_section(f, lp=np.asarray(hout) / np.asarray(h1), f0_guess=s2["fp"], q_guess=s2["qp"])
    return dict(fp1=n1["fp"] / 1e6, qp1=n1["qp"], fz1=n1["fz"] / 1e6, fp2=f2["f0"] / 1e6, qp2=f2["q"])


def fourier_thd(text: str) -> float:
    """THD (%, harmonics 2..9 over the fundamental) from ngspice's `fourier` table."""
    return thd_from_harmonics(parse_fourier(text)["harmonics"])


def last_periods_mean(t, y, fin: float, n: int = 1) -> float:
    """Mean of y over the last n whole periods of fin ending at the record's end."""
    t = np.asarray(t, float)
    return time_mean(t, y, float(t[-1]) - n / fin, float(t[-1]))


def in_spec(rec: dict, lims: dict) -> bool:
    """A Monte Carlo record in spec: it ran, and min <= v <= max for every figure of lims
    ({figure: (min or None, max or None)}), every figure present and finite."""
    if not rec.get("ok") or rec.get("sim_failed"):
        return False
    for fig, (lo, hi) in lims.items():
        v = rec.get(fig)
        if not isinstance(v, (int, float)) or not math.isfinite(v):
            return False
        if (lo is not None and v < lo) or (hi is not None and v > hi):
            return False
    return True


def margin(rec: dict, lims: dict) -> tuple[float, str]:
    """(smallest distance to a limit over the window, figure) of a record: negative out of
    spec; -inf for a record that failed or lacks a figure."""
    if not rec.get("ok") or rec.get("sim_failed"):
        return -math.inf, "run failed"
    worst, which = math.inf, ""
    for fig, (lo, hi) in lims.items():
        v = rec.get(fig)
        if not isinstance(v, (int, float)) or not math.isfinite(v):
            return -math.inf, f"{fig} missing"
        win = (hi - lo) if (lo is not None and hi is not None) else abs(lo if lo is not None else hi) or 1.0
        for m in ([(v - lo) / win] if lo is not None else []) + ([(hi - v) / win] if hi is not None else []):
            if m < worst:
                worst, which = m, fig
    return worst, which


def yield_count(records: list, lims: dict) -> int:
    return sum(1 for r in records if in_spec(r, lims))


# ---------------------------------------------------------------- the plain deck
def applies(d) -> bool:
    """The plain deck is written for the block's cascade: LP-notch then LP, with its lag."""
    return [s["response"] for s in d["sections"]] == ["lpnotch", "lp"] and bool(d.get("lag"))


def deck(corner, d, libs, trims: dict, out, mode: str = "ac", seed=None) -> str:
    """The plain deck text: mode "ac" (AC sweep, then DC sweep of the input) or "thd" (the
    tone transient and its fourier)."""
    ia = d["ia"]
    ia_src = [(f"{i}{k}", f"{ia:.9g}") for i in (1, 2) for k in CONVEYORS[i]]
    ib_src = [(f"{i}{k}", f"{(trims[f'{TRIM_OF[k]}_{i}'] if k in TRIM_OF else 1.0) * ia:.9g}")
              for i in (1, 2) for k in CONVEYORS[i]]
    lengths = [(f"s{i}_{n.lower()}_l", _fmt_len(g["l_num"]))
               for i, s in enumerate(d["sections"], 1) for n, g in s["elements"].items()]
    lag = d["lag"]
    fin = d["fin_thd"]
    return sim.render("video4/pairs_plain.cir.j2", corner=corner, corner_libs=sim.lib_lines(corner),
                      eccii_lib=libs[0], s1_lib=libs[1], s2_lib=libs[2], lengths=lengths, vcm=V.VCM,
                      ia_src=ia_src, ib_src=ib_src, seed=seed, out=out, options=OPTIONS, mode=mode,
                      trim_text=" ".join(f"{k}={trims[k]:.9g}" for k in V.TRIM_KEYS),
                      lag=dict(rm_w=_fmt_len(lag["RM"]["w"]), rm_l=_fmt_len(lag["RM"]["l_num"]),
                               cm_w=_fmt_len(lag["CM"]["w"]), cm_l=_fmt_len(lag["CM"]["l_num"])),
                      ac_ppd=AC_PPD, ac_f1=f"{AC_F[0]:g}", ac_f2=f"{AC_F[1]:g}", dc_step=DC_STEP,
                      tone_amp=f"{V.hand_imax(d) if mode == 'thd' else 0:.9g}", tone_f=f"{fin:.9g}",
                      tran_step=f"{1 / fin / THD_DIV:.6g}", tran_stop=f"{(THD_SETTLE + 1) / fin:.6g}",
                      four_grid=FOUR_GRID)


def run_plain(corner, d, libs, trims: dict, name: str, mode: str = "ac", seed=None) -> dict:
    """One plain deck in its own folder (build/pairs/video4_pairs/<name>): {"ac": {...},
    "dc": {...}} or {"tran": {...}, "four": text}, or {"error": ...}."""
    wd = sim.BUILD / "pairs" / (TAG + active.build_tag()) / name
    wd.mkdir(parents=True, exist_ok=True)
    for old in wd.glob("v4_*"):
        old.unlink()
    out = wd / "v4"
    (wd / "deck.cir").write_text(deck(corner, d, libs, trims, out, mode, seed))   # run in wd
    sim.put_spiceinit(wd)
    t0 = time.perf_counter()
    try:
        p = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=wd, env=sim.kit_env(), capture_output=True,
                           text=True, timeout=sim.bench_timeout(TAG))
        log = p.stdout + p.stderr
    except subprocess.TimeoutExpired:
        log = "EVAS: ngspice timed out (bench backstop)"
    wall = time.perf_counter() - t0
    (wd / "ngspice.log").write_text(log)
    sim._account(TAG + "_" + mode, corner.name, 1, wall)
    res = dict(wall=wall, deck=str(wd / "deck.cir"))
    files = {"ac": (["i(vm1)", "i(vout)"], "dat"), "dc": (["i(vout)"], "dat"),
             "tran": (["i(vout)", "i(vdd)"], "dat"), "four": (None, "txt")}
    want = ("ac", "dc") if mode == "ac" else ("tran", "four")
    for key in want:
        save, ext = files[key]
        fp = Path(f"{out}_{key}.{ext}")
        if not fp.exists() or not fp.stat().st_size:
            res["error"] = f"ngspice wrote no {key} data (see {wd / 'ngspice.log'})"
            return res
        res[key] = fp.read_text() if save is None else sim._parse_wrdata(fp, save)
    return res


def measure_ac(r: dict, d) -> dict:
    """The AC rows' second values from one plain AC + DC run."""
    a = r["ac"]
    f = a["frequency"].real
    h1, hout = a["i(vm1)"], a["i(vout)"]
    dc = r["dc"]
    g = dc_slope(dc[next(k for k in dc if k not in ("i(vout)",))].real, dc["i(vout)"].real)
    out = section_figures(f, h1, hout, d)
    dev = max_dev(f, hout, V.ideal(f, d), d["band"])
    nd = notch_depth(f, hout, g, d["sections"][0]["fz"])
    out.update(dc_gain=g, response_dev=dev["max"], response_dev_min=dev["min"],
               notch_depth=nd["depth"], notch_at=nd["at"] / 1e6, stopband=nd["stop"])
    return out


def measure_tran(r: dict, d) -> dict:
    tr = r["tran"]
    return dict(thd=fourier_thd(r["four"]),
                supply_current=-last_periods_mean(tr["time"].real, tr["i(vdd)"].real, d["fin_thd"]) * 1e6)


# ---------------------------------------------------------------- benches
def yield_limits() -> dict:
    rows = {r.parameter: r for r in active.rows_for(BLOCK)}
    return {f: (rows[f].min, rows[f].max) for f in YIELD_FIGS if f in rows}


def run_benches(meas) -> dict:
    """Every second bench, at most WORKERS ngspice processes at once: {job: readings or
    {"error": ...}}, plus "yield" (the recount and the instance drawn again) and "wall"."""
    t0 = time.perf_counter()
    d = V.design()
    got: dict = {}
    if not applies(d):
        return dict(error="the plain deck is written for the LP-notch -> LP cascade with its lag")
    libs = [str(x) for x in V.write_libs(d, TAG + active.build_tag())]
    corners = [c for c in cs.form("short") if trims_of(meas.get(("fp1", c.name))) is not None]
    jobs = {}
    for c in corners:
        t = trims_of(meas[("fp1", c.name)])
        jobs[f"thd_{c.name}"] = (lambda c=c, t=t: run_plain(c, d, libs, t, f"thd_{c.name}", "thd"))
        jobs[f"ac_{c.name}"] = (lambda c=c, t=t: run_plain(c, d, libs, t, f"ac_{c.name}", "ac"))
    # the Monte Carlo: recount, and the instance nearest a limit drawn again
    recs, store = yieldmc.kept_runs(BLOCK)
    n = cs.monte_carlo()["n_ci"]
    seeds = [cs.monte_carlo()["seed"] + i for i in range(n)]
    lims = yield_limits()
    y = dict(store=str(store), n=n, missing=[s for s in seeds if s not in recs], limits=lims)
    if recs:
        rl = [recs.get(s, dict(seed=s, ok=False)) for s in seeds]
        y["passed"] = yield_count(rl, lims)
        y["swapped"] = yield_count(rl, {f: (hi, lo) for f, (lo, hi) in lims.items()})
        live = {r["seed"]: margin(r, lims) for r in rl if math.isfinite(margin(r, lims)[0])}
        if live:
            s = min(live, key=lambda k: abs(live[k][0]))
            y.update(nearest=s, margin=live[s][0], figure=live[s][1], record=recs[s])
            tr = recs[s].get("trims")
            if isinstance(tr, dict) and set(V.TRIM_KEYS) <= set(tr):
                jobs["mc"] = lambda s=s, tr=tr: run_plain(cs.mc_corner(), d, libs, tr, f"mc_{s}", "ac", seed=s)
    else:
        y["error"] = f"no kept Monte Carlo runs ({store})"
    got["yield"] = y

    def measured(name, bench):
        r = bench()
        if "error" in r:
            return r
        return dict(r, **(measure_tran(r, d) if name.startswith("thd") else measure_ac(r, d)))

    # longest first (measured: fast, tt, slow transients 40, 35, 25 s; the sweeps 12-21 s)
    cost = {"thd_fast": 0, "thd_tt": 1, "thd_slow": 2, "ac_tt": 3, "mc": 4}
    order = sorted(jobs, key=lambda k: (cost.get(k, 5), k))
    got.update(pairs.run_jobs({k: (lambda k=k, b=b: measured(k, b)) for k, b in jobs.items()}, WORKERS, order))
    mc = got.get("mc")
    if mc is not None and "nearest" in y:
        if "error" in mc:
            y["remeasure_error"] = mc["error"]
        else:
            new = dict(y["record"], **{k: mc[k] for k in YIELD_FIGS})
            y["remeasured"] = {k: float(mc[k]) for k in YIELD_FIGS}
            y["flips"] = in_spec(new, lims) != in_spec(y["record"], lims)
            y["margin_new"] = margin(new, lims)[0]
            if y["flips"]:
                y["passed"] += 1 if in_spec(new, lims) else -1
    got["wall"] = time.perf_counter() - t0
    return got


# ---------------------------------------------------------------- the pairs
@pairs.register(BLOCK)
def video4_pairs(meas) -> list:
    """Pairs of every video4 row (module docstring)."""
    return make_pairs(meas, run_benches(meas))


AC_METHOD = (f"plain deck pairs_plain.cir.j2 at the row's trims (literal currents, cold op, no "
             f"nodeset), its own AC {AC_PPD}/decade from {AC_F[0] / 1e3:g} kHz")
METHODS = {
    "fp1": AC_METHOD + ": the row's notch fit of i(vm1) on that sweep",
    "qp1": AC_METHOD + ": the row's notch fit of i(vm1) on that sweep",
    "fz1": AC_METHOD + ": the row's notch fit of i(vm1) on that sweep",
    "fp2": AC_METHOD + ": the row's section fit of i(vout)/i(vm1) on that sweep",
    "qp2": AC_METHOD + ": the row's section fit of i(vout)/i(vm1) on that sweep",
    "dc_gain": "plain deck: slope at 0 of a DC sweep of the input current (+-1 uA, cubic through 5 points), signed",
    "response_dev": AC_METHOD + ": max |dB(out / eq. 8)| over the band, maximum by a parabola "
                                "through its points, band ends interpolated",
    "notch_depth": AC_METHOD + ": the DC sweep's slope over the minimum of |out| by a complex "
                               "quadratic through the three points around it",
    "thd": (f"plain deck: tone at the row's input (hand-analysis limit) and frequency, {THD_SETTLE} "
            f"periods of settling, step T/{THD_DIV}; ngspice fourier of i(vout) over the last period "
            f"({FOUR_GRID}-point grid), harmonics 2..9"),
    "supply_current": (f"plain deck: mean -i(vdd) over the last whole period of the THD tone's "
                       f"transient ({THD_SETTLE} periods settled), trapezoid"),
}


def make_pairs(meas, got: dict) -> list:
    nan = math.nan
    out = []

    def row(p, corner):
        m = meas.get((p, corner))
        return m.value if (m is not None and m.valid) else nan

    def add(p, corner, second, method, signed=False, **extra):
        r = row(p, corner)
        tol = pairs.tolerance(BLOCK, p, r, FRAC[p]) if math.isfinite(r) else nan
        extra = {k: v for k, v in extra.items() if isinstance(v, (int, float)) and math.isfinite(v)}
        out.append(pairs.Pair(BLOCK, p, corner, r, second, tol, V.UNITS.get(p, "%"), method,
                              pairs.standard_plants(r, signed=signed, **extra)))

    top_err = got.get("error", "")
    for c in cs.form("short"):
        if ("fp1", c.name) not in meas:
            continue
        ac = got.get(f"ac_{c.name}", {"error": top_err or "no trims in the fp1 row"})
        th = got.get(f"thd_{c.name}", {"error": top_err or "no trims in the fp1 row"})
        ea = f" [{ac['error']}]" if "error" in ac else ""
        et = f" [{th['error']}]" if "error" in th else ""
        g = lambda k, src=ac: src.get(k, nan)
        # a fit figure read as its neighbour: the zero for the pole, the other section's
        add("fp1", c.name, g("fp1"), METHODS["fp1"] + ea, zero_for_pole=row("fz1", c.name),
            other_section=row("fp2", c.name))
        add("qp1", c.name, g("qp1"), METHODS["qp1"] + ea, other_section=row("qp2", c.name))
        add("fz1", c.name, g("fz1"), METHODS["fz1"] + ea, pole_for_zero=row("fp1", c.name))
        add("fp2", c.name, g("fp2"), METHODS["fp2"] + ea, other_section=row("fp1", c.name))
        add("qp2", c.name, g("qp2"), METHODS["qp2"] + ea, other_section=row("qp1", c.name))
        add("dc_gain", c.name, g("dc_gain"), METHODS["dc_gain"] + ea, signed=True)
        add("response_dev", c.name, g("response_dev"), METHODS["response_dev"] + ea,
            min_for_max=g("response_dev_min"))
        add("notch_depth", c.name, g("notch_depth"),
            METHODS["notch_depth"] + (f" (at {g('notch_at'):.4f} MHz)" if not ea else ea),
            stopband_for_notch=g("stopband"))
        if THD_PAIRED:
            add("thd", c.name, th.get("thd", nan), METHODS["thd"] + et)
        add("supply_current", c.name, th.get("supply_current", nan), METHODS["supply_current"] + et)
    # ---- Monte Carlo yield
    y = got.get("yield", {"error": top_err or "no Monte Carlo recount"})
    n = y.get("n") or 1
    yv = 100.0 * y["passed"] / n if "passed" in y else nan
    extra = {}
    if "passed" in y:
        extra = dict(one_less=100.0 * (y["passed"] - 1) / n, limits_swapped=100.0 * y["swapped"] / n)
    note = ""
    if "nearest" in y:
        fig = y["figure"]
        again = ""
        if "remeasured" in y:
            again = (f" {fig} {y['record'][fig]:.5g} kept, {y['remeasured'][fig]:.5g} again "
                     f"(margin {y['margin_new']:+.3f}),")
        note = (f"; the verdict nearest a limit, seed {y['nearest']} ({fig}, margin {y['margin']:+.3f} of the "
                f"window), drawn again by its seed at its kept trims in the plain deck, measured as the tt "
                f"pairs:{again} " + ("verdict flips" if y.get("flips") else "same verdict")
                + (f" [{y['remeasure_error']}]" if y.get("remeasure_error") else ""))
    add("mc_yield", "mc", yv,
        f"recount of the kept per-instance figures ({'/'.join(y.get('limits', {}))}) against the limits "
        f"by min <= v <= max{note}" + (f" [{y['error']}]" if "error" in y else ""), **extra)
    return out
