"""Checker: run the benches of each block over the corner set, hold every measured
figure against specs/limits.yaml, write reports/spec_table.csv and .md."""
from __future__ import annotations

import contextlib
import csv
import fcntl
import os
import tempfile
import time
from pathlib import Path

from . import ROOT, active, corners as cornerset, gaps as gapslist, limits
from .blocks import BLOCKS, IMPORT_ERRORS, Measurement, load_all

REPORTS = Path(os.environ.get("EVAS_REPORTS_DIR") or ROOT / "reports")   # tests point it elsewhere
FIELDS = ["block", "parameter", "corner", "brief", "limit", "measured", "unit", "status"]


def expected_corners(row: limits.Row, form: str) -> list[str]:
    if row.corners == "tt":
        return ["tt"]
    if row.corners == "mc":
        return ["mc"]
    return [c.name for c in cornerset.form(form)]


def table(block: str, meas: list[Measurement], form: str, cause: str = "") -> list[dict]:
    """One row per (limits row, corner). Every row is `pass` or `fail`; a row the block
    did not deliver fails (`not measured`), and when the block could not run at all
    (`cause`: import error, crash, missing simulator) every row fails with that cause."""
    by = {(m.parameter, m.corner): m for m in meas}
    out = []
    for row in active.rows_for(block):
        for c in expected_corners(row, form):
            m = by.get((row.parameter, c))
            note = ""
            if cause:
                status, val, note = "fail", "not measured", cause
            elif m is None:
                status, val, note = "fail", "not measured", "the bench runner returned no value for this row"
            elif m.void and m.sim_ok:
                status, val, note = "fail", "void", m.void + (f"; {m.note}" if m.note else "")
            elif not m.valid:
                status, val = "fail", "sim failed" if not m.sim_ok else "nan"
                note = m.note or ("simulation failed" if not m.sim_ok else "measurement gave nan")
            else:
                note = m.note
                if m.unit != row.unit:
                    status, val = "fail", f"{m.value:.6g} (unit {m.unit!r} != {row.unit!r})"
                else:
                    status = "pass" if row.passes(m.value) else "fail"
                    val = f"{m.value:.6g}"
            out.append(dict(block=block, parameter=row.parameter, corner=c, brief=row.brief,
                            limit=row.limit_text(), measured=val, unit=row.unit,
                            status=status, _note=note))
    return out


def run_block(block: str, form: str) -> tuple[list[dict], float]:
    """Run one block's benches. Never raises for a failure of the block itself: an import
    error, a crash of a bench runner or of a measurement, a missing simulator, all give
    `fail` rows carrying the cause."""
    load_all()
    t0 = time.perf_counter()
    cause = ""
    meas: list[Measurement] = []
    if block in IMPORT_ERRORS:
        cause = IMPORT_ERRORS[block]
    elif block not in BLOCKS:
        cause = f"no bench runner registered for block {block!r} (evas/blocks/{block}.py)"
    else:
        try:
            meas = BLOCKS[block](cornerset.form(form), form)
        except Exception as e:       # noqa: BLE001 - a crash is recorded as failed rows
            cause = f"checker crashed: {type(e).__name__}: {e}"
    rows = table(block, meas, form, cause)
    if active.user_spec() is None:
        save_measurements(block, form, meas, cause)
    return rows, time.perf_counter() - t0


# ---------------------------------------------------------------- measurements kept
# `evas check` keeps what it measured (every Measurement with its extras) in
# build/check/<block>-<form>.json, stamped with a fingerprint of everything the result
# depends on (EVAS's sources, the bench templates, the specs, the cells, the kit path).
# A test that needs more than the table (e.g. kT/C beside the .noise figure) reads it
# through measurements(): the check step of `make test` has written it; when the
# fingerprint differs (or the file is missing) the block is run again, so a stale
# result is never read.
MEAS_DIR = ROOT / "build" / "check"
_FP_DIRS = ("evas", "tests/cases", "specs", "cells")


def fingerprint() -> str:
    import hashlib
    h = hashlib.sha256()
    for d in _FP_DIRS:
        for f in sorted((ROOT / d).rglob("*")):
            if (f.is_file() and "__pycache__" not in f.parts and f.suffix not in (".pyc", ".log")
                    and f.name not in ("gaps.yaml", "met_rows.csv")):   # both judge rows, they measure nothing
                h.update(str(f.relative_to(ROOT)).encode())
                h.update(f.read_bytes())
    h.update(os.environ.get("PDK_ROOT", "").encode())
    return h.hexdigest()[:16]


def _meas_path(block: str, form: str) -> Path:
    return MEAS_DIR / f"{block}-{form}.json"


