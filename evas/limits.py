"""The spec table (specs/limits.yaml): the one source of limits.

Every row is locked for good in specs/limits.lock (JSON): per row `block.parameter`, the
whole definition (min, max, unit, corners, bench, measures, trim, brief) and its history
(`locked`, then one `tightened` record per tightened field). load() refuses the table
when a locked row is deleted, redefined (unit, corners, bench, measures, trim or brief),
loosened (min lowered or dropped, max raised or dropped), tightened without the tightening
being recorded in the lock, or when a row is not in the lock at all. Whatever reason text
limits.yaml carries (`revisions:` is history only), it gives no permission: changing how a
figure is measured is a change of the limit, and a locked limit is never eased.

The lock is the product's own file and moves with the table: a change that edits a row in
both files loads here without a word. What holds the limits against such a change is a
snapshot kept outside the product (evas.heldlimits, `evas limits`, the last step of
`make test`; issue 41).

The lock changes only through the CLI (`python -m evas.limits`):
    init                                   write the lock once from limits.yaml (no lock yet)
    lock-new --reason TEXT                 lock the rows of limits.yaml not yet in the lock
    tighten BLOCK.PARAMETER --reason TEXT  record a tightening of min/max of one row
The `rule:` of a row (evas.speclimits) is not part of the lock."""
from __future__ import annotations

import argparse
import json
import math
import os
import sys
import tempfile
from dataclasses import dataclass, field
from functools import lru_cache

import yaml

from . import ROOT

LIMITS = ROOT / "specs" / "limits.yaml"
LOCK = ROOT / "specs" / "limits.lock"

LIMIT_FIELDS = ("min", "max")
DEFINITION_FIELDS = ("unit", "corners", "bench", "measures", "trim", "brief")
LOCKED_FIELDS = LIMIT_FIELDS + DEFINITION_FIELDS
INIT_REASON = "issue 25: the brief's table restored and locked for good"


@dataclass(frozen=True)
class Row:
    block: str
    parameter: str
    brief: str
    min: float | None
    max: float | None
    unit: str
    corners: str          # form | tt | mc
    bench: str
    reason: str
    measures: str = ""
    trim: str = ""
    # How the limit follows a user's spec (evas.speclimits): {min, max, sig, why, brief}.
    # Not part of the lock: the lock holds the worked example's numbers.
    rule: dict | None = field(default=None, compare=False)

    @property
    def key(self) -> tuple[str, str]:
        return (self.block, self.parameter)

    @property
    def name(self) -> str:
        return f"{self.block}.{self.parameter}"

    def limit_text(self) -> str:
        u = f" {self.unit}" if self.unit else ""
        if self.min is not None and self.max is not None:
            return f"{self.min:g} .. {self.max:g}{u}"
        if self.min is not None:
            return f">= {self.min:g}{u}"
        return f"<= {self.max:g}{u}"

    def passes(self, value: float) -> bool:
        """Inclusive: a value exactly on its limit passes (min <= value <= max). None, NaN
        and +-inf fail: a non-finite figure is no measurement (+inf passed a min-only row)."""
        if value is None or not math.isfinite(value):
            return False
        if self.min is not None and value < self.min:
            return False
        if self.max is not None and value > self.max:
            return False
        return True

    def locked(self) -> dict:
        """The row's locked definition: what specs/limits.lock holds for it (no history)."""
        return {f: getattr(self, f) for f in LOCKED_FIELDS}

    # Kept for evas.speclimits' tests (a row computed from the worked spec has the fixed
    # row's limit and definition); the lock itself compares locked().
    def fingerprint(self) -> str:
        return f"{self.min!r}|{self.max!r}|{self.unit}"

    def definition(self) -> str:
        return f"bench={self.bench}|corners={self.corners}|measures={self.measures}|trim={self.trim}"


class LimitsError(ValueError):
    pass


def _number(v) -> bool:
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)


