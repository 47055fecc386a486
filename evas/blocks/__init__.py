"""Block bench registry (CACE style: one measurement kind per function/class).

A block module registers a bench runner:

    @register("eccii")
    def run(corners: list[Corner], form: str) -> list[Measurement]

It renders its templates from tests/cases/<block>/, runs them with evas.sim (one
ngspice process per corner), measures with evas.measure and returns one Measurement
per (parameter, corner). A point that failed to simulate gives value=nan and
sim_ok=False; the checker turns that into `fail`, never `pass`."""
from __future__ import annotations

import importlib
import math
from dataclasses import dataclass, field

BLOCKS: dict[str, callable] = {}
MODULES = ["mirror", "eccii", "biquad", "video4", "sh"]
# Import errors of block modules: {block: "ModuleNotFoundError: ..."}; the checker turns
# every row of such a block into a failed row with this cause (never `missing`).
IMPORT_ERRORS: dict[str, str] = {}
@dataclass
class Measurement:
    block: str
    parameter: str
    corner: str
    value: float
    unit: str = ""
    sim_ok: bool = True
    note: str = ""
    extra: dict = field(default_factory=dict)
    # why the value, though simulated, is no measurement of the row (a Monte Carlo that
    # drew no mismatch, evas.mcstat): the row fails with this cause, never passes
    void: str = ""

    @property
    def valid(self) -> bool:
        return (self.sim_ok and not self.void and self.value is not None
                and not math.isnan(self.value))


def register(name: str):
    def deco(fn):
        BLOCKS[name] = fn
        return fn
    return deco


def load_all(modules=None) -> dict:
    """Import every block module; a module that is missing or fails to import is recorded
    in IMPORT_ERRORS (its rows then fail), it does not stop the other blocks."""
    for m in (MODULES if modules is None else modules):
        try:
            importlib.import_module(f"evas.blocks.{m}")
            IMPORT_ERRORS.pop(m, None)
        except Exception as e:      # noqa: BLE001 - recorded, every row of the block fails
            IMPORT_ERRORS[m] = f"evas.blocks.{m} does not import ({type(e).__name__}: {e})"
    return BLOCKS
