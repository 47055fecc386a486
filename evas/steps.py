"""Run named steps and print a time report (what `make test` uses).

    python -m evas.steps "name=command" ["lane|name=command" ...]

Steps run one after another, except that consecutive steps whose names carry a lane
(`lane|name`) form a block in which each lane runs its steps one after another and the
lanes run side by side (a lane of single-threaded layout runs beside one of simulations
that leave a core idle while their last corner runs alone); the block ends at the next
step without a lane. A laned step's output goes to build/steps/<name>.log and is printed
whole when it ends, so two steps' lines never mix.

Every step runs even when an earlier one failed (the report shows all of them); the exit
status is non-zero if any step failed. Time is reported, never judged: no step is cut
off by the clock (each ngspice run is bounded by its own step and iteration counts).
The report ends with the gaps list (specs/gaps.yaml) and is also written to
build/time_report.txt."""
from __future__ import annotations

import os
import re
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

from .executor import cores
from . import ROOT


_LIVE: list = []
_PRINT = threading.Lock()


def _run(cmd: str, log: Path | None = None) -> tuple[int, float]:
    """(exit code, seconds); output to the terminal, or to `log` when given."""
    t0 = time.time()
    out = open(log, "w") if log else None
    try:
        p = subprocess.Popen(cmd, shell=True, executable="/bin/bash", start_new_session=True,
                             stdout=out, stderr=subprocess.STDOUT if out else None)
        _LIVE.append(p)
        rc = p.wait()
    except KeyboardInterrupt:
        for q in _LIVE:
            try:
                os.killpg(q.pid, signal.SIGTERM)
            except ProcessLookupError:
                pass
        raise
    finally:
        if out:
            out.close()
    return rc, time.time() - t0


def _lane(steps, res: dict) -> None:
    for name, cmd in steps:
        log = ROOT / "build" / "steps" / (re.sub(r"[^A-Za-z0-9_.-]+", "_", name) + ".log")
        log.parent.mkdir(parents=True, exist_ok=True)
        with _PRINT:
            print(f"==> step {name} (beside the others): {cmd}", flush=True)
        rc, t = _run(cmd, log)
        res[name] = (rc, t)
        with _PRINT:
            print(f"----- output of step {name} ({log.relative_to(ROOT)})", flush=True)
            print(log.read_text(errors="replace").rstrip(), flush=True)
            print(f"==> step {name}: {'ok' if rc == 0 else f'FAILED (exit {rc})'} in {t:.0f} s", flush=True)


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
        name, cmd = a.split("=", 1)
        lane, _, name = name.rpartition("|")
        steps.append((lane, name, cmd))
    res = []
    t_all = time.time()
    # the stamp a step reads to tell what this run wrote (evas.figures --reports --since);
    # written by the outermost run only: a run inside a step (a test of this module) leaves
    # it alone, as its environment says
    if not os.environ.get("EVAS_STEPS_STARTED"):
        started = ROOT / "build" / "steps" / "started"
        started.parent.mkdir(parents=True, exist_ok=True)
        started.write_text(f"{t_all}\n")
        os.utime(started, (t_all - 1, t_all - 1))
        os.environ["EVAS_STEPS_STARTED"] = str(started)
    i = 0
    while i < len(steps):
        lane, name, cmd = steps[i]
        if not lane:
            print(f"==> step {name}: {cmd}", flush=True)
            rc, t = _run(cmd)
            res.append((name, rc, t))
            print(f"==> step {name}: {'ok' if rc == 0 else f'FAILED (exit {rc})'} in {t:.0f} s", flush=True)
            i += 1
            continue
        block = []
        while i < len(steps) and steps[i][0]:
            block.append(steps[i])
            i += 1
        lanes: dict[str, list] = {}
        for ln, n, c in block:
            lanes.setdefault(ln, []).append((n, c))
        got: dict = {}
        ts = [threading.Thread(target=_lane, args=(v, got)) for v in lanes.values()]
        for t in ts:
            t.start()
        for t in ts:
            t.join()
        res += [(f"{ln}|{n}", *got[n]) for ln, n, _ in block]
    total = time.time() - t_all
    w = max(len(n) for n, _, _ in res)
    lines = ["", f"time report (make test on {cores()} cores)", "-" * (w + 24)]
    lines += [f"{n:<{w}}  {'ok' if rc == 0 else 'FAIL':>4}  {t / 60:7.1f} min" for n, rc, t in res]
    lines += ["-" * (w + 24), f"{'total':<{w}}  {'':>4}  {total / 60:7.1f} min"
              + (" (lane|step: side by side, their times overlap)" if any("|" in n for n, _, _ in res) else "")]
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
