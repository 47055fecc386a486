"""The spec table held against a snapshot of its limits kept outside the product (issue 41).

specs/limits.lock is the product's own file: it moves with specs/limits.yaml, so a change
that edits both (`eccii.rx` max 150 -> 160 Ohm in each) loads without a word from
`limits.load()`. What holds the limits is a record that the same change cannot rewrite: a
snapshot CSV kept outside the checkout (in CI, ../shared/cases/c-limits/
limits_snapshot.csv, every row as locked at 921b0c7), with the columns

    block,parameter,min,max,unit,corners,brief

(an empty min or max is a bound the row does not have). A limit only ever stays or tightens.

* `hold(rows, snapshot)`: every snapshot row against the table's rows. A row that is
  absent, whose min is lower or max higher (a bound that was set and is now empty counts
  as loosened), or whose unit or corner set differs, is a problem. Rows the snapshot does
  not name (added since) are not judged here (the lock judges them); a tighter bound passes.
* `table_rows()`: what the table the run uses holds: specs/limits.yaml as written (read
  without the lock, so an edited lock hides nothing) and, for each worked example, the
  limits its rows' `rule:`s compute through the path a user's spec takes (evas.speclimits).
* `hold_table(table, snapshot)`: the spec table a run wrote (reports/spec_table.csv) against
  the snapshot: every snapshot row present at each corner of its set (as the checker
  expands it: tt, mc, else the short form's corners), the limit printed beside it no looser, the unit the same, and every
  line marked `pass` measured inside the snapshot's bounds (so a pass can come from no
  looser limit, whatever the code between the table and the status did).

    evas limits --snapshot FILE [--snapshot FILE ...] [--table CSV]

exit 0: every row held; 1: a row loosened, redefined or absent (one line each, `limits:
block.parameter: reason`); 2: bad input (`snapshot: ...`, `table: ...` or `limits: ...`
for a table that does not parse; nothing is written). A missing or unreadable snapshot is
bad input, so it fails the step that runs this."""
from __future__ import annotations

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import limits

COLUMNS = ("block", "parameter", "min", "max", "unit", "corners", "brief")


class SnapshotError(ValueError):
    """A snapshot or a table missing, unreadable or malformed: `path: reason`."""


@dataclass(frozen=True)
class Limit:
    """One row's limit as a record holds it."""
    block: str
    parameter: str
    min: float | None
    max: float | None
    unit: str
    corners: str
    brief: str = ""

    @property
    def name(self) -> str:
        return f"{self.block}.{self.parameter}"

    def text(self) -> str:
        u = f" {self.unit}" if self.unit else ""
        lo = "-inf" if self.min is None else f"{self.min:g}"
        hi = "+inf" if self.max is None else f"{self.max:g}"
        return f"{lo} .. {hi}{u}"


def _bound(v: str, path: Path, n: int, col: str) -> float | None:
    v = (v or "").strip()
    if not v:
        return None
    try:
        x = float(v)
    except ValueError:
        raise SnapshotError(f"{path}: line {n}: {col} {v!r} is not a number") from None
    if not math.isfinite(x):
        raise SnapshotError(f"{path}: line {n}: {col} {v!r} is not a finite number")
    return x


def load_snapshot(path: Path | str) -> dict[tuple[str, str], Limit]:
    """{(block, parameter): Limit} of a snapshot CSV. SnapshotError when the file is
    missing, unreadable, not CSV with the snapshot's columns, empty of rows, or a row has
    an empty block/parameter/corners, a bound that is not a finite number, no bound at all,
    min above max, or comes twice."""
    from .met import read_csv
    path = Path(path)
    _, raw = read_csv(path, COLUMNS, SnapshotError)
    out: dict[tuple[str, str], Limit] = {}
    lines: dict[tuple[str, str], int] = {}
    for n, r in enumerate(raw, 2):                  # line 1 is the header
        for c in ("block", "parameter", "corners"):
            if not r[c].strip():
                raise SnapshotError(f"{path}: line {n}: empty {c}")
        lo, hi = _bound(r["min"], path, n, "min"), _bound(r["max"], path, n, "max")
        if lo is None and hi is None:
            raise SnapshotError(f"{path}: line {n}: neither min nor max")
        if lo is not None and hi is not None and lo > hi:
            raise SnapshotError(f"{path}: line {n}: min {lo:g} above max {hi:g}")
        k = (r["block"].strip(), r["parameter"].strip())
        if k in out:
            raise SnapshotError(f"{path}: line {n}: {'.'.join(k)} again (line {lines[k]})")
        out[k] = Limit(k[0], k[1], lo, hi, r["unit"].strip(), r["corners"].strip(), r["brief"])
        lines[k] = n
    if not out:
        raise SnapshotError(f"{path}: no rows")
    return out