def _read_rows() -> dict[tuple[str, str], Row]:
    """limits.yaml parsed and validated, not yet held against the lock."""
    d = yaml.safe_load(LIMITS.read_text())
    rows = {}
    for r in d["rows"]:
        row = Row(block=r["block"], parameter=r["parameter"], brief=str(r["brief"]),
                  min=r.get("min"), max=r.get("max"), unit=r.get("unit", ""),
                  corners=r.get("corners", "form"), bench=r.get("bench", ""),
                  reason=r.get("reason", ""), measures=str(r.get("measures", "")),
                  trim=str(r.get("trim", "")), rule=r.get("rule"))
        if row.rule is not None and not isinstance(row.rule, dict):
            raise LimitsError(f"{row.name}: rule must be a mapping "
                              "(min, max, sig, why, brief)")
        if row.key in rows:
            raise LimitsError(f"{row.name}: duplicate row")
        if row.min is None and row.max is None:
            raise LimitsError(f"{row.name}: no limit")
        for f in LIMIT_FIELDS:
            v = getattr(row, f)
            if v is not None and not _number(v):
                raise LimitsError(f"{row.name}: {f} must be a finite number or null, not {v!r}")
        if row.min is not None and row.max is not None and row.min > row.max:
            raise LimitsError(f"{row.name}: min {row.min!r} above max {row.max!r}")
        if not row.reason:
            raise LimitsError(f"{row.name}: no reason")
        if not row.measures or not row.trim or not row.bench:
            raise LimitsError(f"{row.name}: measurement definition incomplete "
                              "(bench, measures and trim are required)")
        rows[row.key] = row
    return rows


@lru_cache
def load() -> dict[tuple[str, str], Row]:
    rows = _read_rows()
    problems = differences(rows, read_lock())
    if problems:
        raise LimitsError("\n".join(problems))
    return rows


def rows_for(block: str) -> list[Row]:
    return [r for r in load().values() if r.block == block]


def blocks() -> list[str]:
    seen = []
    for r in load().values():
        if r.block not in seen:
            seen.append(r.block)
    return seen


# ------------------------------------------------------------------ the lock

def _rel(p) -> str:
    try:
        return str(p.relative_to(ROOT))
    except ValueError:
        return str(p)


def read_lock() -> dict[str, dict]:
    """specs/limits.lock, checked for form. A missing lock is an error: the table is
    never unlocked (`python -m evas.limits init` writes it, once)."""
    if not LOCK.exists():
        raise LimitsError(f"{_rel(LOCK)}: missing; the spec table is never unlocked "
                          "(the lock is written once by `python -m evas.limits init`)")
    try:
        lock = json.loads(LOCK.read_text())
    except json.JSONDecodeError as e:
        raise LimitsError(f"{_rel(LOCK)}: not JSON ({e})") from None
    if not isinstance(lock, dict):
        raise LimitsError(f"{_rel(LOCK)}: not a mapping of block.parameter to entries")
    for k, e in lock.items():
        if not isinstance(e, dict) or any(f not in e for f in LOCKED_FIELDS + ("history",)):
            raise LimitsError(f"{_rel(LOCK)}: {k}: entry must hold {', '.join(LOCKED_FIELDS)} "
                              "and history")
        _check_history(k, e)
    return lock


def _check_history(k: str, e: dict) -> None:
    """The entry's history starts with `locked`; the `tightened` records of a field chain
    (each from is the previous to), each is a tightening, and the last ends at the entry."""
    h = e["history"]
    bad = lambda why: LimitsError(f"{_rel(LOCK)}: {k}: history {why}")
    if not isinstance(h, list) or not h or not isinstance(h[0], dict) or h[0].get("event") != "locked":
        raise bad("must start with a `locked` record")
    last = {}
    for rec in h[1:]:
        if not isinstance(rec, dict) or rec.get("event") not in ("locked", "tightened"):
            raise bad(f"record {rec!r} is neither locked nor tightened")
        if rec["event"] == "locked":
            raise bad("holds a second `locked` record")
        f = rec.get("field")
        if f not in LIMIT_FIELDS or "from" not in rec or "to" not in rec:
            raise bad(f"record {rec!r}: a tightened record names min or max, from and to")
        if f in last and last[f] != rec["from"]:
            raise bad(f"{f}: record from {rec['from']!r} does not follow the previous to {last[f]!r}")
        if _change(f, rec["from"], rec["to"]) != "tightened":
            raise bad(f"{f}: record {rec['from']!r} -> {rec['to']!r} is not a tightening")
        last[f] = rec["to"]
    for f, v in last.items():
        if e[f] != v:
            raise bad(f"{f}: last tightened to {v!r} but the entry holds {e[f]!r}")


def _change(f: str, old, new) -> str:
    """'same', 'tightened' or 'loosened' for a change of limit field f from old to new."""
    if old == new:
        return "same"
    if new is None:
        return "loosened"                       # a bound dropped
    if old is None:
        return "tightened"                      # a bound set where there was none
    if f == "min":
        return "tightened" if new > old else "loosened"
    return "tightened" if new < old else "loosened"


