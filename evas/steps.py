"""Run named steps one after another and print a time report (what `make test` uses).

    python -m evas.steps [--budget-min M] "name=command" ["name=command" ...]

Every step runs even when an earlier one failed (the report shows all of them); the exit
status is non-zero if any step failed. The whole run has a time budget (default 58 min,
EVAS_TEST_BUDGET_MIN overrides): a step still running when the budget is spent is killed
(its whole process group) and named in the report as the step that overran; steps after
it are not run and fail. The report ends with the gaps list (specs/gaps.yaml) and is also
written to build/time_report.txt."""
from __future__ import annotations

import os
import signal
import subprocess
import sys
import time

from . import ROOT

DEFAULT_BUDGET_MIN = 58.0


def _run(cmd: str, limit_s: float) -> tuple[int | None, float]:
    """(exit code or None if killed at the limit, seconds)."""
    t0 = time.time()
    p = subprocess.Popen(cmd, shell=True, executable="/bin/bash", start_new_session=True)
    try:
        rc = p.wait(timeout=max(1.0, limit_s))
    except subprocess.TimeoutExpired:
        for sig in (signal.SIGTERM, signal.SIGKILL):
            try:
                os.killpg(p.pid, sig)
            except ProcessLookupError:
                break
            try:
                p.wait(timeout=20)
                break
            except subprocess.TimeoutExpired:
                continue
        rc = None
    except KeyboardInterrupt:
        os.killpg(p.pid, signal.SIGTERM)
        raise
    return rc, time.time() - t0


def gaps_text() -> tuple[str, bool]:
    """(the gaps list as printed, whether it could be read): both kinds of entry, figures
    not met and what is not built (evas.gaps.render)."""
    try:
        from . import gaps
        return gaps.render(*gaps.load_all()), True
    except Exception as e:      # noqa: BLE001 - a broken list is reported, and fails
        return f"gaps: specs/gaps.yaml unreadable ({type(e).__name__}: {e})", False


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    budget = float(os.environ.get("EVAS_TEST_BUDGET_MIN", DEFAULT_BUDGET_MIN))
    if argv[:1] == ["--budget-min"]:
        try:
            budget = float(argv[1])
        except (IndexError, ValueError):
            print("steps: --budget-min needs a number of minutes", file=sys.stderr)
            return 2
        argv = argv[2:]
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
    overran = None
    for name, cmd in steps:
        left = budget * 60 - (time.time() - t_all)
        if overran or left <= 0:
            res.append((name, "skip", 0.0))
            print(f"==> step {name}: NOT RUN (budget of {budget:g} min spent)", flush=True)
            continue
        print(f"==> step {name}: {cmd}", flush=True)
        rc, t = _run(cmd, left)
        if rc is None:
            overran = name
            res.append((name, "over", t))
            print(f"==> step {name}: OVERRAN the budget of {budget:g} min (killed after {t:.0f} s)", flush=True)
        else:
            res.append((name, rc, t))
            print(f"==> step {name}: {'ok' if rc == 0 else f'FAILED (exit {rc})'} in {t:.0f} s", flush=True)
    total = time.time() - t_all
    w = max(len(n) for n, _, _ in res)
    lab = {"skip": "SKIP", "over": "OVER", 0: "ok"}
    lines = ["", f"time report (make test, budget {budget:g} min)", "-" * (w + 24)]
    lines += [f"{n:<{w}}  {lab.get(rc, 'FAIL'):>4}  {t / 60:7.1f} min" for n, rc, t in res]
    lines += ["-" * (w + 24), f"{'total':<{w}}  {'':>4}  {total / 60:7.1f} min"]
    if overran:
        lines.append(f"budget: step '{overran}' overran the {budget:g} min budget")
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