def of_row(row: limits.Row) -> Limit:
    return Limit(row.block, row.parameter, row.min, row.max, row.unit, row.corners, row.brief)


def loosened(was: Limit, now: Limit) -> list[str]:
    """How `now` is looser than `was` (empty: the same or tighter), bound by bound."""
    u = f" {was.unit}" if was.unit else ""
    out = []
    if was.min is not None:
        if now.min is None:
            out.append(f"min loosened ({was.min:g}{u} -> none)")
        elif now.min < was.min:
            out.append(f"min loosened ({was.min!r} -> {now.min!r}{u})")
    if was.max is not None:
        if now.max is None:
            out.append(f"max loosened ({was.max:g}{u} -> none)")
        elif now.max > was.max:
            out.append(f"max loosened ({was.max!r} -> {now.max!r}{u})")
    return out


def differs(was: Limit, now: Limit) -> list[str]:
    """Loosened bounds, another unit or another corner set."""
    out = loosened(was, now)
    if now.unit != was.unit:
        out.append(f"unit differs ({was.unit!r} -> {now.unit!r})")
    if now.corners != was.corners:
        out.append(f"corner set differs ({was.corners!r} -> {now.corners!r})")
    return out


def hold(rows: dict[tuple[str, str], Limit], snapshot: dict[tuple[str, str], Limit],
         where: str = "specs/limits.yaml") -> list[str]:
    """`block.parameter: reason` for every snapshot row the rows do not hold."""
    out = []
    for k, was in snapshot.items():
        now = rows.get(k)
        if now is None:
            out.append(f"{was.name}: absent from {where} (snapshot {was.text()}, {was.corners})")
            continue
        out += [f"{was.name}: {d} in {where}" for d in differs(was, now)]
    return out


def table_rows() -> list[tuple[str, str | None, dict[tuple[str, str], Limit]]]:
    """[(where, block, rows)]: specs/limits.yaml as written (block None: every row of the
    snapshot is held by it), and per worked example the rows of its block that carry a
    rule, with the rule applied (only those rows of the snapshot are held by it; the fixed
    table holds the rest). Raises limits.LimitsError / speclimits.RuleError when the table
    does not parse."""
    from . import spec as specmod
    from . import speclimits
    fixed = limits._read_rows()
    table = {k: of_row(r) for k, r in fixed.items()}
    out = [("specs/limits.yaml", None, table)]
    for kind, path in speclimits.WORKED.items():
        s = specmod.load(path)
        block = speclimits.BLOCK_OF_KIND[kind]
        q, computed = speclimits.quantities(s), {}
        for row in (r for r in fixed.values() if r.block == block):
            if row.rule:
                speclimits.check_rule(row)
                try:
                    computed[row.key] = of_row(speclimits.apply_rule(row, q, s.name))
                except speclimits.MissingQuantity:
                    pass              # the worked example has no such output: fixed row holds
        out.append((f"the rules of specs/limits.yaml for {path.relative_to(limits.ROOT)}", block,
                    computed))
    return out


# ------------------------------------------------------------------ the run's spec table

_LIMIT_RE = re.compile(r"^\s*(?:(?P<lo>\S+)\s*\.\.\s*(?P<hi>\S+)|>=\s*(?P<min>\S+)|<=\s*(?P<max>\S+))"
                       r"\s*(?P<unit>.*?)\s*$")


def parse_limit(text: str) -> tuple[float | None, float | None, str] | None:
    """(min, max, unit) of a spec table's limit text (`a .. b unit`, `>= a unit`,
    `<= b unit`), None when it is none of these."""
    m = _LIMIT_RE.match(text or "")
    if not m:
        return None
    try:
        lo = float(m["lo"] or m["min"]) if (m["lo"] or m["min"]) else None
        hi = float(m["hi"] or m["max"]) if (m["hi"] or m["max"]) else None
    except ValueError:
        return None
    if any(v is not None and not math.isfinite(v) for v in (lo, hi)):
        return None
    return lo, hi, m["unit"]


