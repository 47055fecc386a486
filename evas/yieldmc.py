"""Monte Carlo yield at the supply floor (`make yield`, `evas yield`).

Mismatch Monte Carlo (the kit's *_mismatch sections) at the base corner of
specs/corners.yaml (tt models, 1.08 V, 27 C); process spread is covered separately
by the slow/fast corners and the trims (the kit cannot load *_stat and *_mismatch
together). Seeds are fixed: seed0 + i. Each chunk of runs is appended to
build/yield/<block>/runs.jsonl as soon as it finishes, so an interrupted run resumes
where it stopped. A block provides:
    MC_FIGURES = {figure: (limits parameter, unit)}
    mc_figures(seeds) -> list[{"seed", "ok", figure: value, ...}]"""
from __future__ import annotations

import importlib
import json
import math

from . import ROOT, active, corners as cs, limits
from .executor import get as get_executor
from .sim import BUILD


def wilson(k: int, n: int, z: float = 1.96) -> tuple[float, float]:
    if n == 0:
        return (math.nan, math.nan)
    p = k / n
    den = 1 + z * z / n
    c = (p + z * z / (2 * n)) / den
    h = z * math.sqrt(p * (1 - p) / n + z * z / (4 * n * n)) / den
    return (max(0.0, c - h), min(1.0, c + h))


def judge(block: str, rec: dict) -> bool:
    mod = importlib.import_module(f"evas.blocks.{block}")
    rows = active.table()
    if not rec.get("ok"):
        return False
    # a figure whose row the spec does not have (an unused output) is not judged
    return all(rows[(block, param)].passes(rec.get(fig, math.nan))
               for fig, (param, _) in mod.MC_FIGURES.items() if (block, param) in rows)


def yield_limit(block: str) -> tuple[float, str]:
    """(limit in %, where it comes from): the block's `mc_yield` row where it has one;
    otherwise 100 %, since its MC rows are worst-of-the-runs limits that every run must meet."""
    row = active.table().get((block, "mc_yield"))
    if row is not None and row.min is not None:
        return float(row.min), f"{block}.mc_yield in specs/limits.yaml"
    return 100.0, f"every run within {block}'s mc rows (worst-case limits)"


def _load_store(store) -> dict:
    """{seed: record} of a run store (a later line replaces an earlier one; a line cut by an
    interrupt is skipped); {} where there is none."""
    done = {}
    if store.exists():
        for line in store.read_text().splitlines():
            try:
                r = json.loads(line)
                done[r["seed"]] = r          # a later line (a re-run) replaces an earlier one
            except (json.JSONDecodeError, KeyError, TypeError):
                continue   # a line cut by an interrupt
    return done


def store_path(block: str, seed0: int | None = None, tag: str = "yield"):
    """The run store of a block's Monte Carlo (`tag` "check" for the check's own runs)."""
    seed0 = cs.monte_carlo()["seed"] if seed0 is None else seed0
    return BUILD / "yield" / (block + active.build_tag()) / f"{tag}_runs_{seed0}.jsonl"


def kept_runs(block: str, tag: str = "check", seed0: int | None = None) -> tuple[dict, object]:
    """({seed: record}, store path) of the runs a block's Monte Carlo kept ({} if none)."""
    store = store_path(block, seed0, tag)
    return _load_store(store), store


def saved(block: str, n: int, seed0: int | None = None, tag: str = "yield") -> int:
    """How many of the n runs are saved (simulated, ok or not) in the store."""
    seed0 = cs.monte_carlo()["seed"] if seed0 is None else seed0
    done = _load_store(store_path(block, seed0, tag))
    return sum(1 for i in range(n) if seed0 + i in done)


