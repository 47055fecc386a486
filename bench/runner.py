#!/usr/bin/env python3
"""Benchmark (not a test): the batched runner against one ngspice process per point.

Same bench, same points, same corner (tt):
  batched   : evas.sim.run_batch, all N points in one ngspice process (models loaded once,
              points by alterparam + reset), warm-started: one operating point solved
              first, its node voltages a .nodeset for every point
  per-point : N ngspice processes of one point each, each loading the kit models and
              solving its operating point cold from a plain deck (the CACE way), run one
              after the other through the same runner
  pure      : ngspice alone on the decks EVAS wrote (the warm-start op and the batch):
              no rendering, no parsing
Prints points/s of both, the speed-up, and the runner overhead over pure ngspice time.
Last line: `ratio: X` (the speed-up of the main bench).

Benches:
  dc      (default, the main one) the conveyor's DC bench: one operating point a point
          (IB, the X test current and the Y/Z levels stepped), the inner loop of the gain
          and mirror rows and of the first-cut sizing. Here the kit model load (about
          0.15-0.25 s a process) is most of a one-point run, which batching pays once.
  ac      (--ac) the conveyor's AC bench, IB stepped: one op + a 100-point AC sweep a
          point (about 1 s of solve on one core), so batching saves a smaller share.
  section (--section) the whole 8-conveyor biquad section's AC bench with kb0 stepped.
          Here every point's operating point needs source stepping (5-10 s), so the model
          load that batching saves (about 0.15 s) is small beside the solve: expect a ratio
          near 1. What speeds the section up is one process per corner in parallel
          (evas.sim.run_corners), not batching.

Measured 2026-12-16, one core (taskset -c 0), quiet machine: dc bench N = 48: 4.5 points/s
batched vs 0.75 one process a point, ratio 5.9, runner overhead within the run-to-run
scatter (-11 %: the pure re-run was the slower one); N = 24: ratio 3.6-3.8, overhead
about 20 % (the warm-start op and the model load are fixed costs a batch amortises).

Usage: python bench/runner.py [N, default 48] [--ac | --section]   (pin it to one core, e.g.
taskset -c 0, for figures that do not depend on the machine's other load)"""
from __future__ import annotations

import math
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from evas import corners, sim  # noqa: E402
from evas.blocks import biquad, eccii  # noqa: E402

REPEAT = 3      # batched and pure runs: best of three


def bench_dc(n):
    c = corners.get("tt")
    net = eccii._bench("bench_dc.cir.j2", c, None)
    base = eccii.dc_points()
    pts = [base[i % len(base)] for i in range(n)]
    return c, net, pts, eccii.dc_analysis()


def bench_eccii(n):
    c = corners.get("tt")
    net = eccii._bench("bench_ac.cir.j2", c, None)
    pts = [dict(ib=eccii.IA * (0.5 + 1.5 * i / max(1, n - 1))) for i in range(n)]
    return c, net, pts, eccii.ac_analysis()


def bench_section(n):
    c = corners.get("tt")
    d = biquad.design()
    libs = biquad.write_libs(d, "bench_runner")
    net = biquad._ac_net(d, libs)(c)
    pts = [dict(kb0=0.5 + 1.5 * i / max(1, n - 1)) for i in range(n)]
    return c, net, pts, [sim.Analysis(biquad.AC_CMD, biquad.AC_SAVE, "ac")]


def main(n: int = 48, kind: str = "dc"):
    name = kind
    c, net, pts, an = {"dc": bench_dc, "ac": bench_eccii, "section": bench_section}[kind](n)
    # EVAS: one process, models loaded once, warm start (one op solved, its node voltages
    # seed every point); best of REPEAT (the machine's other load only adds time)
    t_batch = math.inf
    for _ in range(REPEAT):
        sim._nodeset_cache.clear()
        t0 = time.perf_counter()
        b = sim.run_batch(c, "* EVAS: warm-start\n" + net, pts, an, f"bench_{name}_batched")
        t_batch = min(t_batch, time.perf_counter() - t0)
        assert not b.failed, b.failed[0].error

    # the CACE way: a plain deck per point, one ngspice process each
    t0 = time.perf_counter()
    for p in pts:
        r = sim.run_batch(c, net, [p], an, f"bench_{name}_single")
        assert not r.failed, r.failed[0].error
    t_single = time.perf_counter() - t0

    # pure ngspice: the two decks EVAS ran (the warm-start op and the batch), nothing else
    env = dict(os.environ, PDK="ihp-sg13g2")
    decks = sorted(b.deck.parent.parent.glob(f"{c.name}_nodeset_*_{os.getpid()}")) + [b.deck.parent]
    t_pure = math.inf
    for _ in range(REPEAT):
        t0 = time.perf_counter()
        for d in decks:
            subprocess.run(["ngspice", "-b", "deck.cir"], cwd=d, env=env, capture_output=True)
        t_pure = min(t_pure, time.perf_counter() - t0)

    print(f"bench             : {name} ({len(pts)} points, corner {c.name})")
    print(f"batched (EVAS)    : {t_batch:.3f} s  ({n / t_batch:.2f} points/s)")
    print(f"one process/point : {t_single:.3f} s  ({n / t_single:.2f} points/s)")
    print(f"pure ngspice      : {t_pure:.3f} s  ({len(decks)} decks)")
    print(f"runner overhead   : {100 * (t_batch - t_pure) / t_pure:.1f} % over pure ngspice")
    print(f"ratio: {t_single / t_batch:.2f}")


if __name__ == "__main__":
    args = [a for a in sys.argv[1:] if not a.startswith("--")]
    kind = "section" if "--section" in sys.argv else "ac" if "--ac" in sys.argv else "dc"
    main(int(args[0]) if args else 48, kind)
