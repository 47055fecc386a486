"""Run named steps and print a time report (what `make test` uses).

    python -m evas.steps [--slots N] "name=command" ["lane|name=command" ...]

Steps run one after another, except that consecutive steps whose names carry a lane
(`lane|name`) form a block: each lane runs its steps one after another, and the lanes run
side by side, at most N steps at a time (--slots; all lanes at once without it). A slot
that a step frees goes to the next waiting step of the first lane given that has none
running, so the lanes need no balancing by hand: list the longest first. The block ends
at the next step without a lane. A laned step's output goes to build/steps/<name>.log and
is printed whole when it ends, so two steps' lines never mix.

Every step runs even when an earlier one failed (the report shows all of them); the exit
status is non-zero if any step failed. Time is reported, never judged: no step is cut
off by the clock (each ngspice run is bounded by its own step and iteration counts).
The report gives each step's wall time and the CPU time of its processes (their sum over
the cores is the least wall time the run can take on them), ends with the gaps list
(specs/gaps.yaml) and is also written to build/time_report.txt. Each step runs with
EVAS_STEP set to its name (build/sim/runs.log names the step of each ngspice run)."""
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


def _run(cmd: str, log: Path | None = None, name: str = "") -> tuple[int, float, float]:
    """(exit code, seconds, CPU seconds of the step's processes); output to the terminal,
    or to `log` when given. The CPU time is the step's own (its shell and every
    descendant that was waited for, from wait4), so lanes side by side do not mix."""
    t0 = time.time()
    cpu = 0.0
    out = open(log, "w") if log else None
    try:
        # EVAS_STEP names the step in build/sim/runs.log (each ngspice process's seconds)
        p = subprocess.Popen(cmd, shell=True, executable="/bin/bash", start_new_session=True,
                             stdout=out, stderr=subprocess.STDOUT if out else None,
                             env=dict(os.environ, EVAS_STEP=name) if name else None)
        _LIVE.append(p)
        _, status, ru = os.wait4(p.pid, 0)
        rc = p.returncode = os.waitstatus_to_exitcode(status)
        cpu = ru.ru_utime + ru.ru_stime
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
    return rc, time.time() - t0, cpu


def _step(name: str, cmd: str, res: dict) -> None:
    """One laned step: its output to build/steps/<name>.log, printed whole when it ends."""
    log = ROOT / "build" / "steps" / (re.sub(r"[^A-Za-z0-9_.-]+", "_", name) + ".log")
    log.parent.mkdir(parents=True, exist_ok=True)
    with _PRINT:
        print(f"==> step {name} (beside the others): {cmd}", flush=True)
    rc, t, cpu = _run(cmd, log, name)
    res[name] = (rc, t, cpu)
    with _PRINT:
        print(f"----- output of step {name} ({log.relative_to(ROOT)})", flush=True)
        print(log.read_text(errors="replace").rstrip(), flush=True)
        print(f"==> step {name}: {'ok' if rc == 0 else f'FAILED (exit {rc})'} in {t:.0f} s", flush=True)


def _block(lanes: dict[str, list], slots: int, res: dict) -> None:
    """Run the lanes of a block: each lane's steps one after another, at most `slots` steps
    at a time. When a step ends, the free slot goes to the next step of the first lane (in
    the order the lanes were given) that has one waiting and none running, so a lane that
    ends early leaves no core to wait for a longer one."""
    todo = {ln: list(v) for ln, v in lanes.items()}
    busy: set[str] = set()
    done = threading.Condition()

    def go(ln, name, cmd):
        try:
            _step(name, cmd, res)
        finally:
            with done:
                busy.discard(ln)
                done.notify()
    threads = []
    with done:
        while True:
            while len(busy) < slots:
                ln = next((x for x in todo if todo[x] and x not in busy), None)
                if ln is None:
                    break
                name, cmd = todo[ln].pop(0)
                busy.add(ln)
                t = threading.Thread(target=go, args=(ln, name, cmd))
                threads.append(t)
                t.start()
            if not busy and not any(todo.values()):
                break
            done.wait()
    for t in threads:
        t.join()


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
    slots = 0
    if argv[0].startswith("--slots"):
        opt = argv.pop(0)
        val = opt.partition("=")[2] if "=" in opt else (argv.pop(0) if argv else "")
        if not val.isdigit() or int(val) < 1:
            print(f"--slots: {val!r} is not a whole number of at least 1", file=sys.stderr)
            return 2
        slots = int(val)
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
            rc, t, cpu = _run(cmd, name=name)
            res.append((name, rc, t, cpu))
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
        _block(lanes, slots or len(lanes), got)
        res += [(f"{ln}|{n}", *got[n]) for ln, n, _ in block]
    total = time.time() - t_all
    w = max(len(n) for n, *_ in res)
    cpu_all = sum(c for *_, c in res)
    lines = ["", f"time report (make test on {cores()} cores; wall clock, and the CPU time of "
             "the step's processes)", "-" * (w + 34)]
    lines += [f"{n:<{w}}  {'ok' if rc == 0 else 'FAIL':>4}  {t / 60:7.1f} min  {c / 60:7.1f} cpu"
              for n, rc, t, c in res]
    lines += ["-" * (w + 34), f"{'total':<{w}}  {'':>4}  {total / 60:7.1f} min  {cpu_all / 60:7.1f} cpu"
              + (" (lane|step: side by side, their times overlap)" if any("|" in n for n, *_ in res) else "")]
    gtext, gaps_ok = gaps_text()
    lines += ["", gtext]
    text = "\n".join(lines)
    print(text)
    out = ROOT / "build" / "time_report.txt"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text + "\n")
    ok = all(rc == 0 for _, rc, *_ in res) and gaps_ok
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