def run(block: str, n: int, seed0: int | None = None, chunk: int = 5, executor=None,
        resume: bool = True, progress=None, tag: str = "yield") -> dict:
    """n runs (seeds seed0 .. seed0+n-1), chunk runs per ngspice process. Each chunk is
    appended to the store as soon as it finishes (in finishing order), so an interrupted
    run resumes from what was saved. Runs that failed to simulate (or whose chunk
    crashed) are run once more, in chunks of one; a run that fails again stays failed."""
    mod = importlib.import_module(f"evas.blocks.{block}")
    seed0 = cs.monte_carlo()["seed"] if seed0 is None else seed0
    store = store_path(block, seed0, tag)
    store.parent.mkdir(parents=True, exist_ok=True)
    if not resume and store.exists():
        store.unlink()
    done = _load_store(store) if resume else {}
    seeds = [seed0 + i for i in range(n)]
    ex = executor or get_executor()

    def persist(group, recs):
        if isinstance(recs, BaseException) and not isinstance(recs, Exception):
            raise recs                       # Ctrl-C in a worker: stop, keep what is saved
        if isinstance(recs, BaseException):
            recs = [dict(seed=s, ok=False, sim_failed=True,
                         error=f"chunk crashed: {type(recs).__name__}: {recs}") for s in group]
        got = {r["seed"] for r in recs}
        recs = list(recs) + [dict(seed=s, ok=False, sim_failed=True, error="no record returned")
                             for s in group if s not in got]
        with open(store, "a") as f:
            for r in recs:
                r.setdefault("sim_failed", False)
                f.write(json.dumps(r) + "\n")
                f.flush()
                done[r["seed"]] = r
        if progress:
            progress(len(group))

    def sweep(todo, size):
        chunks = [todo[i:i + size] for i in range(0, len(todo), size)]
        if hasattr(ex, "as_completed"):
            for group, recs in ex.as_completed(mod.mc_figures, chunks):
                persist(group, recs)
        else:
            for group, recs in zip(chunks, ex.map(mod.mc_figures, chunks)):
                persist(group, recs)

    sweep([s for s in seeds if s not in done], chunk)
    failed = [s for s in seeds if done[s].get("sim_failed")]
    if failed:
        sweep(failed, 1)
    recs = [done[s] for s in seeds]
    k = sum(judge(block, r) for r in recs)
    lo, hi = wilson(k, n)
    lim, src = yield_limit(block)
    ypct = 100.0 * k / n if n else math.nan
    void = drawn_reason(block, recs, seeds)
    return dict(block=block, n=n, passed=k, yield_pct=ypct, limit_pct=lim, limit_source=src,
                meets=ypct >= lim and not void, sim_failed=sum(1 for r in recs if r.get("sim_failed")),
                ci95=(100 * lo, 100 * hi), records=recs, store=str(store), void=void)


def drawn_reason(block: str, recs: list[dict], seeds) -> str:
    """'' when the runs are a Monte Carlo (their figures differ, and the corner's draw probe
    reads the kit's mismatch at these seeds: evas.mcstat), else why the yield is void."""
    from . import mcstat
    mod = importlib.import_module(f"evas.blocks.{block}")
    why = mcstat.records_spread_reason([r for r in recs if r.get("ok") or not r.get("sim_failed")],
                                       list(mod.MC_FIGURES))
    if why:
        return why
    ok, note = mcstat.draw_check(cs.mc_corner(), seeds)
    return "" if ok else note


def report(res: dict) -> str:
    """Histogram PNG per figure and reports/<block>/yield.md."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    block = res["block"]
    mod = importlib.import_module(f"evas.blocks.{block}")
    import os
    from pathlib import Path
    out = active.reports_dir(block)
    out.mkdir(parents=True, exist_ok=True)
    rows = active.table()
    lines = [f"# Monte Carlo yield — {block}", "",
             f"{res['n']} mismatch runs at 1.08 V (tt models, 27 C), seeds {res['records'][0]['seed']}"
             f"..{res['records'][-1]['seed']}; generated by `make yield BLOCK={block} N={res['n']}`.", "",
             f"**Yield: {res['yield_pct']:.1f} %** ({res['passed']}/{res['n']}), 95 % Wilson interval "
             f"{res['ci95'][0]:.1f} .. {res['ci95'][1]:.1f} %", "",
             *([f"**Void: {res['void']}**", ""] if res.get("void") else []),
             "| figure | limit | mean | sigma | min | max | plot |", "|---|---|---|---|---|---|---|"]
    for fig, (param, unit) in mod.MC_FIGURES.items():
        vals = [r[fig] for r in res["records"] if r.get("ok") and fig in r and not math.isnan(r[fig])]
        if not vals:
            continue
        import numpy as np
        v = np.array(vals)
        row = rows.get((block, param))
        if row is None:
            continue
        fig_, ax = plt.subplots(figsize=(4, 2.6), dpi=90)
        ax.hist(v, bins=min(30, max(5, len(v) // 3)), color="#4477aa")
        for lim in (row.min, row.max):
            if lim is not None:
                ax.axvline(lim, color="r", ls="--")
        ax.set_xlabel(f"{fig} [{unit}]" if unit else fig)
        ax.set_title(f"{block} {fig}: MC n={len(v)} @1.08 V", fontsize=8)
        fig_.tight_layout()
        png = out / f"mc_{fig}.png"
        fig_.savefig(png)
        plt.close(fig_)
        lines.append(f"| {fig} | {row.limit_text()} | {v.mean():.5g} | {v.std(ddof=1) if len(v) > 1 else 0:.3g} | "
                     f"{v.min():.5g} | {v.max():.5g} | ![]({png.name}) |")
    (out / "yield.md").write_text("\n".join(lines) + "\n")
    return str(out / "yield.md")
