"""Refinement of the first cut with pymoo over batched ngspice runs.

Design variables of the section (all `.param`s of the bench, so a whole population
runs inside one ngspice process per corner): IA (bias reference, 0.6-1.5x the design's),
the resistor level rs (all R lengths scaled together, which sets signal swing, Rx error
and area) and the capacitor scale cs (w0 = 1/RC follows). Objectives: supply current,
then area. Constraints from the spec's own table (evas.active), every row the loop can
see from the same AC data at tt/slow/fast: the kb0 trim inside the k range with the
post-layout f0 shift's room, Q and the spec's gains, the notch depth (when the spec has
one), the supply current, and the yield of a small fixed-seed mismatch Monte Carlo at
1.08 V (a population x seeds batch split over the cores). Rows it cannot see (THD, the
invariants, post-layout) are the acceptance test of `evas size`. Deterministic for a
given seed."""
from __future__ import annotations

import math

import numpy as np
from rich.progress import Progress

from . import active, corners as cs, sim
from .executor import LocalExecutor

BOUNDS = {"ia": (12e-6, 30e-6), "rs": (0.6, 1.6), "cs": (0.6, 1.6)}   # ia: replaced by BOUNDS_IA x the design IA
BOUNDS_IA = (0.6, 1.5)
N_MC = 6


def _points(d, X):
    pts = []
    for ia, rs, csc in X:
        p = {"ia": ia}
        for n, g in d["elements"].items():
            p[f"{n.lower()}_l"] = g["l_num"] * (rs if n.startswith("R") else csc)
        pts.append(p)
    return pts


def _area(d, x):
    from .blocks import biquad
    ia, rs, csc = x
    dd = {"elements": {n: dict(g, l_num=g["l_num"] * (rs if n.startswith("R") else csc))
                       for n, g in d["elements"].items()}}
    return biquad.area_estimate(dd)


# post-layout margin on the kb0 trim range: the extraction moves the untrimmed f0 by about
# +5 % (reports/biquad/pex_rows.csv), i.e. kb0 by 1.1x; a candidate keeps that much room
PEX_KB0_MARGIN = 1.10
MARGIN = 0.08          # Q and gains held to 8 % in the loop (rows allow 10 %): fit and MC room
CONSTRAINTS = ("kb0 trim in k range (x1.1 post-layout room)", "Q within 8 %", "gains within 8 %",
               "notch depth >= limit", "supply current <= limit",
               "small-MC yield not below the limit (95 % Wilson upper bound)")


def _notch_depth(p, d):
    """|LP+HP| at DC over its minimum in 0.5-2 f0 (the notch_depth row, same AC data)."""
    from .blocks import biquad
    a = p["ac"]
    f = a["frequency"].real
    h = a["i(vlp)"] + a["i(vhp)"]
    win = (f > 0.5 * d["f0"]) & (f < 2.0 * d["f0"])
    _, nmin = biquad.notch_min(f[win], h[win])
    return 20 * math.log10(abs(h[0]) / nmin)


