#!/usr/bin/env python3
"""Benchmark (not a test): the batched runner against one ngspice process per point.

Same bench, same points: the biquad section's AC analysis at tt (kb0 stepped over N
values, the behavioural test-bench conveyor if the transistor-level cell is absent).
  batched   : evas.sim.run_batch, all N points in one ngspice process (models loaded once)
  per-point : N ngspice processes of one point each (the CACE way)
  pure      : ngspice alone on the batched deck already written (no rendering, no parsing)
Prints points/s of both, the speed-up, and the runner overhead over pure ngspice time.
Last line: `ratio: X` (the speed-up). Usage: python bench/runner.py [N]"""
from __future__ import annotations

import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from evas import corners, sim  # noqa: E402
from evas.blocks import biquad  # noqa: E402


def main(n: int = 24):
    c = corners.get("tt")
    d = biquad.design()
    try:
        libs = biquad.write_libs(d, "bench_runner")
    except Exception:   # no transistor-level ECCII yet
        libs = biquad.write_libs(d, "bench_runner", eccii_override=ROOT / "tests/cases/biquad/eccii_behavioural_tb.lib")
    net = biquad._ac_net(d, libs)(c)
    an = [sim.Analysis(biquad.AC_CMD, biquad.AC_SAVE, "ac")]
    pts = [dict(kb0=0.5 + 1.5 * i / max(1, n - 1)) for i in range(n)]

    t0 = time.perf_counter()
    b = sim.run_batch(c, net, pts, an, "bench_batched")
    t_batch = time.perf_counter() - t0
    assert not b.failed, b.failed[0].error

    t0 = time.perf_counter()
    for p in pts:
        r = sim.run_batch(c, net, [p], an, "bench_single")
        assert not r.failed
    t_single = time.perf_counter() - t0

    env = dict(os.environ, PDK="ihp-sg13g2")
    t0 = time.perf_counter()
    subprocess.run(["ngspice", "-b", "deck.cir"], cwd=b.deck.parent, env=env, capture_output=True)
    t_pure = time.perf_counter() - t0

    print(f"points            : {n}")
    print(f"batched           : {t_batch:.3f} s  ({n / t_batch:.1f} points/s)")
    print(f"one process/point : {t_single:.3f} s  ({n / t_single:.1f} points/s)")
    print(f"pure ngspice      : {t_pure:.3f} s")
    print(f"runner overhead   : {100 * (t_batch - t_pure) / t_pure:.1f} % over pure ngspice")
    print(f"ratio: {t_single / t_batch:.2f}")


if __name__ == "__main__":
    main(int(sys.argv[1]) if len(sys.argv) > 1 else 24)