def _row_problems(k: str, was: dict, row: Row) -> tuple[list[str], list[str], list[str]]:
    """(redefinitions, loosenings, unrecorded tightenings) of a row against its lock entry,
    one line each."""
    now = row.locked()
    redef = [f"{k}: definition differs from {_rel(LOCK)} ({f}: {was[f]!r} -> {now[f]!r}); "
             "a locked row is never redefined" for f in DEFINITION_FIELDS if was[f] != now[f]]
    loose, tight = [], []
    for f in LIMIT_FIELDS:
        c = _change(f, was[f], now[f])
        if c == "loosened":
            loose.append(f"{k}: {f} loosened ({was[f]!r} -> {now[f]!r}); "
                         "a locked limit is never loosened")
        elif c == "tightened":
            tight.append(f"{k}: {f} tightened ({was[f]!r} -> {now[f]!r}) but not recorded in "
                         f"{_rel(LOCK)}; run `python -m evas.limits tighten {k} --reason TEXT`")
    return redef, loose, tight


def differences(rows: dict[tuple[str, str], Row], lock: dict[str, dict]) -> list[str]:
    """Every way the table differs from the lock, one line each naming block.parameter."""
    out = []
    for row in rows.values():
        if row.name not in lock:
            out.append(f"{row.name}: not in {_rel(LOCK)} (an unlocked row); lock it with "
                       "`python -m evas.limits lock-new --reason TEXT`")
            continue
        for part in _row_problems(row.name, lock[row.name], row):
            out += part
    names = {r.name for r in rows.values()}
    out += [f"{k}: locked row deleted from {_rel(LIMITS)}; a locked row is never deleted"
            for k in sorted(lock) if k not in names]
    return out


def _entry(row: Row, reason: str) -> dict:
    return {**row.locked(), "history": [{"event": "locked", "reason": reason}]}


def _dump(lock: dict) -> str:
    return json.dumps(lock, indent=1, sort_keys=True, ensure_ascii=False) + "\n"


def _write_lock(lock: dict, exclusive: bool = False) -> None:
    """Write the lock atomically (a temporary file in the same folder, then replaced);
    exclusive: fail if a lock appeared meanwhile (init)."""
    text = _dump(lock)
    fd, tmp = tempfile.mkstemp(dir=LOCK.parent, prefix=".limits.lock.")
    try:
        with os.fdopen(fd, "w", encoding="utf-8") as f:
            f.write(text)
        os.chmod(tmp, 0o644)                    # mkstemp makes it private
        if exclusive:
            os.link(tmp, LOCK)                  # raises FileExistsError, never overwrites
            os.unlink(tmp)
        else:
            os.replace(tmp, LOCK)
    except BaseException:
        if os.path.exists(tmp):
            os.unlink(tmp)
        raise
    load.cache_clear()


# ------------------------------------------------------------------ the CLI

class _Refused(Exception):
    """One line `field: reason` for stderr; the CLI exits 2 and writes nothing."""


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise _Refused(f"arguments: {message}")


def _reason(a) -> str:
    r = (a.reason or "").strip()
    if not r:
        raise _Refused("reason: a written reason is required (--reason TEXT)")
    if "\n" in r:
        raise _Refused("reason: one line")
    return r


def _rows_or_refuse() -> dict[tuple[str, str], Row]:
    try:
        return _read_rows()
    except LimitsError as e:
        raise _Refused(str(e)) from None
    except (OSError, yaml.YAMLError, KeyError, TypeError) as e:
        raise _Refused(f"{_rel(LIMITS)}: unreadable ({type(e).__name__}: {e})") from None


def _lock_or_refuse() -> dict[str, dict]:
    try:
        return read_lock()
    except LimitsError as e:
        raise _Refused(str(e).splitlines()[0]) from None


def cmd_init(a) -> str:
    if LOCK.exists():
        raise _Refused(f"{_rel(LOCK)}: exists; the table is locked for good (init runs once; "
                       "use lock-new or tighten)")
    rows = _rows_or_refuse()
    try:
        _write_lock({r.name: _entry(r, INIT_REASON) for r in rows.values()}, exclusive=True)
    except FileExistsError:
        raise _Refused(f"{_rel(LOCK)}: exists; the table is locked for good (init runs once)") from None
    return f"{_rel(LOCK)}: {len(rows)} rows locked"


def cmd_lock_new(a) -> str:
    reason = _reason(a)
    lock = _lock_or_refuse()
    rows = _rows_or_refuse()
    new = [r for r in rows.values() if r.name not in lock]
    if not new:
        return f"{_rel(LOCK)}: every row of {_rel(LIMITS)} is locked already; nothing written"
    for r in new:
        lock[r.name] = _entry(r, reason)
    _write_lock(lock)
    return f"{_rel(LOCK)}: locked {', '.join(r.name for r in new)}"


