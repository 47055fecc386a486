"""YAML spec -> validated spec.

Every quantity carries its unit ('1 MHz', '250 uA'). A bad spec raises SpecError
with a one-line 'field: reason' message; the CLI prints it and exits 2."""
from __future__ import annotations

import math
from pathlib import Path
from typing import Annotated, Literal, Union

import yaml
from pydantic import (BaseModel, BeforeValidator, ConfigDict, Field,
                      ValidationError, model_validator)

from . import units


class SpecError(ValueError):
    """One-line 'field: reason'."""


def _q(dim: str, positive: bool = True):
    def conv(v):
        x = units.parse(v, dim)
        if positive and not x > 0:
            raise ValueError(f"must be positive, got {v!r}")
        return x
    return Annotated[float, BeforeValidator(conv)]


def _num(positive=True):
    def conv(v):
        if isinstance(v, bool) or not isinstance(v, (int, float)):
            raise ValueError(f"must be a plain number, got {v!r}")
        if positive and not v > 0:
            raise ValueError(f"must be positive, got {v!r}")
        return float(v)
    return Annotated[float, BeforeValidator(conv)]


def _gain():
    def conv(v):
        if isinstance(v, bool) or not isinstance(v, (int, float)):
            raise ValueError(f"must be a plain number, got {v!r}")
        if v < 0:
            raise ValueError(f"must not be negative, got {v!r}")
        return float(v)
    return Annotated[float, BeforeValidator(conv)]


Freq, Cur, Volt, Cap, Res, Area = (_q("frequency"), _q("current"), _q("voltage"),
                                   _q("capacitance"), _q("resistance"), _q("area"))
Temp = _q("temperature", positive=False)
Rate, DB = _q("rate"), _q("decibel")
Gain = _gain()


class Strict(BaseModel):
    model_config = ConfigDict(extra="forbid", frozen=True)


class Supply(Strict):
    vdd: Volt
    vdd_floor: Volt
    temp_min: Temp
    temp_max: Temp

    @model_validator(mode="after")
    def _order(self):
        if self.vdd_floor > self.vdd:
            raise ValueError("vdd_floor: floor above supply "
                             f"({self.vdd_floor:g} V > {self.vdd:g} V)")
        if self.temp_min >= self.temp_max:
            raise ValueError("temp_min: must be below temp_max")
        if self.vdd > 1.32 + 1e-9:
            raise ValueError("vdd: above the sg13_lv rating (1.2 V + 10 %)")
        return self


class Budget(Strict):
    conveyor_current: Cur
    area: Area


class Gains(Strict):
    lp: Gain = 0.0
    bp: Gain = 0.0
    hp: Gain = 0.0


class Tuning(Strict):
    f0_min: Freq
    f0_max: Freq
    k_min: _num()
    k_max: _num()


class Section(Strict):
    response: Literal["lp", "bp", "hp", "lpnotch", "universal"]
    f0: Freq
    q: _num()
    fz: Freq | None = None
    gains: Gains


class BiquadSpec(Strict):
    kind: Literal["biquad"]
    name: str
    section: Section
    tuning: Tuning
    supply: Supply
    budget: Budget

    @model_validator(mode="after")
    def _feasible(self):
        t, s = self.tuning, self.section
        if t.k_min >= t.k_max:
            raise ValueError("tuning.k_min: must be below tuning.k_max")
        if t.f0_min >= t.f0_max:
            raise ValueError("tuning.f0_min: must be below tuning.f0_max")
        if not (t.f0_min <= s.f0 <= t.f0_max):
            raise ValueError("section.f0: infeasible, outside the tuning range")
        # w0 scales with sqrt(kb0): the tuning range must fit in sqrt(k range)
        if t.f0_max / s.f0 > math.sqrt(t.k_max) * 1.001 or s.f0 / t.f0_min > 1.001 / math.sqrt(t.k_min):
            raise ValueError("tuning.f0_max: infeasible, w0 tunes by sqrt(kb0) and kb0 is "
                             f"limited to {t.k_min:g}..{t.k_max:g}")
        if s.q > 50:
            raise ValueError("section.q: infeasible, Q above 50 needs R5/R > 50")
        if s.response == "lpnotch" and s.fz is None:
            raise ValueError("section.fz: required for an lpnotch section")
        if not any((s.gains.lp, s.gains.bp, s.gains.hp)):
            raise ValueError("section.gains: at least one of lp/bp/hp must be non-zero")
        return self


