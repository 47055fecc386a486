"""Rows of the spec table once met (issue 40): specs/met_rows.csv.

The rule: a row once met fails CI when it is missed again. `specs/met_rows.csv` is the
product's record of every row of reports/spec_table.csv that has passed (block, parameter,
corner, the limit and the value measured then, the commit); it is seeded from the table
history (40dc5ff and 921b0c7, ../shared/cases/c-met-rows/met_rows.csv) and rows are only
ever appended to it, never removed or rewritten.

* `hold(met_rows, table_rows)`: every met row must be in the table (same block, parameter,
  corner), measured (a finite number) and `pass`; the gaps list is not consulted, a met
  row is never excused.
* `record(path, table_rows, commit)`: append the table's `pass` rows not yet recorded.

Not yet a gate (issue 40, blocked): `make test` does not run `evas met`, and the gaps list
still holds entries that cover met rows, because the committed table misses 8 met biquad
rows (the fitted f0 and f0_pex at tt/slow/fast, q_tune_min at slow, mc_yield) that the
circuit cannot meet beside the read rows met since (README, "What does not hold"). `make met`
lists them.

    evas met [--rows FILE ...] [--table reports/spec_table.csv] [--record [--commit ID]]

exit 0: every met row held; 1: a met row absent, not measured or not passing (one line
each, `met: block parameter corner: reason`); 2: bad input (`field: reason`, nothing
written).
"""
from __future__ import annotations

import argparse
import csv
import io
import math
import subprocess
import sys
from pathlib import Path

from . import ROOT

MET_ROWS = ROOT / "specs" / "met_rows.csv"
COLUMNS = ("block", "parameter", "corner", "limit", "measured", "unit", "commit")
KEY = ("block", "parameter", "corner")
TABLE_COLUMNS = ("block", "parameter", "corner", "brief", "limit", "measured", "unit", "status")


class MetError(ValueError):
    """A rows file or table missing, unreadable or malformed: `path: reason`."""


def key(row: dict) -> tuple[str, str, str]:
    return (row["block"], row["parameter"], row["corner"])


def read_csv(path: Path | str, columns, error=None) -> tuple[list[str], list[dict]]:
    """(header, rows) of a CSV with at least `columns`, every line as long as the header.
    `error` (default MetError) is raised with `path: reason` when the file is missing, not
    a file, unreadable (not UTF-8, a UTF-8 BOM is read as none), empty, or short of a column
    or a field. Shared by evas.heldlimits."""
    error = error or MetError
    path = Path(path)
    if not path.exists():
        raise error(f"{path}: no such file")
    if not path.is_file():
        raise error(f"{path}: not a file")
    try:
        with open(path, newline="", encoding="utf-8-sig") as f:
            rd = csv.DictReader(f)
            header = rd.fieldnames or []
            rows = list(rd)
    except (OSError, UnicodeDecodeError, csv.Error) as e:
        raise error(f"{path}: unreadable ({type(e).__name__}: {e})") from None
    if not header:
        raise error(f"{path}: empty file (no header line)")
    missing = [c for c in columns if c not in header]
    if missing:
        raise error(f"{path}: missing column {', '.join(missing)} (has {', '.join(header)})")
    for n, r in enumerate(rows, 2):             # line 1 is the header
        if None in r or any(v is None for v in r.values()):
            raise error(f"{path}: line {n}: {len(header)} fields expected")
    return header, rows


def _read(path: Path, columns, required) -> list[dict]:
    """The rows of a CSV with at least `columns`; every `required` field non-empty and
    no (block, parameter, corner) twice."""
    path = Path(path)
    _, rows = read_csv(path, columns)
    seen: dict[tuple, int] = {}
    for n, r in enumerate(rows, 2):             # line 1 is the header
        for c in required:
            if not r[c].strip():
                raise MetError(f"{path}: line {n}: empty {c}")
        k = key(r)
        if k in seen:
            raise MetError(f"{path}: line {n}: {' '.join(k)} again (line {seen[k]})")
        seen[k] = n
    return rows


def load(path: Path | str | None = None) -> list[dict]:
    """The rows of a met-rows file (default specs/met_rows.csv); MetError when the file is
    missing, unreadable, lacks a column, or a row has an empty block, parameter, corner or
    commit or comes twice."""
    return _read(Path(path or MET_ROWS), COLUMNS, KEY + ("commit",))


def load_table(path: Path | str) -> list[dict]:
    """The rows of a spec table (reports/spec_table.csv), with the same checks."""
    return _read(Path(path), TABLE_COLUMNS, KEY + ("status",))


def keys(path: Path | str | None = None) -> dict[tuple[str, str, str], dict]:
    """{(block, parameter, corner): met row} of a met-rows file (default the record)."""
    return {key(r): r for r in load(path)}


def measured(value: str) -> float | None:
    """The table's `measured` as a finite number, else None (`nan`, empty, `not measured`,
    `sim failed`, a unit mismatch text)."""
    try:
        v = float(value)
    except (TypeError, ValueError):
        return None
    return v if math.isfinite(v) else None