def cmd_tighten(a) -> str:
    reason = _reason(a)
    k = a.row
    if k.count(".") != 1 or not all(k.split(".")):
        raise _Refused(f"row: {k!r} is not block.parameter")
    lock = _lock_or_refuse()
    rows = _rows_or_refuse()
    if k not in lock:
        raise _Refused(f"{k}: not in {_rel(LOCK)}; a new row is locked with lock-new")
    row = rows.get(tuple(k.split(".")))
    if row is None:
        raise _Refused(f"{k}: locked row deleted from {_rel(LIMITS)}; a locked row is never deleted")
    was = lock[k]
    redef, loose, tight = _row_problems(k, was, row)
    if redef or loose:
        raise _Refused(f"{k}: " + "; ".join(p.split(": ", 1)[1] for p in redef + loose))
    if not tight:
        raise _Refused(f"{k}: min and max equal {_rel(LOCK)}; nothing to tighten")
    now = row.locked()
    done = []
    for f in LIMIT_FIELDS:
        if _change(f, was[f], now[f]) == "tightened":
            was["history"].append({"event": "tightened", "field": f, "from": was[f],
                                   "to": now[f], "reason": reason})
            done.append(f"{f} {was[f]!r} -> {now[f]!r}")
            was[f] = now[f]
    _write_lock(lock)
    return f"{k}: tightened ({', '.join(done)}), recorded in {_rel(LOCK)}"


def main(argv=None) -> int:
    p = _Parser(prog="python -m evas.limits",
                description="The lock of the spec table (specs/limits.lock): a locked row is "
                            "never loosened, redefined or deleted; a tightening is recorded.")
    sub = p.add_subparsers(dest="cmd", required=True, parser_class=_Parser)
    s = sub.add_parser("init", help="write specs/limits.lock from specs/limits.yaml (only if "
                                    "no lock exists)")
    s.set_defaults(fn=cmd_init)
    s = sub.add_parser("lock-new", help="lock the rows of specs/limits.yaml not yet in the lock")
    s.add_argument("--reason", help="why the rows are added (required)")
    s.set_defaults(fn=cmd_lock_new)
    s = sub.add_parser("tighten", help="record a tightening of min/max of one row")
    s.add_argument("row", metavar="block.parameter")
    s.add_argument("--reason", help="why the limit is tightened (required)")
    s.set_defaults(fn=cmd_tighten)
    try:
        a = p.parse_args(argv)
        print(a.fn(a))
    except _Refused as e:
        print(str(e).replace("\n", " "), file=sys.stderr)
        return 2
    return 0


# ------------------------------------------------------------------ docs/spec-table.md

def _rule_md(rule: dict | None) -> str:
    """The rule of a row for the reason column: how the limit follows a user's spec."""
    if not rule:
        return ""
    parts = [f"{k} = `{rule[k]}`" for k in ("min", "max") if rule.get(k) is not None]
    sig = f", {rule['sig']} significant digits" if rule.get("sig") else ""
    return f"<br>For another spec: {', '.join(parts)}{sig}."


def render_md() -> str:
    """docs/spec-table.md: every row with the brief's figure, the limit and its reason."""
    lines = ["# EVAS spec table — milestone 1", "",
             "Generated from `specs/limits.yaml` by `make spec-doc`; do not edit by hand.",
             "The brief's own figure stands beside each EVAS limit. Every row is locked in",
             "`specs/limits.lock`: a locked row is never loosened, redefined or deleted, and",
             "the checker refuses any such change whatever reason is written beside it; a",
             "tightening is recorded in `specs/limits.lock` (`python -m evas.limits tighten`).", "",
             "Corners: `form` = every corner of the chosen form (short: tt, slow, fast; full adds sf, fs),",
             "`tt` = typical only, `mc` = 40-run fixed-seed mismatch Monte Carlo at 1.08 V.", ""]
    cur = None
    for r in load().values():
        if r.block != cur:
            cur = r.block
            lines += ["", f"## {cur}", "", "| parameter | brief | EVAS limit | corners | bench | reason |",
                      "|---|---|---|---|---|---|"]
        lines.append(f"| {r.parameter} | {r.brief} | {r.limit_text()} | {r.corners} | `{r.bench}` | "
                     f"{r.reason}{_rule_md(r.rule)} |")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.exit(main())
