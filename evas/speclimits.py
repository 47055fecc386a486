"""Limits computed from the user's spec (issue 20 item 2).

specs/limits.yaml is the one spec table. Its fixed min/max are the worked examples'
(specs/biquad_1mhz.yaml, specs/video_4th.yaml, specs/sh_20msps.yaml) and stay locked by
specs/limits.lock. A row whose limit depends on the spec's numbers also carries a
written `rule:` that computes the limit from any spec of that kind:

    rule: {min: "f0 * (1 - 0.02)", max: "f0 * (1 + 0.02)", sig: 3,
           why: "...", brief: "f0 is {f0} MHz"}

min/max are expressions in the row's own unit over the named quantities of the spec
(`quantities`); a rule gives exactly the bounds the fixed row has. `sig` rounds the result
to that many significant digits (half up, on the decimal value: 0.6075 -> 0.608); `why`
is the reasoning; `brief` is the row's brief for the user's spec, each `{expression}` in
it filled in (4 significant digits). Expressions are parsed with `ast` and evaluated
here: numbers, names, + - * / **, unary minus, parentheses and the functions sqrt, log10,
ceil, floor, min, max, abs; anything else raises RuleError. Rows without a rule (invariant
percentages, THD 2 %, mc_yield 90 %, the kit rating, every mirror/eccii row) keep
their fixed limit for every spec.

API
    quantities(spec) -> dict[str, float]     named quantities, display units (QUANTITY_UNITS)
    BLOCK_OF_KIND                            spec kind -> block of specs/limits.yaml
    rows_for(spec) -> (rows, omitted)        rows: list[limits.Row] of the spec's block,
                                             every rule applied (dataclasses.replace of the
                                             fixed Row: min/max, brief '... (spec)', reason
                                             'computed from spec NAME: ...'), table order;
                                             omitted: list[(parameter, why)] of rows that do
                                             not apply to the spec (an unused output, no
                                             notch, fewer sections) and of the spec's
                                             quantities the table has no row for
    is_worked_example(spec) -> bool          the spec is a worked example (name and every
                                             validated value equal to the file in specs/)
    evaluate(expr, q) -> float               one rule expression (RuleError on anything else)
    names(expr) -> set[str]                  quantity names an expression uses
    round_sig(x, sig) -> float               half-up rounding to sig significant digits
    check_rule(row)                          structure of a row's rule (RuleError)
    apply_rule(row, q, spec_name) -> Row     one row with its rule applied

Quantities per spec kind (units in QUANTITY_UNITS):
    biquad   f0, f0_min, f0_max [MHz], q, lp, bp, hp, k_min, k_max, conveyor_current [uA],
             area [mm2], n_conv = 8
    cascade  fp1, qp1, fz1 (only when section 1 has a notch zero), fp2, qp2, ... per
             section in order [MHz], dc_gain, conveyor_current [uA], area [mm2],
             n_conv = 8 * number of sections
    sh       fs [Hz], C_hold [F], sfdr [dB], span = input_max - input_min, input_min,
             input_max, vdd [V], R_source [Ohm], T_max [K], conveyor_current [uA],
             area [mm2], kB [J/K], pi
"""
from __future__ import annotations

import ast
import dataclasses
import math
import re
from decimal import ROUND_HALF_UP, Decimal
from functools import lru_cache

from . import ROOT, limits

BLOCK_OF_KIND = {"biquad": "biquad", "cascade": "video4", "sh": "sh"}
KIND_OF_BLOCK = {b: k for k, b in BLOCK_OF_KIND.items()}
WORKED = {"biquad": ROOT / "specs" / "biquad_1mhz.yaml",
          "cascade": ROOT / "specs" / "video_4th.yaml",
          "sh": ROOT / "specs" / "sh_20msps.yaml"}
CONVEYORS_PER_SECTION = 8

