"""Sizing range and physics of a validated spec: what `evas size` can design.

`evas.spec.load` refuses malformed input (units, plausible bounds, order). This module
refuses well-formed specs that EVAS cannot size: outside the ranges its blocks were
designed and measured for (RANGES), or against the physics of its conveyor and of the
sample-and-hold. `check(spec)` returns None or raises `evas.spec.SpecError` with one line
'field: reason naming the limiting figure', the field being the spec's dotted YAML path.

Every figure a designer writes is accepted within TOL = 1 % of a bound, exactly 1 %
included (TOL_CMP): 0.354 MHz for 0.25 MHz x sqrt(2), a x2 span written as
0.177..0.354 MHz, a supply written 1.212 V.

The criteria (constants below, each with its source):

* supply: vdd 1.2 V and vdd_floor 1.08 V (each within 1 %): the kit's sg13_lv devices, the
  corner set's nominal and floor (specs/corners.yaml); temp_min >= -40 degC and
  temp_max <= 85 degC: the corner set's fast and slow temperatures.
* biquad: f0, f0_min, f0_max in 100 kHz..1.41 MHz (biquad_f0, measured: issue 43; the
  5 MHz of the f0 range is a cascade's), Q in 0.5..10; tuning span
  f0_max/f0_min <= 2 (w0 tunes by sqrt(kb0), kb0 = 0.5..2); k_min/k_max inside 0.5..2
  (the conveyor is characterised at k = 0.5, 1, 2).
* cascade: at most two sections, each LP, LP-notch or BP, pole fp in 100 kHz..5 MHz,
  qp in 0.5..10; tuning f0_min/f0_max in 100 kHz..5 MHz and k inside 0.5..2.
* conveyor bandwidth (biquad at f0_max, cascade per section at its fp): the excess phase
  f/f_bw of each integrator raises Q by about eps = 2·Q·f/f_bw (specs/limits.yaml,
  eccii bw_3db reason). Needed f_bw = 2·Q·f / EXCESS_PHASE_MAX, refused when above
  CONVEYOR_BW_HZ = 20 MHz (the measured slow-corner minimum, 21.8 MHz, rounded down).
  EXCESS_PHASE_MAX is not the 10 % of the limits reason (Q_RISE_UNCOMPENSATED): that
  figure is for a section without compensation and it would refuse EVAS's own video4
  cascade (section 1 needs 237 MHz by it) and any section with Q·f0_max above 1 MHz.
  EVAS's sections cancel the conveyor delay with the phase-lead rppd (RC1·C1 = 2 tau,
  RC2·C2 = tau) and trim Q with kb1 (cells/biquad/README.md, cells/video4/README.md), so
  the bound is the largest eps EVAS has measured working: video4 section 1, Q 3.42 at
  3.46 MHz, eps = 2·3.42·3.46 MHz/20 MHz = 1.18, every row passing at tt/slow/fast and
  40/40 Monte Carlo. The worked 1 MHz section (Q 0.707 to 1.41 MHz) is at eps = 0.0997,
  inside the 10 % as well.
* current: budget.conveyor_current >= CONVEYOR_CURRENT_A = 245 uA, the measured worst
  supply current of one conveyor (fast corner, k = 2, reports/spec_table.csv 245.08 uA;
  hand count 220 uA, evas.analysis.I_CONVEYOR_K2). The trims land anywhere in k = 0.5..2.
* area: budget.area >= C1 + C2 of every section (evas.analysis.section_elements, cap_cmim
  1.5 fF/um2) + 8 conveyors per section at the hand floor CONVEYOR_AREA_MM2 (the figure of
  evas.analysis.hand's area estimate; the drawn 1 MHz section is 0.2425 mm2).
* S/H: sample_rate 1..40 MS/s, hold_cap 0.5..4 pF, sfdr 50..70 dB; kT/C at temp_max must
  be below the rms of a full-scale sine over the SFDR:
  sqrt(kT/C) <= (input_max - input_min)/(2·sqrt(2)) / 10^(sfdr/20), else hold_cap is
  refused with the kT/C figure and the C it needs (k·T/v_allowed^2); the input range
  must lie in 0..vdd_floor; budget.area >= the hold capacitor's cap_cmim area. The S/H
  has no conveyor, so its conveyor_current budget is not checked.
"""
from __future__ import annotations

