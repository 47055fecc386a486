"""Run named steps one after another and print a time report (what `make test` uses).

    python -m evas.steps "name=command" ["name=command" ...]

Every step runs even when an earlier one failed (the report shows all of them); the exit
status is non-zero if any step failed. The report is also written to build/time_report.txt."""
from __future__ import annotations

import subprocess
import sys
import time
from pathlib import Path

from . import ROOT


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    if not argv:
        print("steps: no steps given (expected name=command ...)", file=sys.stderr)
        return 2
    steps = []
    for a in argv:
        if "=" not in a:
            print(f"steps: argument {a!r} is not name=command", file=sys.stderr)
            return 2
        steps.append(a.split("=", 1))
    res = []
    t_all = time.time()
    for name, cmd in steps:
        print(f"==> step {name}: {cmd}", flush=True)
        t0 = time.time()
        rc = subprocess.call(cmd, shell=True, executable="/bin/bash")
        res.append((name, rc, time.time() - t0))
        print(f"==> step {name}: {'ok' if rc == 0 else f'FAILED (exit {rc})'} in {res[-1][2]:.0f} s", flush=True)
    total = time.time() - t_all
    w = max(len(n) for n, _, _ in res)
    lines = ["", "time report (make test)", "-" * (w + 24)]
    lines += [f"{n:<{w}}  {'ok' if rc == 0 else 'FAIL':>4}  {t / 60:7.1f} min" for n, rc, t in res]
    lines += ["-" * (w + 24), f"{'total':<{w}}  {'':>4}  {total / 60:7.1f} min"]
    text = "\n".join(lines)
    print(text)
    out = ROOT / "build" / "time_report.txt"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text + "\n")
    return 0 if all(rc == 0 for _, rc, _ in res) else 1


if __name__ == "__main__":
    sys.exit(main())