QUANTITY_UNITS = {
    "biquad": {"f0": "MHz", "q": "", "lp": "", "bp": "", "hp": "", "f0_min": "MHz",
               "f0_max": "MHz", "k_min": "", "k_max": "", "conveyor_current": "uA",
               "area": "mm2", "n_conv": ""},
    "cascade": {"dc_gain": "", "conveyor_current": "uA", "area": "mm2", "n_conv": ""},
    "sh": {"fs": "Hz", "C_hold": "F", "sfdr": "dB", "span": "V", "input_min": "V",
           "input_max": "V", "vdd": "V", "R_source": "Ohm", "T_max": "K",
           "conveyor_current": "uA", "area": "mm2", "kB": "J/K", "pi": ""},
}
# cascade per-section quantities: fp<i> [MHz], qp<i>, fz<i> [MHz], i = 1, 2, ...
_SECTION_NAME = re.compile(r"(fp|qp|fz)([1-9][0-9]*)")

FUNCTIONS = {"sqrt": math.sqrt, "log10": math.log10, "ceil": math.ceil, "floor": math.floor,
             "min": min, "max": max, "abs": abs}
_BINOPS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b,
           ast.Mult: lambda a, b: a * b, ast.Div: lambda a, b: a / b,
           ast.Pow: lambda a, b: a ** b}
MAX_EXPR = 400
RULE_KEYS = {"min", "max", "sig", "why", "brief"}
KB = 1.380649e-23


class RuleError(ValueError):
    """A rule that is not a plain arithmetic expression over known quantities, or that
    does not evaluate to a finite number."""


class MissingQuantity(RuleError):
    """The rule names a quantity this spec does not have (e.g. fz1 without a notch)."""

    def __init__(self, name: str):
        super().__init__(f"the spec has no {name}")
        self.name = name


# ---------------------------------------------------------------- expressions

def _parse(expr) -> ast.Expression:
    if isinstance(expr, bool) or not isinstance(expr, (str, int, float)):
        raise RuleError(f"rule: expression must be a string, got {expr!r}")
    text = str(expr)
    if len(text) > MAX_EXPR:
        raise RuleError(f"rule: expression longer than {MAX_EXPR} characters")
    try:
        tree = ast.parse(text, mode="eval")
    except (SyntaxError, ValueError, RecursionError) as e:
        raise RuleError(f"rule: cannot parse {text!r} ({e.__class__.__name__})") from None
    for node in ast.walk(tree):
        if isinstance(node, (ast.Expression, ast.Load)) or type(node) in _BINOPS:
            continue
        if isinstance(node, ast.BinOp):
            if type(node.op) not in _BINOPS:
                raise RuleError(f"rule: operator {type(node.op).__name__} not allowed in {text!r}")
        elif isinstance(node, ast.UnaryOp):
            if not isinstance(node.op, ast.USub):
                raise RuleError(f"rule: unary {type(node.op).__name__} not allowed in {text!r}")
        elif isinstance(node, ast.USub):
            pass
        elif isinstance(node, ast.Constant):
            if isinstance(node.value, bool) or not isinstance(node.value, (int, float)):
                raise RuleError(f"rule: constant {node.value!r} not allowed in {text!r}")
        elif isinstance(node, ast.Call):
            if (not isinstance(node.func, ast.Name) or node.func.id not in FUNCTIONS
                    or node.keywords or not node.args
                    or any(isinstance(a, ast.Starred) for a in node.args)):
                raise RuleError(f"rule: call not allowed in {text!r} "
                                f"(functions: {', '.join(FUNCTIONS)})")
        elif isinstance(node, ast.Name):
            if node.id.startswith("_"):
                raise RuleError(f"rule: name {node.id!r} not allowed in {text!r}")
        else:
            raise RuleError(f"rule: {type(node).__name__} not allowed in {text!r}")
    return tree


def _names(tree) -> set[str]:
    funcs = {id(n.func) for n in ast.walk(tree) if isinstance(n, ast.Call)}
    return {n.id for n in ast.walk(tree) if isinstance(n, ast.Name) and id(n) not in funcs}


def names(expr) -> set[str]:
    """The quantity names an expression uses (function names excluded)."""
    return _names(_parse(expr))