import math
from typing import NamedTuple

from . import analysis, units
from .spec import SpecError

TOL = 0.01   # rounded figures a designer writes are accepted within 1 % of a bound
# The comparisons use TOL_CMP: a figure exactly 1 % off is within (inclusive, as a spec
# row's limit in evas.limits.Row.passes); the 1e-9 absorbs the float rounding of a written
# figure ("1.212 V" / 1.2 - 1 = 0.010000000000000009 was refused, "5.05 MHz" accepted).
TOL_CMP = TOL + 1e-9


class Range(NamedTuple):
    lo: float
    hi: float
    unit: str
    why: str


# The supported ranges (SI; issue 20 item 1), each with where it comes from.
RANGES: dict[str, Range] = {
    "f0": Range(100e3, 5e6, "Hz",
                "a cascade's poles and tuning ends (a biquad's: biquad_f0); issue 20; "
                "C = 1/(2 pi f0 R), R = 15 kOhm: 100 kHz already needs 2 x 106 pF (0.14 mm2); "
                "5 MHz is 4x below the conveyor's 20 MHz slow-corner bandwidth and below the "
                "phase-lead zero 1/(2 pi 2 tau) = 8.5 MHz"),
    "q": Range(0.5, 10.0, "", "issue 20; R5 = Q R = 7.5..150 kOhm of rppd"),
    "biquad_f0": Range(100e3, 1.41e6, "Hz",
                       "issue 43, measured (docs/range): the worked section's tuning end, the "
                       "highest a biquad is delivered to; at 2 MHz the kb1 rows fail "
                       "(w0_kb1_unchanged 6.80 % against 5 %); 100 kHz as for a cascade"),
    "tuning_span": Range(1.0, 2.0, "",
                         "f0_max/f0_min of a biquad: w0 tunes by sqrt(kb0), kb0 = 0.5..2"),
    "k": Range(0.5, 2.0, "",
               "k = n IB/(2 IA) of a conveyor: characterised at k = 0.5, 1, 2 (eccii gain_err "
               "rows), supply current counted at k = 2"),
    "vdd": Range(1.2, 1.2, "V", "the kit's sg13_lv devices, nominal supply (corner tt)"),
    "vdd_floor": Range(1.08, 1.08, "V", "1.2 V - 10 %, the corner set's floor (corner slow)"),
    "temp": Range(-40.0, 85.0, "degC", "the corner set's temperatures (fast -40 degC, slow 85 degC)"),
    "sections": Range(1, 2, "", "cascade sections: EVAS builds and checks two (video4)"),
    "sample_rate": Range(1e6, 40e6, "S/s",
                         "issue 20; designed and measured at 20 MS/s; 40 MS/s leaves an "
                         "11.25 ns track phase"),
    "hold_cap": Range(0.5e-12, 4e-12, "F", "issue 20; designed and measured at 1 pF"),
    "sfdr": Range(50.0, 70.0, "dB",
                  "issue 20; the 1 pF, 20 MS/s S/H measures 67.7-71.5 dB over corners"),
}
CASCADE_RESPONSES = ("lp", "lpnotch", "bp")

# conveyor bandwidth (see the module docstring)
CONVEYOR_BW_HZ = 20e6          # measured slow-corner minimum 21.8 MHz (reports/spec_table.csv eccii bw_3db) rounded down
Q_RISE_UNCOMPENSATED = 0.10    # limits reason: 2 Q f0/fbw below 10 % without compensation (not the bound, see above)
DEMONSTRATED_Q, DEMONSTRATED_F = 3.42, 3.46e6   # video4 section 1 (QP1, fP1), all rows pass
EXCESS_PHASE_MAX = 2 * DEMONSTRATED_Q * DEMONSTRATED_F / CONVEYOR_BW_HZ   # 1.183