class CascadeSection(Strict):
    response: Literal["lp", "lpnotch", "bp", "hp"]
    fp: Freq
    qp: _num()
    fz: Freq | None = None


class CascadeSpec(Strict):
    kind: Literal["cascade"]
    name: str
    sections: list[CascadeSection] = Field(min_length=1)
    printed_H: _num() | None = None
    dc_gain: _num() = 1.0
    tuning: Tuning
    supply: Supply
    budget: Budget

    @model_validator(mode="after")
    def _feasible(self):
        for i, s in enumerate(self.sections):
            if s.response == "lpnotch" and s.fz is None:
                raise ValueError(f"sections.{i}.fz: required for an lpnotch section")
            if s.qp > 50:
                raise ValueError(f"sections.{i}.qp: infeasible, Q above 50")
        return self


class SHSpec(Strict):
    kind: Literal["sh"]
    name: str
    sample_rate: Rate
    hold_cap: Cap
    sfdr: DB
    input_min: Volt
    input_max: Volt
    source_impedance: Res
    supply: Supply
    budget: Budget

    @model_validator(mode="after")
    def _feasible(self):
        if self.input_min >= self.input_max:
            raise ValueError("input_min: must be below input_max")
        if self.input_max > self.supply.vdd_floor:
            raise ValueError("input_max: above the supply floor")
        # settling: 0.45 T must hold ln(2^((SFDR-1.76)/6.02+1)) time constants with
        # the source impedance alone; otherwise no switch can make it.
        nbits = (self.sfdr - 1.76) / 6.02 + 1
        tau_max = 0.45 / self.sample_rate / (nbits * math.log(2))
        if self.source_impedance * self.hold_cap >= tau_max:
            raise ValueError("source_impedance: infeasible, the source alone cannot settle "
                             f"{self.hold_cap*1e12:g} pF at {self.sample_rate/1e6:g} MS/s")
        return self


Spec = Union[BiquadSpec, CascadeSpec, SHSpec]
KINDS = {"biquad": BiquadSpec, "cascade": CascadeSpec, "sh": SHSpec}


def _first_error(e: ValidationError) -> str:
    err = e.errors()[0]
    loc = ".".join(str(x) for x in err["loc"])
    msg = err["msg"]
    for pre in ("Value error, ", "Assertion failed, "):
        if msg.startswith(pre):
            msg = msg[len(pre):]
    if err["type"] == "missing":
        msg = "missing field"
    elif err["type"] == "extra_forbidden":
        msg = "unknown key"
    if ": " in msg and not loc.count("."):
        # model-level validator already names the field
        head, _, rest = msg.partition(": ")
        if " " not in head:
            return f"{loc + '.' if loc else ''}{head}: {rest}"
    return f"{loc}: {msg}" if loc else msg


def load(path: str | Path) -> Spec:
    p = Path(path)
    if not p.is_file():
        raise SpecError(f"spec: no such file {str(p)!r}")
    try:
        data = yaml.safe_load(p.read_text())
    except yaml.YAMLError as e:
        raise SpecError(f"spec: not valid YAML ({str(e).splitlines()[0]})") from None
    return from_dict(data)


def from_dict(data) -> Spec:
    if not isinstance(data, dict):
        raise SpecError("spec: top level must be a mapping")
    kind = data.get("kind")
    if kind is None:
        raise SpecError("kind: missing field")
    if kind not in KINDS:
        raise SpecError(f"kind: unknown kind {kind!r} (one of {', '.join(KINDS)})")
    try:
        return KINDS[kind].model_validate(data)
    except ValidationError as e:
        raise SpecError(_first_error(e)) from None