def _eval(node, q):
    if isinstance(node, ast.Expression):
        return _eval(node.body, q)
    if isinstance(node, ast.Constant):
        return float(node.value)
    if isinstance(node, ast.Name):
        if node.id in FUNCTIONS:
            raise RuleError(f"rule: function {node.id!r} used as a value")
        if node.id not in q:
            raise MissingQuantity(node.id)
        return float(q[node.id])
    if isinstance(node, ast.UnaryOp):
        return -_eval(node.operand, q)
    if isinstance(node, ast.BinOp):
        x = _BINOPS[type(node.op)](_eval(node.left, q), _eval(node.right, q))
    elif isinstance(node, ast.Call):
        x = FUNCTIONS[node.func.id](*[_eval(a, q) for a in node.args])
    else:  # refused by _parse already
        raise RuleError(f"rule: {type(node).__name__} not allowed")
    if isinstance(x, complex) or not math.isfinite(x):
        raise RuleError(f"rule: not a finite real number ({x!r})")
    return float(x)


def evaluate(expr, q: dict[str, float]) -> float:
    """Value of one rule expression over the quantities q (RuleError on anything but
    plain arithmetic; MissingQuantity when it names a quantity q lacks)."""
    tree = _parse(expr)
    try:
        return _eval(tree, q)
    except RuleError:
        raise
    except (ArithmeticError, ValueError, TypeError, RecursionError) as e:
        raise RuleError(f"rule: {expr!r} does not evaluate ({e.__class__.__name__}: {e})") from None


def round_sig(x: float, sig: int | None) -> float:
    """x to `sig` significant digits, half up on its decimal value (None: 12 digits, which
    only strips binary noise such as 0.7425000000000002)."""
    d = Decimal(f"{x:.12g}")
    if sig is None or d == 0:
        return float(d)
    step = Decimal(1).scaleb(d.adjusted() - int(sig) + 1)
    return float(d.quantize(step, rounding=ROUND_HALF_UP))


# ---------------------------------------------------------------- quantities of a spec

def _c(x: float) -> float:
    return float(f"{x:.12g}")


def quantities(spec) -> dict[str, float]:
    """The named quantities a rule may use, in display units (QUANTITY_UNITS)."""
    b = {"conveyor_current": _c(spec.budget.conveyor_current * 1e6),
         "area": _c(spec.budget.area * 1e6)}
    if spec.kind == "biquad":
        s, t = spec.section, spec.tuning
        return {"f0": _c(s.f0 / 1e6), "q": _c(s.q), "lp": _c(s.gains.lp),
                "bp": _c(s.gains.bp), "hp": _c(s.gains.hp),
                "f0_min": _c(t.f0_min / 1e6), "f0_max": _c(t.f0_max / 1e6),
                "k_min": _c(t.k_min), "k_max": _c(t.k_max), **b,
                "n_conv": float(CONVEYORS_PER_SECTION)}
    if spec.kind == "cascade":
        q = {}
        for i, s in enumerate(spec.sections, 1):
            q[f"fp{i}"] = _c(s.fp / 1e6)
            q[f"qp{i}"] = _c(s.qp)
            if s.fz is not None:
                q[f"fz{i}"] = _c(s.fz / 1e6)
        return {**q, "dc_gain": _c(spec.dc_gain), **b,
                "n_conv": float(CONVEYORS_PER_SECTION * len(spec.sections))}
    if spec.kind == "sh":
        return {"fs": _c(spec.sample_rate), "C_hold": _c(spec.hold_cap), "sfdr": _c(spec.sfdr),
                "span": _c(spec.input_max - spec.input_min), "input_min": _c(spec.input_min),
                "input_max": _c(spec.input_max), "vdd": _c(spec.supply.vdd),
                "R_source": _c(spec.source_impedance),
                "T_max": _c(spec.supply.temp_max + 273.15), **b, "kB": KB, "pi": math.pi}
    raise RuleError(f"kind: no quantities for spec kind {spec.kind!r}")