def evaluate(d, libs, X, seed=1, progress=None):
    """F (n x 2: supply current uA, area mm2) and G (n x 6, <= 0 feasible: CONSTRAINTS,
    each a relative margin so 'worst margin' = -max(G)), plus the small-MC yield (%)."""
    from .blocks import biquad
    rows = active.table()
    corners = cs.form("short")
    net = biquad._ac_net(d, libs)
    an = [sim.Analysis("op", ["i(vdd)"], "op"), sim.Analysis(biquad.ac_cmd(d["f0"], d["q"]), biquad.AC_SAVE, "ac")]
    pts = _points(d, X)
    res = sim.run_corners(corners, net, pts, an, "opt" + active.build_tag())
    if progress:
        progress()
    n = len(X)
    F = np.zeros((n, 2))
    G = np.full((n, len(CONSTRAINTS)), 0.0)
    trims = np.ones(n)
    lo, hi = d["k_min"] * PEX_KB0_MARGIN, d["k_max"] / PEX_KB0_MARGIN
    notch_row = rows.get(("biquad", "notch_depth"))
    cur_row = rows[("biquad", "supply_current")]
    for i in range(n):
        g = np.full(5, -1.0)
        cur = math.inf
        for c in corners:
            p = res[c.name].points[i]
            if not p.ok:
                g[:] = 1e3
                continue
            f = biquad._fit(p, d, d["f0"])
            trim = (d["f0"] / f["f0"]) ** 2
            if c.name == "tt":
                trims[i] = trim
                cur = abs(p["op"]["i(vdd)"][0]) * 1e6
            g[0] = max(g[0], (lo - trim) / lo, (trim - hi) / hi)
            g[1] = max(g[1], abs(f["q"] / d["q"] - 1) - MARGIN)
            g[2] = max(g[2], max(abs(f[f"g_{o}"] / want - 1) for o, want in d["gains"].items()
                                 if want > 0) - MARGIN)
            if notch_row is not None:
                g[3] = max(g[3], (notch_row.min - _notch_depth(p, d)) / notch_row.min)
        g[4] = (cur - cur_row.max) / cur_row.max if math.isfinite(cur) else 1e3
        G[i, :5] = g
        F[i, 0] = cur if math.isfinite(cur) else 1e6
        F[i, 1] = _area(d, X[i])
    # yield: N_MC seeds per candidate at the floor, the tt trim applied
    mc = cs.mc_corner()
    seeds = [seed * 1000 + j for j in range(N_MC)]
    # the trim law of the 40-run MC (biquad.mc_figures): kb0 sets w0, ka0 = kb0 keeps the LP
    # gain, kb1 = ka1 = sqrt(kb0) keep Q and the BP gain
    def law(t):
        t = float(np.clip(t, d["k_min"], d["k_max"]))
        return dict(kb0=t, ka0=t, kb1=math.sqrt(t), ka1=math.sqrt(t))
    jobs = [dict(pts[i], **law(trims[i])) for i in range(n)]
    allpts = [(i, s, jobs[i]) for i in range(n) for s in seeds]
    chunks = [allpts[k::4] for k in range(4)]

    def run_chunk(ch):
        if not ch:
            return []
        b = sim.run_batch(mc, net(mc), [c[2] for c in ch], [sim.Analysis(biquad.ac_cmd(d["f0"], d["q"]), biquad.AC_SAVE, "ac")],
                          "opt_mc" + active.build_tag(), seeds=[c[1] for c in ch])
        return list(zip(ch, b.points))

    good = np.zeros(n)
    for part in LocalExecutor(4).map(run_chunk, chunks):
        for (i, s, _), p in part:
            if not p.ok:
                continue
            f = biquad._fit(p, d, d["f0"])
            ok = (rows[("biquad", "q")].passes(f["q"])
                  and all(rows[("biquad", k)].passes(f[g]) for k, g in
                          (("lp_gain", "g_lp"), ("bp_gain", "g_bp"), ("hp_gain", "g_hp"))
                          if ("biquad", k) in rows))
            good[i] += ok
    yld = 100 * good / N_MC
    ylim = rows[("biquad", "mc_yield")].min
    # N_MC draws cannot show a 90 % yield (6/6 happens only 53 % of the time at a true 90 %):
    # a candidate is refused only when its small MC shows, at 95 % confidence, a yield below
    # the limit (Wilson upper bound under it); the 40-run MC of the acceptance table decides
    from .yieldmc import wilson
    upper = np.array([100 * wilson(int(k), N_MC)[1] for k in good])
    G[:, 5] = (ylim - upper) / ylim
    if progress:
        progress()
    return F, G, yld


class _Report:
    """Progress a designer can read: a rich bar on a terminal, and one plain line per
    generation either way (best feasible current, worst margin of that candidate)."""

    def __init__(self, n_gen, pop):
        import sys
        self.tty = sys.stdout.isatty()
        self.n_gen, self.pop, self.gen = n_gen, pop, 0
        self.pr = Progress() if self.tty else None
        self.task = None

    def __enter__(self):
        if self.pr:
            self.pr.__enter__()
            self.task = self.pr.add_task(f"pymoo: {self.n_gen} generations x {self.pop} candidates "
                                         "(3 corners + small MC)", total=2 * self.n_gen)
        return self

    def __exit__(self, *a):
        if self.pr:
            self.pr.__exit__(*a)

    def step(self):
        if self.pr:
            self.pr.advance(self.task)

    def generation(self, F, G, yld):
        self.gen += 1
        feas = np.all(G <= 0, axis=1)
        worst = -G.max(axis=1)
        if feas.any():
            i = int(np.argmin(np.where(feas, F[:, 0], np.inf)))
            msg = (f"best feasible {F[i, 0]:.1f} uA, {F[i, 1]:.4f} mm2, small-MC yield {yld[i]:.0f} %, "
                   f"worst margin {100 * worst[i]:+.1f} %")
        else:
            i = int(np.argmax(worst))
            msg = (f"no feasible candidate; closest {F[i, 0]:.1f} uA, worst margin {100 * worst[i]:+.1f} % "
                   f"({CONSTRAINTS[int(np.argmax(G[i]))]})")
        line = f"generation {self.gen}/{self.n_gen}: {int(feas.sum())}/{len(F)} feasible; {msg}"
        if self.pr:
            self.pr.console.print(line)
        else:
            print(line, flush=True)


