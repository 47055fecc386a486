"""The one list of what stands between EVAS and a release: specs/gaps.yaml.

Two kinds of entry, one list:

* `kind: figure` (the default): a row of the spec table that fails. Every failing row
  is either listed (block, parameter, corner or `all`, the brief's figure, the limit,
  the latest measured value, why it is not met and what would meet it) or it fails the
  check. An entry whose rows now pass is stale and fails the check too, so the list
  stays true.
* `kind: layout`: a layout gate of a drawn cell that fails (block = the cell, e.g.
  biquad_top; check = drc, lvs or layout_check; count = violations, mismatches or
  problems as the gate reads them; measured, why, fix). The sign-off steps hold each
  gate against it: a failing gate needs an entry with exactly its count, and an entry
  whose gate passes (or reads another count) fails the step, so the list stays true.
* `kind: not_built`: a row, cell, view or fault of the brief that is not built yet, so
  no table row can show it (block, item, the brief's words, what is missing today, what
  would build it, and `done_when`: the CI evidence that lets it leave the list). Such an
  entry never covers a table row and is never stale by a table: it leaves the list by
  hand, when the evidence it names is in CI and passing.

`make test` prints the whole list at the end (`python -m evas.gaps`); no release is cut
while it holds an entry of either kind.

    python -m evas.gaps [--table reports/spec_table.csv]   # print the list, with counts

API: `load()` -> the figure entries (`Gap`, what the checker holds rows against);
`not_built()` -> the not-built entries (`Missing`); `load_all()` -> both, from one read
and one validation of the file; `find`/`stale` take figure entries (others are ignored);
`render(figures, missing)` -> the printed list.
"""
from __future__ import annotations

import argparse
import csv
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import yaml

from . import ROOT

GAPS = ROOT / "specs" / "gaps.yaml"
KINDS = ("figure", "not_built", "layout")
LAYOUT_FIELDS = ("block", "check", "count", "measured", "why", "fix")
LAYOUT_CHECKS = ("drc", "lvs", "layout_check")
FIELDS = ("block", "parameter", "corner", "brief", "limit", "measured", "why", "fix")
# optional: `specs: all` marks a figure of EVAS's circuit itself, the same whatever the
# user's numbers (e.g. the coded DACs' mismatch DNL): it stands for every spec sized with
# the block, not only the worked example. Default `worked`.
OPTIONAL = {"specs": ("worked", "all")}
MISSING_FIELDS = ("block", "item", "brief", "missing", "build", "done_when")
NAME = re.compile(r"^[a-z][a-z0-9_]*$")


class GapsError(ValueError):
    pass


@dataclass(frozen=True)
class Gap:
    """A figure not met: a row of specs/limits.yaml that fails."""
    block: str
    parameter: str
    corner: str          # a corner name, `mc`, or `all`
    brief: str
    limit: str
    measured: str
    why: str
    fix: str
    specs: str = "worked"

    def covers(self, block: str, parameter: str, corner: str) -> bool:
        return (self.block == block and self.parameter == parameter
                and self.corner in ("all", corner))

    @property
    def key(self) -> str:
        return f"{self.block}.{self.parameter}@{self.corner}"


@dataclass(frozen=True)
class Missing:
    """A row, cell, view or fault of the brief not built yet (`kind: not_built`)."""
    block: str
    item: str
    brief: str
    missing: str
    build: str
    done_when: str

    def covers(self, block: str, parameter: str, corner: str) -> bool:
        return False     # it names no row of the table

    @property
    def key(self) -> str:
        return f"{self.block}.{self.item}"


@dataclass(frozen=True)
class LayoutGap:
    """A layout gate of a drawn cell that fails, with the count it reads (`kind: layout`)."""
    block: str
    check: str
    count: int
    measured: str
    why: str
    fix: str

    def covers(self, block: str, parameter: str, corner: str) -> bool:
        return False     # it names no row of the table

    @property
    def key(self) -> str:
        return f"{self.block}.{self.check}"


def _layout(i: int, r: dict) -> LayoutGap:
    extra = set(r) - set(LAYOUT_FIELDS) - {"kind"}
    if extra:
        raise GapsError(f"gaps[{i}].{sorted(extra)[0]}: unknown field (layout entries have "
                        f"{', '.join(LAYOUT_FIELDS)})")
    v = _text(i, r, LAYOUT_FIELDS)
    if not NAME.match(v["block"]):
        raise GapsError(f"gaps[{i}].block: {v['block']!r} is not a cell name")
    if v["check"] not in LAYOUT_CHECKS:
        raise GapsError(f"gaps[{i}].check: must be one of {', '.join(LAYOUT_CHECKS)}")
    if not isinstance(r["count"], int) or isinstance(r["count"], bool) or r["count"] < 1:
        raise GapsError(f"gaps[{i}].count: must be a whole number >= 1 (the failing gate's count)")
    return LayoutGap(v["block"], v["check"], int(r["count"]), v["measured"], v["why"], v["fix"])