def known(kind: str, name: str) -> bool:
    """A quantity some spec of this kind can provide (a rule naming anything else is an
    error in the table, not a row that does not apply)."""
    if name in QUANTITY_UNITS.get(kind, {}):
        return True
    return kind == "cascade" and _SECTION_NAME.fullmatch(name) is not None


# ---------------------------------------------------------------- rules

def check_rule(row: limits.Row) -> None:
    """The rule of a row is well formed: known keys, exactly the bounds the fixed row has,
    parseable expressions over known quantities, a reason."""
    r, where = row.rule, f"{row.block}.{row.parameter}"
    if r is None:
        return
    if not isinstance(r, dict):
        raise RuleError(f"{where}: rule must be a mapping")
    extra = set(r) - RULE_KEYS
    if extra:
        raise RuleError(f"{where}: rule: unknown key {sorted(extra)[0]!r} (keys: {', '.join(sorted(RULE_KEYS))})")
    for bound in ("min", "max"):
        if (r.get(bound) is None) != (getattr(row, bound) is None):
            raise RuleError(f"{where}: rule gives {bound} {'but' if r.get(bound) is not None else 'and'} "
                            f"the fixed row has {'none' if getattr(row, bound) is None else 'one'}")
    if r.get("sig") is not None and (isinstance(r["sig"], bool) or not isinstance(r["sig"], int)
                                     or not 1 <= r["sig"] <= 12):
        raise RuleError(f"{where}: rule: sig must be an integer 1..12")
    if not str(r.get("why") or "").strip():
        raise RuleError(f"{where}: rule: why (the reasoning) is required")
    kind = KIND_OF_BLOCK.get(row.block)
    if kind is None:
        raise RuleError(f"{where}: rule on a block no spec kind sizes")
    for e in rule_expressions(row):
        for n in names(e):
            if not known(kind, n):
                raise RuleError(f"{where}: rule names {n!r}, not a quantity of a {kind} spec")


def rule_expressions(row: limits.Row) -> list[str]:
    """Every expression of a row's rule: min, max and the {...} of its brief."""
    r = row.rule or {}
    out = [str(r[b]) for b in ("min", "max") if r.get(b) is not None]
    return out + re.findall(r"\{([^{}]+)\}", str(r.get("brief") or ""))


def _fill(template: str, q) -> str:
    return re.sub(r"\{([^{}]+)\}", lambda m: f"{evaluate(m.group(1), q):.4g}", template)


def apply_rule(row: limits.Row, q: dict[str, float], spec_name: str) -> limits.Row:
    """The row with its limit computed from the quantities q (MissingQuantity when the
    spec lacks one the rule needs)."""
    check_rule(row)
    r = row.rule
    if not r:
        return row
    sig = r.get("sig")
    lim = {b: (round_sig(evaluate(r[b], q), sig) if r.get(b) is not None else None)
           for b in ("min", "max")}
    if lim["min"] is not None and lim["max"] is not None and lim["min"] > lim["max"]:
        raise RuleError(f"{row.block}.{row.parameter}: rule gives min {lim['min']:g} above max {lim['max']:g}")
    brief = f"{_fill(str(r['brief']), q)} (spec)" if r.get("brief") else row.brief
    exprs = ", ".join(f"{b} = {r[b]}" for b in ("min", "max") if r.get(b) is not None)
    digits = f", {sig} significant digits" if sig else ""
    reason = f"computed from spec {spec_name} ({exprs}{digits}): {str(r['why']).strip()}"
    return dataclasses.replace(row, min=lim["min"], max=lim["max"], brief=brief, reason=reason)


# ---------------------------------------------------------------- which rows apply