CONVEYOR_CURRENT_A = 245e-6    # measured worst, fast corner, k = 2 (245.08 uA); hand count analysis.I_CONVEYOR_K2 = 220 uA
CONVEYORS_PER_SECTION = analysis.N_CONVEYORS   # 8
CONVEYOR_AREA_MM2 = 0.004      # hand floor per conveyor, as evas.analysis.hand's area estimate


def needed_conveyor_bw(q: float, f: float) -> float:
    """Conveyor bandwidth a section of pole Q at frequency f needs: 2·Q·f / EXCESS_PHASE_MAX."""
    return 2.0 * q * f / EXCESS_PHASE_MAX


def check(spec) -> None:
    """Refuse a validated spec outside EVAS's sizing range or against physics.

    Returns None when EVAS can size it; otherwise raises SpecError with one line
    'field: reason naming the limiting figure'. Never another exception."""
    try:
        kind = getattr(spec, "kind", None)
        if kind == "biquad":
            _biquad(spec)
        elif kind == "cascade":
            _cascade(spec)
        elif kind == "sh":
            _sh(spec)
        else:
            raise SpecError(f"kind: {kind!r} is not a kind EVAS sizes (biquad, cascade, sh)")
    except SpecError as e:
        raise SpecError(_one_line(str(e))) from None
    except Exception as e:   # noqa: BLE001 - a feasibility check never ends in a traceback
        raise SpecError(_one_line(f"spec: cannot check feasibility ({type(e).__name__}: {e})")) from None


# ---------------------------------------------------------------- helpers

def _one_line(msg: str, limit: int = 400) -> str:
    msg = " ".join(msg.split())
    return msg if len(msg) <= limit else msg[: limit - 3] + "..."


def _num(field: str, x) -> float:
    if isinstance(x, bool) or not isinstance(x, (int, float)):
        raise SpecError(f"{field}: not a number ({x!r})")
    x = float(x)
    if not math.isfinite(x):
        raise SpecError(f"{field}: not a finite number ({x!r})")
    return x


def _fmt(x: float, unit: str) -> str:
    if unit in ("", "degC", "dB"):
        return f"{x:.4g}{' ' + unit if unit else ''}"
    return units.fmt(x, unit)


def _range(field: str, x, key: str) -> float:
    """x inside RANGES[key] within TOL, else SpecError naming the bound."""
    r = RANGES[key]
    x = _num(field, x)
    if x < r.lo - TOL_CMP * abs(r.lo) or x > r.hi + TOL_CMP * abs(r.hi):
        bound = _fmt(r.hi, r.unit) if x > r.hi else _fmt(r.lo, r.unit)
        side = "above" if x > r.hi else "below"
        raise SpecError(f"{field}: {_fmt(x, r.unit)} is {side} EVAS's range "
                        f"{_fmt(r.lo, r.unit)}..{_fmt(r.hi, r.unit)} (limit {bound}: {r.why})")
    return x


def _supply(spec) -> None:
    s = spec.supply
    for field, key in (("supply.vdd", "vdd"), ("supply.vdd_floor", "vdd_floor")):
        r = RANGES[key]
        v = _num(field, getattr(s, key))
        if abs(v / r.lo - 1.0) > TOL_CMP:
            raise SpecError(f"{field}: {_fmt(v, 'V')}; EVAS designs for {_fmt(r.lo, 'V')} "
                            f"(within 1 %: {r.why})")
    r = RANGES["temp"]
    tmin, tmax = _num("supply.temp_min", s.temp_min), _num("supply.temp_max", s.temp_max)
    if tmin < r.lo - TOL_CMP * abs(r.lo):
        raise SpecError(f"supply.temp_min: {tmin:g} degC is below EVAS's coldest corner "
                        f"{r.lo:g} degC ({r.why})")
    if tmax > r.hi + TOL_CMP * abs(r.hi):
        raise SpecError(f"supply.temp_max: {tmax:g} degC is above EVAS's hottest corner "
                        f"{r.hi:g} degC ({r.why})")