def save_measurements(block: str, form: str, meas: list[Measurement], cause: str = "") -> Path:
    import json
    import math

    def num(v):
        return None if v is None or (isinstance(v, float) and math.isnan(v)) else v

    def clean(x):
        if isinstance(x, dict):
            return {str(k): clean(v) for k, v in x.items()}
        if isinstance(x, (list, tuple)):
            return [clean(v) for v in x]
        if isinstance(x, float):
            return num(x)
        if isinstance(x, (int, str, bool)) or x is None:
            return x
        try:
            return float(x)
        except (TypeError, ValueError):
            return str(x)
    recs = [dict(parameter=m.parameter, corner=m.corner, value=num(m.value), unit=m.unit,
                 sim_ok=m.sim_ok, note=m.note, extra=clean(m.extra), void=m.void) for m in meas]
    path = _meas_path(block, form)
    path.parent.mkdir(parents=True, exist_ok=True)
    write_atomic(path, json.dumps(dict(fingerprint=fingerprint(), block=block, form=form, cause=cause,
                                   measurements=recs), indent=1))
    return path


def measurements(block: str, form: str = "short") -> dict[tuple[str, str], Measurement]:
    """{(parameter, corner): Measurement} of the block's last check at this form, run
    again unless it was measured from exactly the sources here (fingerprint)."""
    import json
    path = _meas_path(block, form)
    data = None
    if path.exists():
        data = json.loads(path.read_text())
        if data.get("fingerprint") != fingerprint():
            data = None
    if data is None:
        run_block(block, form)
        data = json.loads(path.read_text())
    out = {}
    for r in data["measurements"]:
        v = r["value"]
        out[(r["parameter"], r["corner"])] = Measurement(
            block, r["parameter"], r["corner"], float("nan") if v is None else v, r["unit"],
            r["sim_ok"], r["note"], r["extra"], r.get("void", ""))
    return out


def crashed_rows(block: str, form: str, cause: str) -> list[dict]:
    return table(block, [], form, cause)


def failures(rows: list[dict]) -> list[dict]:
    """Every row that does not pass, held or not (a sizing's verdict: `evas size`, `evas
    check --spec`), each with `_held`: the active.gaps() entry that names it, else None."""
    gaps = active.gaps()
    return [dict(r, _held=gapslist.find(gaps, r)) for r in rows if r["status"] != "pass"]


def gapped(rows: list[dict], gaps: list | None = None) -> list[dict]:
    """Failing rows that stand in specs/gaps.yaml (for a user's spec only the entries
    marked `specs: all`: active.gaps())."""
    gaps = active.gaps() if gaps is None else gaps
    return [r for r in rows if r["status"] != "pass" and gapslist.find(gaps, r)]


def failing(rows: list[dict], gaps: list | None = None) -> list[dict]:
    """Rows that fail the worked examples' check (CI's verdict): every row that does not
    pass and is not in the gaps list. A sizing's verdict counts them all: failures()."""
    gaps = active.gaps() if gaps is None else gaps
    return [r for r in rows if r["status"] != "pass" and not gapslist.find(gaps, r)]


@contextlib.contextmanager
def _locked(path: Path):
    """An exclusive lock beside the table: concurrent `evas check` runs take turns in
    the read-merge-write of the table."""
    lock = path.with_name("." + path.name + ".lock")
    with open(lock, "w") as fh:
        fcntl.flock(fh, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(fh, fcntl.LOCK_UN)


def write_atomic(path: Path, text: str) -> None:
    """Write a file atomically (temporary file in the same folder, then rename)."""
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix="." + path.name + ".")
    try:
        with os.fdopen(fd, "w", newline="") as f:
            f.write(text)
        os.replace(tmp, path)
    except BaseException:
        with contextlib.suppress(FileNotFoundError):
            os.unlink(tmp)
        raise


def write(rows: list[dict], blocks_run: list[str], path: Path | None = None) -> Path:
    """Merge the rows of the blocks just run into the table (other blocks' rows kept),
    under a file lock, replacing the CSV and the Markdown atomically."""
    import io
    path = path or (REPORTS / "spec_table.csv" if active.user_spec() is None  # tests move REPORTS
                    else active.spec_table_path())
    path.parent.mkdir(parents=True, exist_ok=True)
    with _locked(path):
        old = []
        if path.exists():
            with open(path) as f:
                old = [r for r in csv.DictReader(f) if r["block"] not in blocks_run]
        allrows = old + [{k: r[k] for k in FIELDS} for r in rows]
        order = {b: i for i, b in enumerate(limits.blocks())}
        allrows.sort(key=lambda r: order.get(r["block"], 99))
        buf = io.StringIO()
        w = csv.DictWriter(buf, FIELDS, lineterminator="\n")
        w.writeheader()
        w.writerows(allrows)
        write_atomic(path, buf.getvalue())
        write_atomic(path.with_suffix(".md"), render_md(allrows))
    return path


def render_md(rows: list[dict]) -> str:
    lines = ["# EVAS spec table (measured)", "",
             "Generated by `evas check`; limits from `specs/limits.yaml`, the brief's figure beside each.",
             "", "| block | parameter | corner | brief | limit | measured | unit | status |",
             "|---|---|---|---|---|---|---|---|"]
    for r in rows:
        lines.append("| " + " | ".join(str(r[k]) for k in FIELDS) + " |")
    return "\n".join(lines) + "\n"