def hold(met_rows: list[dict], table_rows: list[dict]) -> list[tuple[dict, str]]:
    """Every met row that the table does not hold, with why: `absent` (no row of that
    block, parameter and corner), `not measured` (no finite number measured), `status
    fail (measured X, limit L)` (any status but pass). The gaps list is not consulted."""
    table = {key(r): r for r in table_rows}
    out = []
    for m in met_rows:
        r = table.get(key(m))
        if r is None:
            out.append((m, "absent"))
        elif measured(r.get("measured")) is None:
            out.append((m, "not measured" + (f" ({r['measured']})" if (r.get("measured") or "").strip() else "")))
        elif r.get("status") != "pass":
            out.append((m, f"status {r.get('status') or 'empty'} (measured {r['measured']}, limit {r['limit']})"))
    return out


def _csv_lines(rows: list[dict], eol: str = "\n") -> str:
    buf = io.StringIO()
    w = csv.DictWriter(buf, COLUMNS, lineterminator=eol, extrasaction="ignore")
    w.writerows(rows)
    return buf.getvalue()


def check_commit(commit: str) -> str:
    c = (commit or "").strip()
    if not c or any(ch.isspace() or ch in ",\"" for ch in c):
        raise MetError(f"{commit!r} is not a commit id")
    return c


def record(met_path: Path | str, table_rows: list[dict], commit: str) -> list[dict]:
    """Append every `pass` row of the table (measured a finite number) whose block,
    parameter and corner are not in the record yet, with `commit`; the rows already there
    are kept byte for byte (append only, written atomically). -> the rows appended."""
    from .check import write_atomic
    met_path = Path(met_path)
    commit = check_commit(commit)
    have = {key(r) for r in load(met_path)}
    new = []
    for r in table_rows:
        if r.get("status") == "pass" and measured(r.get("measured")) is not None and key(r) not in have:
            have.add(key(r))
            new.append(dict(r, commit=commit))
    if new:
        with open(met_path, newline="") as f:
            old = f.read()
        eol = "\r\n" if old.split("\n", 1)[0].endswith("\r") else "\n"    # the file's own
        if old and not old.endswith("\n"):
            old += eol
        write_atomic(met_path, old + _csv_lines(new, eol))
    return new


def _shown(p: Path) -> str:
    """A default path as the user would type it: relative to the working folder when
    under it."""
    try:
        return str(p.resolve().relative_to(Path.cwd().resolve()))
    except ValueError:
        return str(p)


def head_commit() -> str:
    """`git rev-parse --short HEAD` of the checkout; MetError when git cannot say."""
    try:
        p = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                           text=True, timeout=60)
    except (OSError, subprocess.SubprocessError) as e:
        raise MetError(f"git rev-parse failed ({e}); give --commit ID") from None
    if p.returncode != 0 or not p.stdout.strip():
        raise MetError(f"git rev-parse failed ({p.stderr.strip() or 'no output'}); give --commit ID")
    return p.stdout.strip()


DESCRIPTION = ("hold the spec table against every row once met (specs/met_rows.csv): exit 1 when "
               "a met row is absent, not measured or not passing, 2 on bad input")


def add_arguments(ap: argparse.ArgumentParser) -> None:
    """The options of `evas met` (also the subcommand's, evas.cli)."""
    ap.add_argument("--rows", action="extend", nargs="+", metavar="FILE",
                    help="met-rows files to hold the table against (default specs/met_rows.csv)")
    ap.add_argument("--table", default=None, help="the spec table (default reports/spec_table.csv)")
    ap.add_argument("--record", action="store_true",
                    help="append the table's pass rows not yet recorded to the (one) rows file")
    ap.add_argument("--commit", default=None, help="with --record: the commit id written "
                    "(default: git rev-parse --short HEAD)")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="evas met", description=DESCRIPTION)
    add_arguments(ap)
    return run(ap.parse_args(argv))


def run(a: argparse.Namespace) -> int:
    """`evas met` on parsed options: the exit code."""

    def bad(field: str, why: str) -> int:
        print(f"{field}: {why}", file=sys.stderr)
        return 2

    rows_files = a.rows or [_shown(MET_ROWS)]
    from .active import reports_base
    table_path = a.table or _shown(reports_base() / "spec_table.csv")
    if a.commit is not None and not a.record:
        return bad("commit", "goes with --record")
    if a.record and len(rows_files) != 1:
        return bad("record", f"appends to one rows file, {len(rows_files)} given")
    met_sets = []
    for f in rows_files:
        try:
            met_sets.append((f, load(f)))
        except MetError as e:
            return bad("rows", str(e))
    try:
        table = load_table(table_path)
    except MetError as e:
        return bad("table", str(e))
    commit = None
    if a.record:
        try:
            commit = check_commit(a.commit if a.commit is not None else head_commit())
        except MetError as e:
            return bad("commit", str(e))
    nfail = 0
    for f, met_rows in met_sets:
        fails = hold(met_rows, table)
        for m, why in fails:
            print(f"met: {m['block']} {m['parameter']} {m['corner']}: {why}")
        print(f"met rows: {len(met_rows) - len(fails)} held, {len(fails)} failing ({f})")
        nfail += len(fails)
    if a.record:
        try:
            new = record(rows_files[0], table, commit)
        except (MetError, OSError) as e:
            return bad("rows", str(e))
        for r in new:
            print(f"recorded: {r['block']} {r['parameter']} {r['corner']} (measured {r['measured']}, "
                  f"limit {r['limit']}) at {commit}")
        print(f"met rows: {len(new)} recorded in {rows_files[0]} at {commit}")
    return 1 if nfail else 0


if __name__ == "__main__":
    sys.exit(main())