def _k(t) -> None:
    r = RANGES["k"]
    kmin, kmax = _num("tuning.k_min", t.k_min), _num("tuning.k_max", t.k_max)
    if kmin < r.lo * (1 - TOL_CMP):
        raise SpecError(f"tuning.k_min: {kmin:g} is below the conveyor's k range "
                        f"{r.lo:g}..{r.hi:g} ({r.why})")
    if kmax > r.hi * (1 + TOL_CMP):
        raise SpecError(f"tuning.k_max: {kmax:g} is above the conveyor's k range "
                        f"{r.lo:g}..{r.hi:g} ({r.why})")


def _bandwidth(field: str, q: float, f: float, what: str) -> None:
    need = needed_conveyor_bw(q, f)
    if not math.isfinite(need) or need > CONVEYOR_BW_HZ * (1 + TOL_CMP):
        raise SpecError(
            f"{field}: {what} needs conveyor bandwidth >= {_fmt(need, 'Hz')} "
            f"(2*Q*f/{EXCESS_PHASE_MAX:.2f}: excess-phase Q rise 2*Q*f/f_bw = "
            f"{2 * q * f / CONVEYOR_BW_HZ:.2f} against {EXCESS_PHASE_MAX:.2f}, the most EVAS's "
            f"compensated section is measured to carry); EVAS's conveyor reaches "
            f"{_fmt(CONVEYOR_BW_HZ, 'Hz')} (slow corner)")


def _current(spec) -> None:
    i = _num("budget.conveyor_current", spec.budget.conveyor_current)
    if i < CONVEYOR_CURRENT_A * (1 - TOL_CMP):
        raise SpecError(
            f"budget.conveyor_current: {_fmt(i, 'A')} is below what one EVAS conveyor draws, "
            f"{_fmt(CONVEYOR_CURRENT_A, 'A')} (measured worst: fast corner, k = 2; hand count "
            f"{_fmt(analysis.I_CONVEYOR_K2, 'A')})")


def _cap_area_mm2(el: dict) -> float:
    return sum(el["geometry"][n]["area"] for n in ("C1", "C2")) * 1e6


def _area(spec, cap_mm2: float, n_sections: int, cap_text: str) -> None:
    a = _num("budget.area", spec.budget.area) * 1e6   # mm2
    n = CONVEYORS_PER_SECTION * n_sections
    need = cap_mm2 + n * CONVEYOR_AREA_MM2
    if not math.isfinite(need) or a < need * (1 - TOL_CMP):
        raise SpecError(
            f"budget.area: {a:.4g} mm2 is below the capacitors alone {cap_mm2:.4g} mm2 "
            f"({cap_text} at {analysis.C_CMIM * 1e15:g} fF/um2) plus {n} conveyors "
            f"{n * CONVEYOR_AREA_MM2:.3g} mm2 (hand floor {CONVEYOR_AREA_MM2:g} mm2 each) "
            f"= {need:.4g} mm2")


# ---------------------------------------------------------------- per kind

def _biquad(spec) -> None:
    _supply(spec)
    s, t = spec.section, spec.tuning
    f0 = _range("section.f0", s.f0, "biquad_f0")
    q = _range("section.q", s.q, "q")
    fmin = _range("tuning.f0_min", t.f0_min, "biquad_f0")
    fmax = _range("tuning.f0_max", t.f0_max, "biquad_f0")
    span = fmax / fmin
    if span > RANGES["tuning_span"].hi * (1 + TOL_CMP):
        raise SpecError(f"tuning.f0_max: span f0_max/f0_min = {span:.2f} exceeds "
                        f"x{RANGES['tuning_span'].hi:g} (bound held to 1 %; "
                        f"{RANGES['tuning_span'].why})")
    _k(t)
    _bandwidth("section.f0", q, max(f0, fmax),
               f"Q {q:.4g} tuned up to f0_max {_fmt(fmax, 'Hz')}")
    _current(spec)
    el = analysis.section_elements(f0, q, s.gains.model_dump(), s.response, s.fz)
    c = el["C"]["C1"] + el["C"]["C2"]
    _area(spec, _cap_area_mm2(el), 1, f"C1 + C2 = {_fmt(c, 'F')}")