def layout_gaps(path: Path | None = None) -> list[LayoutGap]:
    """The layout entries; the whole file is validated."""
    return load_all(path, with_layout=True)[2]


def layout_verdict(gaps: list, cell: str, check: str, ok: bool, count: int) -> tuple[bool, str]:
    """Hold one layout gate (cell, check) that read `count` against the list:
    (step passes, text). A passing gate with an entry is stale; a failing gate passes
    the step only with an entry of exactly its count."""
    g = next((x for x in gaps if isinstance(x, LayoutGap) and x.block == cell and x.check == check), None)
    if ok and g is None:
        return True, f"{cell} {check}: pass"
    if ok:
        return False, f"STALE gap {g.key}: the gate passes now: remove the entry"
    if g is None:
        return False, f"FAIL {cell} {check}: {count} (not in specs/gaps.yaml)"
    if g.count != count:
        return False, (f"FAIL {cell} {check}: reads {count}, specs/gaps.yaml lists {g.count}: "
                       f"update the entry (measured, why) or mend the layout")
    return True, f"GAP  {cell} {check}: {count} (in specs/gaps.yaml)"


def _text(i: int, r: dict, fields) -> dict[str, str]:
    for f in fields:
        if f not in r or r[f] is None or not str(r[f]).strip():
            raise GapsError(f"gaps[{i}].{f}: missing or empty")
    return {f: str(r[f]).strip() for f in fields}


def _figure(i: int, r: dict, table) -> Gap:
    extra = set(r) - set(FIELDS) - set(OPTIONAL) - {"kind"}
    if extra:
        raise GapsError(f"gaps[{i}].{sorted(extra)[0]}: unknown field")
    v = _text(i, r, FIELDS)
    for f, allowed in OPTIONAL.items():
        if f in r and r[f] not in allowed:
            raise GapsError(f"gaps[{i}].{f}: must be one of {', '.join(allowed)}")
    g = Gap(**v, **{f: r[f] for f in OPTIONAL if f in r})
    if (g.block, g.parameter) not in table:
        raise GapsError(f"gaps[{i}].parameter: {g.block}.{g.parameter} is not a row of specs/limits.yaml")
    return g


def _not_built(i: int, r: dict, table) -> Missing:
    for f in ("parameter", "corner"):
        if f in r:
            raise GapsError(f"gaps[{i}].{f}: a not_built entry names no row of specs/limits.yaml "
                            f"(no parameter or corner); a failing row is a `kind: figure` entry")
    extra = set(r) - set(MISSING_FIELDS) - {"kind"}
    if extra:
        raise GapsError(f"gaps[{i}].{sorted(extra)[0]}: unknown field (not_built entries have "
                        f"{', '.join(MISSING_FIELDS)})")
    m = Missing(**_text(i, r, MISSING_FIELDS))
    for f in ("block", "item"):
        if not NAME.match(getattr(m, f)):
            raise GapsError(f"gaps[{i}].{f}: {getattr(m, f)!r} is not a short lower-case name "
                            f"(letters, digits, _)")
    if (m.block, m.item) in table:
        raise GapsError(f"gaps[{i}].item: {m.key} is a row of specs/limits.yaml: a row that fails "
                        f"is a `kind: figure` entry, not a not_built one")
    return m


def load_all(path: Path | None = None, with_layout: bool = False):
    """(figure entries, not-built entries) of the list, and the layout entries third
    with with_layout=True; a malformed entry of any kind raises GapsError with
    `gaps[i].field: reason`."""
    path = path or GAPS
    if not path.exists():
        return ([], [], []) if with_layout else ([], [])
    d = yaml.safe_load(path.read_text()) or {}
    if not isinstance(d, dict):
        raise GapsError("gaps: the file must be a mapping with a `gaps:` list")
    rows = d.get("gaps") or []
    if not isinstance(rows, list):
        raise GapsError("gaps: must be a list of entries")
    figs: list[Gap] = []
    miss: list[Missing] = []
    lay: list[LayoutGap] = []
    seen: set[str] = set()
    table = None
    for i, r in enumerate(rows):
        if not isinstance(r, dict):
            raise GapsError(f"gaps[{i}]: must be a mapping")
        kind = r.get("kind", "figure")
        if kind not in KINDS:
            raise GapsError(f"gaps[{i}].kind: must be one of {', '.join(KINDS)}")
        if table is None:
            from . import limits
            table = limits.load()
        g = (_figure(i, r, table) if kind == "figure" else _not_built(i, r, table)
             if kind == "not_built" else _layout(i, r))
        if g.key in seen:
            raise GapsError(f"gaps[{i}]: duplicate entry {g.key}")
        seen.add(g.key)
        {"figure": figs, "not_built": miss, "layout": lay}[kind].append(g)
    return (figs, miss, lay) if with_layout else (figs, miss)


