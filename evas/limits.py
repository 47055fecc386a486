"""The spec table (specs/limits.yaml): the one source of limits.

The milestone-1 table is frozen in specs/limits_m1.lock (a hash per row). A row whose
limit differs from the lock is refused unless specs/limits.yaml carries a written
reason for it under `revisions:`."""
from __future__ import annotations

import hashlib
import json
import math
from dataclasses import dataclass
from functools import lru_cache

import yaml

from . import ROOT

LIMITS = ROOT / "specs" / "limits.yaml"
LOCK = ROOT / "specs" / "limits_m1.lock"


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

    @property
    def key(self) -> tuple[str, str]:
        return (self.block, self.parameter)

    def limit_text(self) -> str:
        u = f" {self.unit}" if self.unit else ""
        if self.min is not None and self.max is not None:
            return f"{self.min:g} .. {self.max:g}{u}"
        if self.min is not None:
            return f">= {self.min:g}{u}"
        return f"<= {self.max:g}{u}"

    def passes(self, value: float) -> bool:
        if value is None or math.isnan(value):
            return False
        if self.min is not None and value < self.min:
            return False
        if self.max is not None and value > self.max:
            return False
        return True

    def fingerprint(self) -> str:
        return f"{self.min!r}|{self.max!r}|{self.unit}"


class LimitsError(ValueError):
    pass


@lru_cache
def load() -> dict[tuple[str, str], Row]:
    d = yaml.safe_load(LIMITS.read_text())
    rows = {}
    for r in d["rows"]:
        row = Row(block=r["block"], parameter=r["parameter"], brief=str(r["brief"]),
                  min=r.get("min"), max=r.get("max"), unit=r.get("unit", ""),
                  corners=r.get("corners", "form"), bench=r.get("bench", ""),
                  reason=r.get("reason", ""))
        if row.key in rows:
            raise LimitsError(f"{row.block}.{row.parameter}: duplicate row")
        if row.min is None and row.max is None:
            raise LimitsError(f"{row.block}.{row.parameter}: no limit")
        if not row.reason:
            raise LimitsError(f"{row.block}.{row.parameter}: no reason")
        rows[row.key] = row
    check_lock(rows, d.get("revisions") or [])
    return rows


def rows_for(block: str) -> list[Row]:
    return [r for r in load().values() if r.block == block]


def blocks() -> list[str]:
    seen = []
    for r in load().values():
        if r.block not in seen:
            seen.append(r.block)
    return seen


def _lock_data(rows) -> dict:
    return {f"{b}.{p}": r.fingerprint() for (b, p), r in rows.items()}


def write_lock() -> None:
    """Freeze the current table as the milestone-1 table (run once, at milestone 1)."""
    d = yaml.safe_load(LIMITS.read_text())
    rows = {}
    for r in d["rows"]:
        rows[(r["block"], r["parameter"])] = Row(r["block"], r["parameter"], "", r.get("min"),
                                                  r.get("max"), r.get("unit", ""), "", "", "x")
    LOCK.write_text(json.dumps(_lock_data(rows), indent=1, sort_keys=True) + "\n")


def check_lock(rows, revisions) -> None:
    if not LOCK.exists():
        return
    locked = json.loads(LOCK.read_text())
    revised = {f"{r['block']}.{r['parameter']}": r for r in revisions}
    for k, fp in _lock_data(rows).items():
        if k in locked and locked[k] != fp:
            rev = revised.get(k)
            if not rev or len(str(rev.get("reason", ""))) < 20:
                raise LimitsError(f"{k}: limit differs from the milestone-1 table "
                                  f"({locked[k]} -> {fp}) without a written reason in revisions:")
    for k in locked:
        if k not in _lock_data(rows):
            raise LimitsError(f"{k}: milestone-1 row removed; every brief row stays")


def render_md() -> str:
    """docs/spec-table.md: every row with the brief's figure, the limit and its reason."""
    lines = ["# EVAS spec table — milestone 1", "",
             "Generated from `specs/limits.yaml` by `make spec-doc`; do not edit by hand.",
             "The brief's own figure stands beside each EVAS limit. After milestone 1 a limit",
             "changes only with a written reason under `revisions:` in `specs/limits.yaml`;",
             "the checker refuses any other change (`specs/limits_m1.lock`).", "",
             "Corners: `form` = every corner of the chosen form (short: tt, slow, fast; full adds sf, fs),",
             "`tt` = typical only, `mc` = 40-run fixed-seed mismatch Monte Carlo at 1.08 V.", ""]
    cur = None
    for r in load().values():
        if r.block != cur:
            cur = r.block
            lines += ["", f"## {cur}", "", "| parameter | brief | EVAS limit | corners | bench | reason |",
                      "|---|---|---|---|---|---|"]
        lines.append(f"| {r.parameter} | {r.brief} | {r.limit_text()} | {r.corners} | `{r.bench}` | {r.reason} |")
    return "\n".join(lines) + "\n"