def refine(spec, first: dict, pop: int = 8, n_gen: int = 3, seed: int = 1, eccii_override=None) -> dict:
    """pymoo NSGA2 over (IA, R scale, C scale): minimise supply current, then area, subject
    to every row the loop can see (CONSTRAINTS) at tt/slow/fast and a small MC. Returns the
    first cut with the best candidate applied, `ranked` (feasible first, then current, then
    area) and the loop's estimate for the first cut itself (`first_cut_estimate`)."""
    if spec.kind != "biquad":
        first["stage"] = "first_cut (simulation refinement is implemented for the biquad)"
        return first
    from pymoo.algorithms.moo.nsga2 import NSGA2
    from pymoo.core.problem import Problem
    from pymoo.optimize import minimize
    from .blocks import biquad

    d = biquad.design(spec, use_refined=False)
    libs = biquad.write_libs(d, "opt" + active.build_tag(), eccii_override=eccii_override)
    ia0 = d["ia"]
    bounds = dict(BOUNDS, ia=(BOUNDS_IA[0] * ia0, BOUNDS_IA[1] * ia0))
    lo = np.array([b[0] for b in bounds.values()])
    hi = np.array([b[1] for b in bounds.values()])
    history = []

    with _Report(n_gen, pop) as rep:
        class P(Problem):
            def __init__(self):
                super().__init__(n_var=3, n_obj=2, n_ieq_constr=len(CONSTRAINTS), xl=lo, xu=hi)

            def _evaluate(self, X, out, *a, **k):
                F, G, y = evaluate(d, libs, X, seed=seed + len(history), progress=rep.step)
                history.append((X.copy(), F.copy(), G.copy(), y.copy()))
                rep.generation(F, G, y)
                out["F"], out["G"] = F, G

        # the first cut is a member of the initial population
        from pymoo.operators.sampling.lhs import LHS
        x0 = np.array([[ia0, 1.0, 1.0]])
        init = np.vstack([x0, LHS()(P(), pop - 1, seed=seed).get("X")])
        alg = NSGA2(pop_size=pop, sampling=init, eliminate_duplicates=True)
        res = minimize(P(), alg, ("n_gen", n_gen), seed=seed, verbose=False)

    Xall = np.vstack([h[0] for h in history])
    Fall = np.vstack([h[1] for h in history])
    Gall = np.vstack([h[2] for h in history])
    Yall = np.concatenate([h[3] for h in history])
    feas = np.all(Gall <= 0, axis=1)
    # ranking: feasible first, then lowest current, then area
    order = sorted(range(len(Xall)), key=lambda i: (not feas[i], Fall[i, 0], Fall[i, 1]))
    ranked, seen = [], set()
    for i in order:
        key = tuple(np.round(Xall[i], 9))
        if key in seen:
            continue
        seen.add(key)
        ia, rs, csc = (float(v) for v in Xall[i])
        ranked.append(dict(ia=ia, r_scale=rs, c_scale=csc, supply_current_uA=float(Fall[i, 0]),
                           area_mm2=float(Fall[i, 1]), yield_small_mc_pct=float(Yall[i]),
                           worst_margin_pct=float(-100 * Gall[i].max()),
                           feasible=bool(feas[i]), evaluations=int(len(Xall)), seed=seed))
    out = apply(first, ranked[0])
    out["ranked"] = ranked
    out["first_cut_estimate"] = dict(supply_current_uA=float(Fall[0, 0]), area_mm2=float(Fall[0, 1]),
                                     yield_small_mc_pct=float(Yall[0]),
                                     worst_margin_pct=float(-100 * Gall[0].max()), feasible=bool(feas[0]))
    out["pareto"] = [dict(ia=float(x[0]), r_scale=float(x[1]), c_scale=float(x[2]),
                          current_uA=float(f[0]), area_mm2=float(f[1]))
                     for x, f in zip(res.X if res.X is not None else [], res.F if res.F is not None else [])]
    return out


def apply(first: dict, cand: dict) -> dict:
    """The first cut with one refinement candidate applied (IA, R scale, C scale)."""
    out = {k: (dict(v) if isinstance(v, dict) else v) for k, v in first.items()}
    out["rppd"] = {n: dict(g) for n, g in first.get("rppd", {}).items()}
    out["cmim"] = {n: dict(g) for n, g in first.get("cmim", {}).items()}
    ia, rs, csc = cand["ia"], cand["r_scale"], cand["c_scale"]
    out["stage"] = "refined (pymoo NSGA2 over batched ngspice, yield objective)"
    out["refined"] = dict(cand)
    out["bias"] = {"IA_A": ia, "IB_A": {k: ia * float(k) for k in ("0.5", "1", "2")}}
    for n, v in list(out.get("R_ohm", {}).items()):
        if isinstance(v, float) and math.isfinite(v):
            out["R_ohm"][n] = v * rs
            out["rppd"][n]["l_um"] = round(first["rppd"][n]["l_um"] * rs, 3)
    for n, v in list(out.get("C_F", {}).items()):
        out["C_F"][n] = v * csc
        out["cmim"][n]["l_um"] = round(first["cmim"][n]["l_um"] * csc, 3)
    return out