def load(path: Path | None = None) -> list[Gap]:
    """The figure entries (what failing rows may stand in); the whole file is validated."""
    return load_all(path)[0]


def not_built(path: Path | None = None) -> list[Missing]:
    """The not-built entries; the whole file is validated."""
    return load_all(path)[1]


def _figures(gaps) -> list[Gap]:
    return [g for g in gaps if isinstance(g, Gap)]


def find(gaps: list, row: dict) -> Gap | None:
    """The figure entry that covers a table row (not-built entries never do)."""
    for g in _figures(gaps):
        if g.covers(row["block"], row["parameter"], row["corner"]):
            return g
    return None


def held_mark(g: Gap | None) -> str:
    """What a failing row's line says of the entry that holds it (nothing when none does):
    a held row still fails; the list only says it is known."""
    if g is None:
        return ""
    return (" [in specs/gaps.yaml: a figure of EVAS's circuit not yet met for any spec]"
            if g.specs == "all" else " [in specs/gaps.yaml]")


def stale(gaps: list, rows: list[dict], blocks_run: list[str]) -> list[tuple[Gap, str]]:
    """Figure entries of the blocks just checked that no failing row justifies any more:
    (gap, why) -- every covered row passes, or the entry covers no row at all. A not-built
    entry is never stale by a table."""
    out = []
    for g in _figures(gaps):
        if g.block not in blocks_run:
            continue
        cov = [r for r in rows if g.covers(r["block"], r["parameter"], r["corner"])]
        if not cov:
            out.append((g, "names no row of this check (corner not in the form?)"))
        elif all(r["status"] == "pass" for r in cov):
            out.append((g, "every covered row passes now: remove the entry"))
    return out


def _latest(table: Path) -> dict[tuple[str, str, str], dict]:
    if not table.exists():
        return {}
    with open(table) as f:
        return {(r["block"], r["parameter"], r["corner"]): r for r in csv.DictReader(f)}


def render(gaps: list[Gap], missing: list[Missing], table: Path | None = None,
           layout: list[LayoutGap] | None = None) -> str:
    """The list as `make test` prints it: counts per kind, the figures not met (with the
    last table's values), the layout gates that fail, then what is not built. `gaps:
    none` only when all are empty."""
    table = table or ROOT / "reports" / "spec_table.csv"
    gaps, missing, layout = list(gaps), list(missing), list(layout or [])
    if not gaps and not missing and not layout:
        return "gaps: none"
    n = len(gaps) + len(missing) + len(layout)
    lines = [f"gaps: {n} entries ({len(gaps)} figure(s) not met, {len(layout)} layout gate(s) "
             f"failing, {len(missing)} not built) in specs/gaps.yaml; no release while any stands"]
    if gaps:
        latest = _latest(table)
        lines.append(f"figures not met ({len(gaps)}):")
    for i, g in enumerate(gaps, 1):
        now = [f"{c}={r['measured'] or '-'} ({r['status']})" for (b, p, c), r in latest.items()
               if g.covers(b, p, c)]
        lines += [f"{i:2d}. {g.key}: limit {g.limit} (brief: {g.brief})"
                  + (" [every spec sized with this block]" if g.specs == "all" else ""),
                  f"    measured (list): {g.measured}",
                  f"    measured (last table): {', '.join(now) if now else 'not in the table'}",
                  f"    why: {g.why}",
                  f"    fix: {g.fix}"]
    if layout:
        lines.append(f"layout gates failing ({len(layout)}):")
    for i, g in enumerate(layout, len(gaps) + 1):
        lines += [f"{i:2d}. {g.key}: {g.count} (must be 0 / match)",
                  f"    measured: {g.measured}",
                  f"    why: {g.why}",
                  f"    fix: {g.fix}"]
    if missing:
        lines.append(f"not built ({len(missing)}):")
    for i, m in enumerate(missing, len(gaps) + len(layout) + 1):
        lines += [f"{i:2d}. {m.key} (not built)",
                  f"    brief: {m.brief}",
                  f"    missing: {m.missing}",
                  f"    build: {m.build}",
                  f"    done_when: {m.done_when}"]
    return "\n".join(lines)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m evas.gaps", description="print specs/gaps.yaml")
    ap.add_argument("--table", type=Path, default=None)
    a = ap.parse_args(argv)
    from . import limits
    try:
        figs, miss, lay = load_all(with_layout=True)
    except GapsError as e:
        print(f"specs/gaps.yaml: {e}", file=sys.stderr)
        return 2
    except limits.LimitsError as e:     # the figure entries are checked against the table
        print(f"specs/gaps.yaml: not checked, the spec table does not load: {e}", file=sys.stderr)
        return 2
    print(render(figs, miss, a.table, lay))
    return 0


if __name__ == "__main__":
    sys.exit(main())