def _cascade(spec) -> None:
    _supply(spec)
    secs = list(spec.sections)
    r = RANGES["sections"]
    if len(secs) > r.hi:
        raise SpecError(f"sections: {len(secs)} sections; EVAS sizes at most {r.hi:g} "
                        f"({r.why})")
    for i, s in enumerate(secs):
        if s.response not in CASCADE_RESPONSES:
            raise SpecError(f"sections.{i}.response: {s.response!r} is not a cascade section "
                            f"EVAS sizes (lp, lpnotch, bp)")
        _range(f"sections.{i}.fp", s.fp, "f0")
        _range(f"sections.{i}.qp", s.qp, "q")
    t = spec.tuning
    _range("tuning.f0_min", t.f0_min, "f0")
    _range("tuning.f0_max", t.f0_max, "f0")
    _k(t)
    for i, s in enumerate(secs):
        _bandwidth(f"sections.{i}.fp", float(s.qp), float(s.fp),
                   f"section {i} pole {_fmt(s.fp, 'Hz')} at Q {s.qp:.4g}")
    _current(spec)
    cap, c = 0.0, 0.0
    for s in secs:
        el = analysis.section_elements(s.fp, s.qp, {"lp": 1.0}, s.response, s.fz)
        cap += _cap_area_mm2(el)
        c += el["C"]["C1"] + el["C"]["C2"]
    _area(spec, cap, len(secs), f"C1 + C2 of {len(secs)} sections = {_fmt(c, 'F')}")


def _sh(spec) -> None:
    _supply(spec)
    fs = _range("sample_rate", spec.sample_rate, "sample_rate")
    ch = _range("hold_cap", spec.hold_cap, "hold_cap")
    sfdr = _range("sfdr", spec.sfdr, "sfdr")
    vmin, vmax = _num("input_min", spec.input_min), _num("input_max", spec.input_max)
    floor = _num("supply.vdd_floor", spec.supply.vdd_floor)
    if vmin < 0:
        raise SpecError(f"input_min: {_fmt(vmin, 'V')} is below ground (vss = 0 V)")
    if vmax > floor:
        raise SpecError(f"input_max: {_fmt(vmax, 'V')} is above the supply floor "
                        f"{_fmt(floor, 'V')}")
    span = vmax - vmin
    if not span > 0:
        raise SpecError(f"input_min: must be below input_max ({_fmt(vmin, 'V')} >= {_fmt(vmax, 'V')})")
    tmax = _num("supply.temp_max", spec.supply.temp_max)
    h = analysis.sh(fs, ch, sfdr, _num("source_impedance", spec.source_impedance), span, tmax)
    ktc = h["ktc_noise_V"]
    allowed = span / (2 * math.sqrt(2)) / 10 ** (sfdr / 20)
    if ktc > allowed * (1 + TOL_CMP):
        c_need = analysis.K_B * (tmax + 273.15) / allowed ** 2
        raise SpecError(
            f"hold_cap: kT/C noise {ktc * 1e6:.1f} uV rms at {tmax:g} degC with {_fmt(ch, 'F')} "
            f"exceeds {allowed * 1e6:.1f} uV rms, the rms of the {_fmt(span, 'V')}pp full-scale "
            f"sine over {sfdr:g} dB SFDR; needs hold_cap >= {_fmt(c_need, 'F')}")
    a = _num("budget.area", spec.budget.area) * 1e6
    cap = analysis.cmim_geometry(ch)["area"] * 1e6
    if a < cap * (1 - TOL_CMP):
        raise SpecError(f"budget.area: {a:.4g} mm2 is below the hold capacitor alone "
                        f"{cap:.4g} mm2 ({_fmt(ch, 'F')} at {analysis.C_CMIM * 1e15:g} fF/um2)")
