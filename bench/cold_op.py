#!/usr/bin/env python3
"""Benchmark (not a test): a cold operating point solved by source stepping first
(evas.sim.COLD_OP, what EVAS does) against ngspice's standard way (Newton, gmin stepping,
then source stepping: ITERATION_LIMITS alone), on the blocks whose cold ops CI solves.

    .venv/bin/python bench/cold_op.py [--jobs N] [--block biquad|video4 ...]

For each block and corner (tt, slow, fast) it writes the block's warm-start deck (the op
deck evas.sim solves for the .nodeset lines), runs it both ways one after the other in
its own folder under build/bench/cold_op/, and prints each way's ngspice seconds, the
stepping ngspice reports, and the largest difference of any node voltage between the
two solutions. The last line is `ratio: X`, the summed seconds of the standard way over
those of source stepping first (issue 45: 2.3 to 4 on the 16-conveyor block at 05bc417).
"""
from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
OUT = ROOT / "build" / "bench" / "cold_op"
os.environ.setdefault("EVAS_BUILD_DIR", str(OUT / "build"))

from evas import corners, sim  # noqa: E402


def decks(block: str):
    """{corner: op deck text} of the block's warm-start solve."""
    if block == "biquad":
        from evas.blocks import biquad as B
        d = B.design()
        net = B.top_net(d, B.write_all_libs(d, "bench_cold_op"))
    else:
        from evas.blocks import video4 as V
        d = V.design()
        net = V._net(d, V.write_libs(d, "bench_cold_op"), nodesets={})
    return {c.name: net(c) for c in corners.form("short")}


def solve(wd: Path, netlist: str, first: str) -> tuple[float, str, dict]:
    if wd.exists():
        shutil.rmtree(wd)
    wd.mkdir(parents=True)
    sim.put_spiceinit(wd)
    out = wd / "op.dat"
    (wd / "deck.cir").write_text(sim.op_deck(netlist, out, first))     # the deck evas.sim solves
    t0 = time.perf_counter()
    p = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=wd, env=sim.kit_env(), capture_output=True, text=True)
    secs = time.perf_counter() - t0
    steps = " / ".join(re.findall(r"(?:Note|Warning): ((?:Dynamic gmin|True gmin|[Ss]ource) stepping \w+)",
                                  p.stdout + p.stderr)) or "Newton"
    vals = {}
    if out.exists():
        with open(out) as f:
            names = f.readline().split()[1::2]
            vals = dict(zip(names, map(float, f.readline().split()[1::2])))
    return secs, steps, vals


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--block", action="append", choices=("biquad", "video4"))
    ap.add_argument("--jobs", type=int, help="pin to the first N cores (taskset)")
    a = ap.parse_args()
    if a.jobs and shutil.which("taskset") and "EVAS_BENCH_PINNED" not in os.environ:
        os.environ["EVAS_BENCH_PINNED"] = "1"
        os.execvp("taskset", ["taskset", "-c", ",".join(map(str, range(a.jobs))), sys.executable, *sys.argv])
    tot = {"cold": 0.0, "std": 0.0}
    for block in a.block or ["biquad", "video4"]:
        for c, net in decks(block).items():
            (t_c, s_c, v_c), (t_s, s_s, v_s) = (solve(OUT / block / c / w, net, first)
                                                for w, first in zip(("cold", "std"), sim.COLD_TRIES))
            tot["cold"] += t_c
            tot["std"] += t_s
            common = [k for k in v_c if k in v_s and "#" not in k]
            dv = max((abs(v_c[k] - v_s[k]) for k in common), default=float("nan"))
            print(f"{block} {c}: source stepping first {t_c:.1f} s ({s_c}); standard {t_s:.1f} s ({s_s}); "
                  f"largest node difference {dv:.2e} V over {len(common)} vectors")
    print(f"ratio: {tot['std'] / tot['cold']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