def _biquad_omit(param: str, q) -> str | None:
    unused = {x: f"the {x.upper()} output is unused (section.gains.{x} = 0)" for x in ("lp", "bp", "hp")}
    if param in ("lp_gain", "lp_gain_pex", "lp_gain_read", "lp_gain_untrimmed",
                 "lp_rejection_10f0") and q["lp"] == 0:
        return unused["lp"]
    if param == "dr_lp" and q["lp"] == 0:
        return unused["lp"] + "; the row measures the LP output's noise and signal"
    if param in ("bp_gain", "bp_gain_read") and q["bp"] == 0:
        return unused["bp"]
    if param in ("hp_gain", "hp_gain_read") and q["hp"] == 0:
        return unused["hp"]
    for bus, out in (("ka0", "lp"), ("ka1", "bp"), ("ka2", "hp")):
        if param == f"{bus}_code" and q[out] == 0:
            return unused[out] + f"; its gain DAC ({bus}) is not built"
    if param in ("thd", "thd_f0", "thd_fmax") and q["lp"] == 0:
        return (unused["lp"] + "; the row measures THD on the LP output current, and moving it "
                "to another output is a change of its locked measurement definition")
    if param == "notch_depth":
        if q["lp"] == 0 or q["hp"] == 0:
            return "the LP+HP notch needs both outputs; " + unused["lp" if q["lp"] == 0 else "hp"]
        ratio = math.sqrt(q["lp"] / q["hp"])
        if not 0.5 <= ratio <= 2.0:
            return (f"the LP+HP notch sits at f0 sqrt(lp/hp) = {ratio:.3g} f0, outside the "
                    "0.5-2 f0 window the row measures")
    return None


def _cascade_omit(param: str, spec, q) -> str | None:
    not_lp = [f"section {i} is {s.response}" for i, s in enumerate(spec.sections, 1)
              if s.response not in ("lp", "lpnotch")]
    if param == "dc_gain" and not_lp:
        return f"{not_lp[0]}: the cascade passes no DC, there is no DC gain to hold"
    if param == "notch_depth":
        if "fz1" not in q:
            return "the row measures the depth at fZ1 and section 1 of the spec has no notch zero (fz)"
        if not_lp:
            return f"the row measures the depth below DC and {not_lp[0]} (no DC response)"
    return None


def _missing_why(name: str, spec) -> str:
    m = _SECTION_NAME.fullmatch(name)
    if spec.kind == "cascade" and m:
        i = int(m.group(2))
        if i > len(spec.sections):
            return f"the spec has {len(spec.sections)} section(s), no section {i}"
        if m.group(1) == "fz":
            return f"section {i} of the spec has no notch zero (fz)"
    return f"the spec has no {name}"


def rows_for(spec) -> tuple[list[limits.Row], list[tuple[str, str]]]:
    """(rows, omitted) of the spec's block: rows with every rule applied, in table order;
    omitted = [(parameter, why)] for rows that do not apply to this spec and for the
    spec's section quantities that no row of the table checks."""
    block = BLOCK_OF_KIND[spec.kind]
    q = quantities(spec)
    rows, omitted = [], []
    for row in limits.rows_for(block):
        check_rule(row)
        why = (_biquad_omit(row.parameter, q) if spec.kind == "biquad"
               else _cascade_omit(row.parameter, spec, q) if spec.kind == "cascade" else None)
        if why is None and row.rule:
            try:
                row = apply_rule(row, q, spec.name)
            except MissingQuantity as e:
                why = _missing_why(e.name, spec)
        if why is None:
            rows.append(row)
        else:
            omitted.append((row.parameter, why))
    if spec.kind == "cascade":
        have = {n for r in limits.rows_for(block) for e in rule_expressions(r) for n in names(e)}
        for name in q:
            if _SECTION_NAME.fullmatch(name) and name not in have:
                omitted.append((name, f"no row of block {block} checks {name}: the table has "
                                      "rows for sections 1 and 2 only, so it is not checked"))
    return rows, omitted


# ---------------------------------------------------------------- worked examples

@lru_cache
def _worked_dump(kind: str) -> dict:
    from . import spec as specmod
    return specmod.load(WORKED[kind]).model_dump()


def is_worked_example(spec) -> bool:
    """True when the spec is the worked example of its kind: same name and every
    validated value (SI) equal to the file in specs/, so the fixed table applies."""
    path = WORKED.get(spec.kind)
    if path is None or spec.name != path.stem:
        return False
    return spec.model_dump() == _worked_dump(spec.kind)