def hold_table(table: list[dict], snapshot: dict[tuple[str, str], Limit],
               where: str = "reports/spec_table.csv") -> list[str]:
    """`block.parameter[@corner]: reason` for every snapshot row the run's table does not
    hold: absent at a corner of its set, a limit text that does not parse or is looser, a
    unit that differs, a `pass` measured outside the snapshot's bounds."""
    from .check import expected_corners
    from .met import measured
    by_key: dict[tuple[str, str], list[dict]] = {}
    for r in table:
        by_key.setdefault((r["block"], r["parameter"]), []).append(r)
    out = []
    for k, was in snapshot.items():
        lines = by_key.get(k, [])
        have = {r["corner"] for r in lines}
        for c in sorted(set(expected_corners(was, "short")) - have):   # the checker's own
            out.append(f"{was.name}@{c}: absent from {where} (corner set {was.corners})")
        for r in lines:
            at = f"{was.name}@{r['corner']}"
            lim = parse_limit(r["limit"])
            if lim is None:
                out.append(f"{at}: limit {r['limit']!r} in {where} is not 'a .. b', '>= a' or '<= b'")
            else:
                now = Limit(was.block, was.parameter, lim[0], lim[1], lim[2], was.corners)
                out += [f"{at}: {d} in {where}" for d in loosened(was, now)]
                if lim[2] != was.unit:
                    out.append(f"{at}: unit of the limit differs ({was.unit!r} -> {lim[2]!r}) in {where}")
            if (r.get("unit") or "") != was.unit:
                out.append(f"{at}: unit differs ({was.unit!r} -> {r.get('unit')!r}) in {where}")
            if r.get("status") == "pass":
                v = measured(r.get("measured"))
                if v is None:
                    out.append(f"{at}: pass with nothing measured ({r.get('measured')!r}) in {where}")
                elif (was.min is not None and v < was.min) or (was.max is not None and v > was.max):
                    out.append(f"{at}: pass at {r['measured']} outside the snapshot's "
                               f"{was.text()} in {where}")
    return out


# ------------------------------------------------------------------ the command

DESCRIPTION = ("hold the spec table (specs/limits.yaml, its rules for the worked examples, and "
               "with --table the table a run wrote) against snapshots of the limits kept outside "
               "the product: exit 1 on a row absent, loosened or redefined, 2 on bad input")


def add_arguments(ap: argparse.ArgumentParser) -> None:
    ap.add_argument("--snapshot", action="extend", nargs="+", metavar="FILE", required=True,
                    help="snapshot CSV(s) (block,parameter,min,max,unit,corners,brief)")
    ap.add_argument("--table", default=None, metavar="CSV",
                    help="also hold a spec table a run wrote (reports/spec_table.csv)")


def run(a: argparse.Namespace) -> int:
    def bad(field: str, why: str) -> int:
        print(f"{field}: {why}", file=sys.stderr)
        return 2

    snaps = []
    for f in a.snapshot:
        try:
            snaps.append((f, load_snapshot(f)))
        except SnapshotError as e:
            return bad("snapshot", str(e))
    from .speclimits import RuleError
    try:
        tables = table_rows()
    except (limits.LimitsError, RuleError, KeyError, TypeError, ValueError, OSError) as e:
        return bad("limits", f"specs/limits.yaml does not parse ({type(e).__name__}: {e})")
    spec_table = None
    if a.table is not None:
        from .met import MetError, load_table
        try:
            spec_table = load_table(a.table)
        except MetError as e:
            return bad("table", str(e))
    nfail = 0
    for f, snap in snaps:
        probs = [p for where, block, rows in tables
                 for p in hold(rows, {k: v for k, v in snap.items() if block is None or k in rows},
                               where)]
        if spec_table is not None:
            probs += hold_table(spec_table, snap, a.table)
        for p in probs:
            print(f"limits: {p}")
        held = "specs/limits.yaml, its rules" + (f" and {a.table}" if spec_table is not None else "")
        print(f"limits: {len(snap)} rows of {f}: "
              + (f"{len(probs)} problem" + ("s" if len(probs) > 1 else "") if probs else f"every one held by {held}"))
        nfail += len(probs)
    return 1 if nfail else 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="evas limits", description=DESCRIPTION)
    add_arguments(ap)
    return run(ap.parse_args(argv))


if __name__ == "__main__":
    sys.exit(main())
