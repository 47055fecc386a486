"""The corner set, read from specs/corners.yaml (the one place it is defined)."""
from __future__ import annotations

from dataclasses import dataclass, replace
from functools import lru_cache

import yaml

from . import ROOT

CORNER_FILE = ROOT / "specs" / "corners.yaml"


@dataclass(frozen=True)
class Corner:
    name: str
    mos: str
    res: str
    cap: str
    vdd: float
    temp: float
    seed: int | None = None      # Monte Carlo seed (None: nominal models)

    def libs(self) -> list[tuple[str, str]]:
        return [("cornerMOSlv.lib", self.mos), ("cornerRES.lib", self.res),
                ("cornerCAP.lib", self.cap)]

    def with_(self, **kw) -> "Corner":
        return replace(self, **kw)


@lru_cache
def _data():
    return yaml.safe_load(CORNER_FILE.read_text())


def get(name: str) -> Corner:
    d = _data()["corners"]
    if name not in d:
        raise KeyError(f"corner: unknown corner {name!r} (one of {', '.join(d)})")
    return Corner(name=name, **d[name])


def form(name: str) -> list[Corner]:
    f = _data()["forms"]
    if name not in f:
        raise KeyError(f"form: unknown form {name!r} (one of {', '.join(f)})")
    return [get(n) for n in f[name]]


def monte_carlo() -> dict:
    return dict(_data()["monte_carlo"])


def mc_corner(mismatch: bool = True, process: bool = False) -> Corner:
    """Corner for Monte Carlo at the supply floor.

    The kit keeps process (`*_stat`) and mismatch (`*_mismatch`) in separate library
    sections that cannot be loaded together (both define the same model cards).
    EVAS runs them as two separate experiments: mismatch MC (what matched devices
    see, the default for yield of ratios) and process MC (global shifts, covered in
    the checker by the slow/fast corners and the kb0 trim)."""
    b = monte_carlo()["base"]
    if mismatch and process:
        raise ValueError("monte_carlo: the kit cannot load _stat and _mismatch together")
    suf = "_mismatch" if mismatch else "_stat"
    return Corner(name="mc" + ("_mm" if mismatch else "_proc"), mos=b["mos"] + suf,
                  res=b["res"] + suf, cap=b["cap"] + suf, vdd=b["vdd"], temp=b["temp"])
