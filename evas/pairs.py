"""A second, independent measurement of every reported figure (issue 27).

Each figure of the spec table (`evas check`) is read by one bench and one method. Its
pair is the same figure read by another bench or another method (a plain ngspice deck
with `.meas`, a transient against an AC reading, an AC impedance against a DC slope, the
GDS against the plan, ...), at tt (or on the Monte Carlo instance that sets an `mc` row).
A pair agrees when |row - second| <= tol, tol stated per pair in the row's unit, a
fraction of the row's limit window (and below the row's own size, so that a factor 2
shows). Every pair also carries the values its own error kinds would have given
(`planted`: x2, a swapped sign or edge, min for max); the tests hold that each of them
disagrees with the second value, so the pair is tight enough to catch that error.

`evas pairs --block B` reads the block's kept measurements (build/check/B-short.json,
written by `evas check`), runs the block's second benches (evas/blocks/<B>_pairs.py,
registered here) and writes reports/<B>/pairs.csv. A row of the table with no pair stands
in specs/gaps.yaml as `kind: not_built`, item `second_<parameter>`; a pair that
disagrees fails the step.
"""
from __future__ import annotations

import csv
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

from . import active, limits

# block -> [fn(meas: {(parameter, corner): Measurement}) -> [Pair]], one fn per module of
# second benches (evas/blocks/<block>_pairs*.py)
PAIRS: dict[str, list] = {}
MODULES = ("eccii_pairs", "biquad_pairs", "biquad_pairs_more", "sh_pairs", "video4_pairs")
FIELDS = ["block", "parameter", "corner", "row", "second", "tol", "agree", "unit", "method", "planted"]
PAIR_TABLE_BLOCKS = ("eccii", "biquad", "sh", "video4")   # blocks whose every row has a pair or a gaps entry (issues 27, 44)
ITEM_PREFIX = "second_"                # gaps.yaml not_built item of a row without a pair


def register(block: str):
    def deco(fn):
        PAIRS.setdefault(block, []).append(fn)
        return fn
    return deco


@dataclass
class Pair:
    block: str
    parameter: str
    corner: str
    row: float            # the table's value (evas check)
    second: float         # the other bench's or method's value
    tol: float            # agreement, absolute, in the row's unit
    unit: str = ""
    method: str = ""      # what the second measurement is (bench and method)
    planted: dict = field(default_factory=dict)   # error kind -> value the row would read

    def agrees(self, row: float | None = None) -> bool:
        r = self.row if row is None else row
        ok = all(isinstance(x, (int, float)) and math.isfinite(x) for x in (r, self.second, self.tol))
        return ok and abs(r - self.second) <= self.tol

    @classmethod
    def from_row(cls, r: dict) -> "Pair":
        """The pair of one row of reports/<block>/pairs.csv (as_row's inverse)."""
        num = lambda x: float(x) if x not in ("", None) else math.nan
        return cls(r["block"], r["parameter"], r["corner"], num(r["row"]), num(r["second"]), num(r["tol"]),
                   r["unit"], r["method"], json.loads(r["planted"]))

    def missed_plants(self) -> list[str]:
        """The planted error kinds this pair would not catch (their value agrees)."""
        return [k for k, v in self.planted.items() if self.agrees(row=v)]

    def as_row(self) -> dict:
        return dict(block=self.block, parameter=self.parameter, corner=self.corner,
                    row=f"{self.row:.6g}", second=f"{self.second:.6g}", tol=f"{self.tol:.3g}",
                    agree="yes" if self.agrees() else "no", unit=self.unit, method=self.method,
                    planted=json.dumps({k: float(f"{v:.6g}") for k, v in self.planted.items()}))


def window(block: str, parameter: str) -> float:
    """The width of a row's limit window in its unit: max - min, or for a one-sided limit
    the limit's own size (the distance from zero a figure may take)."""
    row = {r.parameter: r for r in active.rows_for(block)}[parameter]
    if row.min is not None and row.max is not None:
        return float(row.max - row.min)
    return abs(float(row.max if row.max is not None else row.min))


def tolerance(block: str, parameter: str, value: float, frac: float, rel: float = 0.25) -> float:
    """The stated agreement of a pair: `frac` of the row's limit window, and at most `rel`
    of the row's own size (a factor 2, a half, a swapped sign then always disagree)."""
    t = frac * window(block, parameter)
    if math.isfinite(value) and value != 0:
        t = min(t, rel * abs(value))
    return t


def standard_plants(value: float, signed: bool = False, **extra) -> dict:
    """The error kinds every pair is tried against: x2 and a half; a swapped sign where
    the figure has one; plus the pair's own (swapped edge, min for max, ...)."""
    p = {"x2": 2 * value, "half": value / 2}
    if signed:
        p["sign"] = -value
    p.update(extra)
    return p


def run_jobs(jobs: dict, workers: int, order=None) -> dict:
    """Run the second benches {key: fn() -> readings} on `workers` threads (each runs its
    own ngspice): {key: readings, or {"error": ...} where a bench raised (a failed bench is
    a failed pair, never a pass)}. `order`: the keys in the order they start."""
    from concurrent.futures import ThreadPoolExecutor

    def one(key):
        try:
            return key, jobs[key]()
        except Exception as e:          # noqa: BLE001 - a failed bench is a failed pair
            return key, dict(error=f"{type(e).__name__}: {e}")
    with ThreadPoolExecutor(max(1, workers)) as ex:
        return dict(ex.map(one, list(order if order is not None else jobs)))


def pairs_path(block: str) -> Path:
    return active.reports_dir(block) / "pairs.csv"


def write(block: str, pairs: list[Pair]) -> Path:
    path = pairs_path(block)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as f:
        w = csv.DictWriter(f, FIELDS, lineterminator="\n")
        w.writeheader()
        for p in pairs:
            w.writerow(p.as_row())
    return path


def read(block: str) -> list[dict]:
    path = pairs_path(block)
    if not path.exists():
        return []
    with open(path) as f:
        return list(csv.DictReader(f))


def unpaired(block: str, paired) -> list[str]:
    """Parameters of the block's table rows not among `paired` (parameter names)."""
    have = set(paired)
    return [r.parameter for r in limits.rows_for(block) if r.parameter not in have]


def run(block: str) -> tuple[list[Pair], list[str]]:
    """Run the block's second benches on its kept measurements: (pairs, problems)."""
    from .blocks import load_all
    from . import check
    load_all()
    _load_modules()
    if block not in PAIRS:
        return [], [f"{block}: no second measurements registered (evas/blocks/{block}_pairs.py)"]
    meas = check.measurements(block, "short")
    pairs = [p for fn in PAIRS[block] for p in fn(meas)]
    write(block, pairs)
    return pairs, [f"{p.block}.{p.parameter}@{p.corner}: row {p.row:.6g} against second "
                   f"{p.second:.6g} {p.unit} ({p.method}): differ by more than {p.tol:.3g}"
                   for p in pairs if not p.agrees()]


def _load_modules():
    import importlib
    for m in MODULES:
        importlib.import_module(f"evas.blocks.{m}")
