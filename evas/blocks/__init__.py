"""Block bench registry (CACE style: one measurement kind per function/class).

A block module registers a bench runner:

    @register("eccii")
    def run(corners: list[Corner], form: str, fault: str | None = None) -> list[Measurement]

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

    @property
    def valid(self) -> bool:
        return self.sim_ok and self.value is not None and not math.isnan(self.value)


def register(name: str):
    def deco(fn):
        BLOCKS[name] = fn
        return fn
    return deco


def load_all() -> dict:
    for m in MODULES:
        try:
            importlib.import_module(f"evas.blocks.{m}")
        except ModuleNotFoundError as e:
            if e.name != f"evas.blocks.{m}":
                raise
    return BLOCKS
