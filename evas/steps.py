"""Run named steps one after another and print a time report (what `make test` uses).

    python -m evas.steps "name=command" ["name=command" ...]

Every step runs even when an earlier one failed (the report shows all of them); the exit
status is non-zero if any step failed. Time is reported, never judged: no step is cut
off by the clock (each ngspice run is bounded by its own step and iteration counts).
The report ends with the gaps list (specs/gaps.yaml) and is also written to
build/time_report.txt."""
from __future__ import annotations

import os
import signal
import subprocess
import sys
import time

from .executor import cores
from . import ROOT


def _run(cmd: str) -> tuple[int, float]:
    """(exit code, seconds)."""
    t0 = time.time()
    p = subprocess.Popen(cmd, shell=True, executable="/bin/bash", start_new_session=True)
    try:
        rc = p.wait()
    except KeyboardInterrupt:
        os.killpg(p.pid, signal.SIGTERM)
        raise
    return rc, time.time() - t0


def gaps_text() -> tuple[str, bool]:
    """(the gaps list as printed, whether it could be read): both kinds of entry, figures
    not met and what is not built (evas.gaps.render)."""
    try:
        from . import gaps
        figs, miss, lay = gaps.load_all(with_layout=True)
        return gaps.render(figs, miss, layout=lay), True
    except Exception as e:      # noqa: BLE001 - a broken list is reported, and fails
        return f"gaps: specs/gaps.yaml unreadable ({type(e).__name__}: {e})", False


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    if not argv:
        print("steps: no steps given (expected name=command ...)", file=sys.stderr)
        return 2
    steps = []
    for a in argv:
        if "=" not in a or a.startswith("-"):
            print(f"steps: argument {a!r} is not name=command", file=sys.stderr)
            return 2
        steps.append(a.split("=", 1))
    res = []
    t_all = time.time()
    for name, cmd in steps:
        print(f"==> step {name}: {cmd}", flush=True)
        rc, t = _run(cmd)
        res.append((name, rc, t))
        print(f"==> step {name}: {'ok' if rc == 0 else f'FAILED (exit {rc})'} in {t:.0f} s", flush=True)
    total = time.time() - t_all
    w = max(len(n) for n, _, _ in res)
    lines = ["", f"time report (make test on {cores()} cores)", "-" * (w + 24)]
    lines += [f"{n:<{w}}  {'ok' if rc == 0 else 'FAIL':>4}  {t / 60:7.1f} min" for n, rc, t in res]
    lines += ["-" * (w + 24), f"{'total':<{w}}  {'':>4}  {total / 60:7.1f} min"]
    gtext, gaps_ok = gaps_text()
    lines += ["", gtext]
    text = "\n".join(lines)
    print(text)
    out = ROOT / "build" / "time_report.txt"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text + "\n")
    ok = all(rc == 0 for _, rc, _ in res) and gaps_ok
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
