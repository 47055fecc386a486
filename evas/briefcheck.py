"""The brief's own words held against the spec table, the specs and the corner set.

Every figure is read from the user's brief by a regular expression (FIGURES below), not
typed in here: a pattern that no longer matches is itself a problem. problems() then
compares those figures with

* specs/limits.yaml  the limit value, unit and direction (which side is bounded) of the
                     rows that carry a figure of the brief, and the figure quoted in the
                     row's `brief` column (read with yaml.safe_load, not evas.limits);
* specs/*.yaml       the worked biquad, S/H and video-cascade specs (through evas.spec);
* specs/corners.yaml the corner pairs, supplies, temperatures, the Monte Carlo set, the
                     short form and the post-layout section;
* the kit            every library section corners.yaml names exists as `.LIB <name>` in
                     the kit's corner libraries (the ones the brief names).

One line per disagreement; an empty list is agreement. Every path is a parameter so the
tests can hand in temporary copies with a planted fault.

    python -m evas.briefcheck        prints the problems, exit 1 if there are any"""
from __future__ import annotations

import math
import os
import re
import sys
from pathlib import Path

import yaml

from . import ROOT

KIT = "ihp-sg13g2"
# Conveyors in one second-order section (evas.speclimits.CONVEYORS_PER_SECTION; the
# brief budgets current per conveyor, the table's block rows hold n_conv times it).
CONVEYORS_PER_SECTION = 8
# Suffix evas.corners.mc_corner() appends to the monte_carlo base sections (mismatch MC).
MC_SUFFIX = "_mismatch"
# Nominal temperature of the typical corner (the kit's nominal models, 27 degC).
TT_TEMP = 27.0
# The corner pairs of the brief's "tt and at least two extreme corners": typical, and
# the two 1/RC and MOS extremes (slow = slow MOS, high R, high C; fast the reverse).
PAIRS = {"tt": ("mos_tt", "res_typ", "cap_typ"),
         "slow": ("mos_ss", "res_wcs", "cap_wcs"),
         "fast": ("mos_ff", "res_bcs", "cap_bcs")}
SHORT_FORM = ["tt", "slow", "fast"]

SPEC_FILES = {"biquad": "biquad_1mhz.yaml", "sh": "sh_20msps.yaml", "video": "video_4th.yaml"}

NUM = r"([-+]?\d+(?:\.\d+)?)"
_N = "(?:" + NUM[1:-1] + ")"           # the same number, not captured
_WORDS = {"one": 1, "two": 2, "three": 3, "four": 4, "five": 5}

# key: (pattern over the brief's text, whitespace collapsed; what it reads). Each group
# captures a number, except `kit`, `libs` and `extreme`.
FIGURES: dict[str, tuple[str, str]] = {
    "kit": (r"\bPDK=([A-Za-z0-9_.-]*[A-Za-z0-9])", "the process kit (PDK=...)"),
    "libs": (r"corners from (\w+), (\w+) and (\w+)\.lib", "the kit's corner libraries"),
    "supply": (rf"Starting spec, at {NUM} V\b", "the supply (Starting spec, at ... V)"),
    "floor": (rf"low-voltage floor of {NUM} V\b", "the supply floor"),
    "mc_runs": (r"\b(\d+) fixed-seed runs\b", "the CI Monte Carlo run count"),
    "extreme": (r"at tt and at least (\w+) extreme corners", "the extreme corner count"),
    "k_steps": (rf"across k = {NUM}, {NUM} and {NUM}\b", "the k steps of the conveyor gain"),
    "worked": (rf"worked {NUM} MHz, Q = {NUM} section", "the worked section's f0 and Q"),
    "video": (rf"fP1 {NUM} MHz, QP1 {NUM}, fZ1 {NUM} MHz, fP2 {NUM} MHz and QP2 {NUM}\b",
              "the video cascade's poles and zero"),
    "conveyor_current": (rf"each conveyor draws at most {NUM} uA", "the conveyor current"),
    "k_range": (rf"k is tunable from {NUM} to {NUM}\b", "the k range"),
    "gain_err": (rf"gain error within {NUM} ?%", "the conveyor gain error"),
    "f0": (rf"f0 is {NUM} MHz", "f0"),
    "tuning": (rf"f0 is {_N} MHz, tunable from {NUM} to {NUM} MHz", "the f0 tuning range"),
    "thd": (rf"THD stays below {NUM} ?%", "the THD limit"),
    "rate": (rf"S/H runs at {NUM} MS/s", "the S/H sample rate"),
    "hold": (rf"with a {NUM} pF hold", "the hold capacitance"),
    "noise": (rf"gives {NUM} uV rms kT/C noise", "the kT/C noise"),
    "sfdr": (rf"SFDR of at least {NUM} dB", "the SFDR floor"),
    "area": (rf"section fits in {NUM} mm2", "the area budget"),
}
TEXT_KEYS = ("kit", "libs", "extreme")


def default_brief() -> Path:
    env = os.environ.get("EVAS_BRIEF")
    return Path(env) if env else ROOT.parent / "shared" / "references" / "brief.md"


def default_kit_models() -> Path:
    from . import pdk_root
    return (pdk_root() / KIT / "libs.tech" / "ngspice"
            / "models")


def figures(text: str) -> tuple[dict[str, tuple], list[str]]:
    """The brief's figures by FIGURES; a pattern that does not match is a problem."""
    flat = " ".join(text.split())
    out: dict[str, tuple] = {}
    probs: list[str] = []
    for key, (pat, what) in FIGURES.items():
        m = re.search(pat, flat)
        if not m:
            probs.append(f"brief: cannot read {what} (pattern {pat!r} does not match)")
            continue
        if key in TEXT_KEYS:
            out[key] = m.groups()
        else:
            out[key] = tuple(float(g) for g in m.groups())
    if "extreme" in out:
        w = out["extreme"][0].lower()
        n = _WORDS.get(w, int(w) if w.isdigit() else None)
        if n is None:
            probs.append(f"brief: cannot read the extreme corner count {w!r}")
            del out["extreme"]
        else:
            out["extreme"] = (n,)
    return out, probs


def _g(x) -> str:
    return f"{x:g}" if isinstance(x, (int, float)) and not isinstance(x, bool) else repr(x)


def _shown(x, unit: str) -> str:
    v = "null" if x is None else _g(x)
    return f"{v} {unit}" if unit else v


def _close(a, b) -> bool:
    return (isinstance(a, (int, float)) and not isinstance(a, bool)
            and math.isclose(float(a), float(b), rel_tol=1e-9))


def _numbers(text) -> list[float]:
    return [float(x) for x in re.findall(NUM, str(text or ""))]


def _kname(k: float) -> str:
    """Row-name form of a k step: 0.5 -> k0p5, 1 -> k1, 2 -> k2."""
    return "k" + _g(k).replace(".", "p")


def _kvalue(name: str) -> float | None:
    m = re.fullmatch(r"k(\d+)(?:p(\d+))?", name)
    return None if not m else float(m.group(1) + ("." + m.group(2) if m.group(2) else ""))


def _load_yaml(path: Path, what: str, probs: list[str]):
    try:
        # the safe loader (C implementation when PyYAML has it: limits.yaml is large)
        data = yaml.load(Path(path).read_text(), Loader=getattr(yaml, "CSafeLoader", yaml.SafeLoader))
    except OSError as e:
        probs.append(f"{what}: cannot read {path} ({e.strerror or e})")
        return None
    except yaml.YAMLError as e:
        probs.append(f"{what}: not valid YAML ({str(e).splitlines()[0]})")
        return None
    if not isinstance(data, dict):
        probs.append(f"{what}: top level is not a mapping")
        return None
    return data


# ------------------------------------------------------------------ limits.yaml
class _Table:
    def __init__(self, data: dict, probs: list[str]):
        self.probs = probs
        self.rows: dict[tuple[str, str], dict] = {}
        for r in data.get("rows") or []:
            if not isinstance(r, dict):
                continue
            key = (str(r.get("block")), str(r.get("parameter")))
            if key in self.rows:
                probs.append(f"limits.yaml {key[0]}.{key[1]}: row appears twice")
            self.rows[key] = r

    def row(self, block: str, param: str) -> dict | None:
        r = self.rows.get((block, param))
        if r is None:
            self.probs.append(f"limits.yaml {block}.{param}: row missing (the brief's figure "
                              "needs it)")
        return r

    def bound(self, block: str, param: str, side: str, value: float, unit: str, says: str,
              corners: str | None = None, quote: float | None = None) -> None:
        """Row block.param is one-sided at `side` = value in `unit` (the other side null),
        optionally at `corners`, and its brief column quotes `quote`."""
        r = self.row(block, param)
        if r is None:
            return
        name = f"limits.yaml {block}.{param}"
        other = "min" if side == "max" else "max"
        if not _close(r.get(side), value):
            self.probs.append(f"{name}: {side} {_shown(r.get(side), r.get('unit', ''))}, the "
                              f"brief says {says}: {side} {_shown(value, unit)}")
        if r.get(other) is not None:
            self.probs.append(f"{name}: {other} {_g(r.get(other))} set; the brief's {says} "
                              f"bounds only the {side} ({other} null)")
        self.unit(r, name, unit)
        if corners is not None and r.get("corners", "form") != corners:
            self.probs.append(f"{name}: corners {r.get('corners', 'form')!r}, must be {corners!r}")
        if quote is not None:
            self.quotes(r, name, quote)

    def unit(self, r: dict, name: str, unit: str) -> None:
        if str(r.get("unit", "")) != unit:
            self.probs.append(f"{name}: unit {r.get('unit', '')!r}, the brief's figure is in {unit!r}")

    def quotes(self, r: dict, name: str, value: float) -> None:
        if not any(_close(x, value) for x in _numbers(r.get("brief"))):
            self.probs.append(f"{name}: brief column {r.get('brief')!r} does not quote the "
                              f"brief's {_g(value)}")


def _check_limits(t: _Table, fig: dict, n_video_sections: int | None) -> None:
    p = t.probs
    if "conveyor_current" in fig:
        i = fig["conveyor_current"][0]
        t.bound("eccii", "supply_current", "max", i, "uA", f"each conveyor at most {_g(i)} uA",
                quote=i)
        n = CONVEYORS_PER_SECTION
        t.bound("biquad", "supply_current", "max", n * i, "uA",
                f"{n} conveyors at {_g(i)} uA", quote=i)
        if n_video_sections is not None:
            n = CONVEYORS_PER_SECTION * n_video_sections
            t.bound("video4", "supply_current", "max", n * i, "uA",
                    f"{n} conveyors at {_g(i)} uA", quote=i)

    # conveyor gain error at each k step: the rows are named by k, the steps are the
    # brief's (ends of the k range and the middle)
    if "k_steps" in fig:
        steps = fig["k_steps"]
        if "k_range" in fig:
            lo, hi = fig["k_range"]
            mid = math.sqrt(lo * hi)
            if not (_close(min(steps), lo) and _close(max(steps), hi)
                    and any(_close(k, mid) for k in steps)):
                p.append(f"brief: k steps {', '.join(map(_g, steps))} are not the ends of the k "
                         f"range {_g(lo)}..{_g(hi)} and its middle {_g(mid)}")
        if "gain_err" in fig:
            e = fig["gain_err"][0]
            for prefix, corners in (("gain_err_", None), ("mc_gain_err_", "mc")):
                named = {}
                for (b, par), r in t.rows.items():
                    if b == "eccii" and par.startswith(prefix):
                        k = _kvalue(par[len(prefix):])
                        if k is None or not any(_close(k, s) for s in steps):
                            p.append(f"limits.yaml eccii.{par}: k of the row name is none of "
                                     f"the brief's k = {', '.join(map(_g, steps))}")
                        else:
                            named[par] = (k, r)
                for k in steps:
                    t.bound("eccii", prefix + _kname(k), "max", e, "%",
                            f"gain error within {_g(e)} %", corners=corners, quote=e)
                for par, (k, r) in named.items():
                    said = [float(x) for x in re.findall(r"\bk = " + NUM,
                                                         f"{r.get('measures', '')} {r.get('trim', '')}")]
                    if said and not any(_close(x, k) for x in said):
                        p.append(f"limits.yaml eccii.{par}: measured at k = "
                                 f"{', '.join(map(_g, sorted(set(said))))}, its name says "
                                 f"k = {_g(k)}")

    if "f0" in fig:
        f0 = fig["f0"][0]
        r = t.row("biquad", "f0")
        if r is not None:
            name = "limits.yaml biquad.f0"
            lo, hi = r.get("min"), r.get("max")
            if not all(isinstance(x, (int, float)) for x in (lo, hi)) or not lo <= f0 <= hi:
                p.append(f"{name}: window {_g(lo)}..{_g(hi)} MHz does not contain the brief's "
                         f"f0 {_g(f0)} MHz")
            t.unit(r, name, "MHz")
            if not re.search(rf"(?<![\d.]){re.escape(_g(f0))} ?MHz", str(r.get("brief", ""))):
                p.append(f"{name}: brief column {r.get('brief')!r} does not say {_g(f0)} MHz")
    if "tuning" in fig:
        lo, hi = fig["tuning"]
        t.bound("biquad", "f0_tune_min", "max", lo, "MHz",
                f"tunable from {_g(lo)} MHz (reach at least down to it)", quote=lo)
        t.bound("biquad", "f0_tune_max", "min", hi, "MHz",
                f"tunable to {_g(hi)} MHz (reach at least up to it)", quote=hi)
    if "k_range" in fig:
        lo, hi = fig["k_range"]
        r = t.row("biquad", "kb0_trim")
        if r is not None:
            name = "limits.yaml biquad.kb0_trim"
            if not (_close(r.get("min"), lo) and _close(r.get("max"), hi)):
                p.append(f"{name}: {_g(r.get('min'))}..{_g(r.get('max'))}, the brief's k range "
                         f"is {_g(lo)}..{_g(hi)}")
            t.unit(r, name, "")

    if "thd" in fig:
        d = fig["thd"][0]
        want = {("biquad", "thd"), ("biquad", "thd_f0"), ("biquad", "thd_fmax"),
                ("eccii", "thd"), ("video4", "thd")}
        want |= {k for k in t.rows if k[1].startswith("thd")}
        for b, par in sorted(want):
            t.bound(b, par, "max", d, "%", f"THD below {_g(d)} %", quote=d)

    if "noise" in fig:
        v = fig["noise"][0]
        t.bound("sh", "noise", "max", v, "uV", f"{_g(v)} uV rms kT/C noise", quote=v)
    if "sfdr" in fig:
        s = fig["sfdr"][0]
        t.bound("sh", "sfdr", "min", s, "dB", f"SFDR of at least {_g(s)} dB", quote=s)
        t.bound("sh", "mc_sfdr", "min", s, "dB", f"SFDR of at least {_g(s)} dB", corners="mc",
                quote=s)
    if "area" in fig:
        a = fig["area"][0]
        t.bound("biquad", "area", "max", a, "mm2", f"the section fits in {_g(a)} mm2", quote=a)

    if "mc_runs" in fig:
        n = fig["mc_runs"][0]
        for (b, par), r in sorted(t.rows.items()):
            said = sorted({int(x) for x in re.findall(r"\b(\d+)(?:-run)? fixed-seed",
                                                      f"{r.get('measures', '')} {r.get('reason', '')}")})
            if any(not _close(x, n) for x in said):
                p.append(f"limits.yaml {b}.{par}: names {', '.join(map(str, said))} fixed-seed "
                         f"runs, the brief's are {_g(n)}")


def _check_pex(t: _Table, post_corners) -> None:
    for (b, par), r in sorted(t.rows.items()):
        if not par.endswith("_pex"):
            continue
        name = f"limits.yaml {b}.{par}"
        twin = par[: -len("_pex")]
        if (b, twin) not in t.rows:
            named = [m for m in re.findall(r"\bas ([a-z][a-z0-9_]*)",
                                           f"{r.get('reason', '')} {r.get('measures', '')}")
                     if (b, m) in t.rows and not m.endswith("_pex")]
            twin = named[0] if named else None
        if twin is None:
            t.probs.append(f"{name}: post-layout row without a schematic twin ({b}."
                           f"{par[:-4]} missing, and the row names no other)")
        else:
            c, tc = r.get("corners", "form"), t.rows[(b, twin)].get("corners", "form")
            if c != tc:
                t.probs.append(f"{name}: corners {c!r}, its schematic twin {b}.{twin} runs at "
                               f"{tc!r}")
        if post_corners is not None and r.get("corners", "form") != post_corners:
            t.probs.append(f"{name}: corners {r.get('corners', 'form')!r}, corners.yaml "
                           f"post_layout runs post-layout rows at {post_corners!r}")


# ------------------------------------------------------------------ specs
def _load_spec(path: Path, probs: list[str]):
    from . import spec as _spec
    try:
        return _spec.load(path)
    except _spec.SpecError as e:
        probs.append(f"{Path(path).name}: {e}")
        return None


def _want(probs, where: str, got: float, value: float, unit: str, scale: float, says: str):
    if not _close(got, value * scale):
        probs.append(f"{where}: {_shown(got / scale, unit)}, the brief says {says}: "
                     f"{_shown(value, unit)}")


def _check_supply(probs, name: str, s, fig: dict) -> None:
    if "supply" in fig:
        _want(probs, f"{name} supply.vdd", s.supply.vdd, fig["supply"][0], "V", 1.0, "the supply")
    if "floor" in fig:
        _want(probs, f"{name} supply.vdd_floor", s.supply.vdd_floor, fig["floor"][0], "V", 1.0,
              "the low-voltage floor")
    if "conveyor_current" in fig:
        _want(probs, f"{name} budget.conveyor_current", s.budget.conveyor_current,
              fig["conveyor_current"][0], "uA", 1e-6, "each conveyor at most")


def _check_k(probs, name: str, s, fig: dict) -> None:
    if "k_range" in fig:
        lo, hi = fig["k_range"]
        if not (_close(s.tuning.k_min, lo) and _close(s.tuning.k_max, hi)):
            probs.append(f"{name} tuning.k_min/k_max: {_g(s.tuning.k_min)}..{_g(s.tuning.k_max)}, "
                         f"the brief's k range is {_g(lo)}..{_g(hi)}")


def _check_specs(specs_dir: Path, fig: dict, probs: list[str]) -> dict:
    d = Path(specs_dir)
    out: dict = {}
    bq = _load_spec(d / SPEC_FILES["biquad"], probs)
    if bq is not None:
        n = SPEC_FILES["biquad"]
        out["biquad"] = bq
        if "f0" in fig:
            _want(probs, f"{n} section.f0", bq.section.f0, fig["f0"][0], "MHz", 1e6, "f0")
        if "worked" in fig:
            f0w, q = fig["worked"]
            _want(probs, f"{n} section.f0", bq.section.f0, f0w, "MHz", 1e6, "the worked section")
            _want(probs, f"{n} section.q", bq.section.q, q, "", 1.0, "the worked section's Q")
        if "tuning" in fig:
            lo, hi = fig["tuning"]
            _want(probs, f"{n} tuning.f0_min", bq.tuning.f0_min, lo, "MHz", 1e6, "tunable from")
            _want(probs, f"{n} tuning.f0_max", bq.tuning.f0_max, hi, "MHz", 1e6, "tunable to")
        if "area" in fig:
            _want(probs, f"{n} budget.area", bq.budget.area, fig["area"][0], "mm2", 1e-6,
                  "the section fits in")
        _check_supply(probs, n, bq, fig)
        _check_k(probs, n, bq, fig)
    sh = _load_spec(d / SPEC_FILES["sh"], probs)
    if sh is not None:
        n = SPEC_FILES["sh"]
        out["sh"] = sh
        for key, field, unit, scale, words in (
                ("rate", "sample_rate", "MS/s", 1e6, "the S/H runs at"),
                ("hold", "hold_cap", "pF", 1e-12, "a hold of"),
                ("sfdr", "sfdr", "dB", 1.0, "SFDR of at least")):
            if key in fig:
                _want(probs, f"{n} {field}", getattr(sh, field), fig[key][0], unit, scale, words)
        _check_supply(probs, n, sh, fig)
    vd = _load_spec(d / SPEC_FILES["video"], probs)
    if vd is not None:
        n = SPEC_FILES["video"]
        out["video"] = vd
        if "video" in fig:
            fp1, qp1, fz1, fp2, qp2 = fig["video"]
            secs = vd.sections
            if len(secs) != 2:
                probs.append(f"{n} sections: {len(secs)}, the brief's cascade has 2 "
                             "(LP-notch then LP)")
            else:
                a, b = secs
                if (a.response, b.response) != ("lpnotch", "lp"):
                    probs.append(f"{n} sections: {a.response} then {b.response}, the brief's "
                                 "cascade is lpnotch then lp")
                _want(probs, f"{n} sections.0.fp", a.fp, fp1, "MHz", 1e6, "fP1")
                _want(probs, f"{n} sections.0.qp", a.qp, qp1, "", 1.0, "QP1")
                _want(probs, f"{n} sections.0.fz", a.fz or 0.0, fz1, "MHz", 1e6, "fZ1")
                _want(probs, f"{n} sections.1.fp", b.fp, fp2, "MHz", 1e6, "fP2")
                _want(probs, f"{n} sections.1.qp", b.qp, qp2, "", 1.0, "QP2")
        _check_supply(probs, n, vd, fig)
        _check_k(probs, n, vd, fig)
    # the corners' temperatures come from one place: the specs must agree on them
    temps = {k: (s.supply.temp_min, s.supply.temp_max) for k, s in out.items()}
    if len(set(temps.values())) > 1:
        probs.append("specs: temp_min/temp_max differ between the specs ("
                     + ", ".join(f"{SPEC_FILES[k]} {_g(a)}..{_g(b)} degC"
                                 for k, (a, b) in temps.items()) + "); corners.yaml has one set")
    return out


# ------------------------------------------------------------------ corners and kit
def _sections(path: Path) -> set[str]:
    """Names of the `.LIB <name>` sections of a corner library (a `.lib <file> <name>`
    line is an include, not a section)."""
    names = set()
    for line in path.read_text(errors="replace").splitlines():
        m = re.fullmatch(r"\s*\.lib\s+(\S+)\s*", line, re.I)
        if m:
            names.add(m.group(1).lower())
    return names


def _check_corners(cy: dict, fig: dict, kit_models: Path, temps, probs: list[str]) -> None:
    from .corners import Corner
    where = "corners.yaml"
    corners = cy.get("corners")
    if not isinstance(corners, dict) or not corners:
        probs.append(f"{where}: no corners section")
        corners = {}
    corners = {k: v for k, v in corners.items() if isinstance(v, dict)}
    mc = cy.get("monte_carlo") if isinstance(cy.get("monte_carlo"), dict) else {}
    base = mc.get("base") if isinstance(mc.get("base"), dict) else {}

    # the kit: each named section exists in the library the brief names for it
    probe = Corner("probe", "mos", "res", "cap", 0.0, 0.0).libs()   # [(library, field)]
    fields = [fld for _, fld in probe]
    libfiles = [lf for lf, _ in probe]
    if "libs" in fig:
        named = [n if n.lower().endswith(".lib") else n + ".lib" for n in fig["libs"]]
        if sorted(n.lower() for n in named) != sorted(n.lower() for n in libfiles):
            probs.append(f"evas.corners: loads {', '.join(libfiles)}, the brief names "
                         f"{', '.join(named)}")
    if "kit" in fig and fig["kit"][0] != KIT:
        probs.append(f"brief: PDK={fig['kit'][0]}, EVAS runs {KIT}")
    kit = Path(kit_models)
    libs: dict[str, set[str] | None] = {}
    for fld, lf in zip(fields, libfiles):
        path = kit / lf
        try:
            libs[fld] = _sections(path)
        except OSError as e:
            probs.append(f"kit: cannot read {path} ({e.strerror or e})")
            libs[fld] = None
    uses = [(f"corners.{n}", c) for n, c in corners.items()]
    uses.append(("monte_carlo.base (mc_corner)",
                 {f: f"{base[f]}{MC_SUFFIX}" for f in fields if isinstance(base.get(f), str)}))
    for who, c in uses:
        for fld in fields:
            sec = c.get(fld)
            if not isinstance(sec, str):
                probs.append(f"{where} {who}.{fld}: missing")
            elif libs.get(fld) is not None and sec.lower() not in libs[fld]:
                probs.append(f"{where} {who}.{fld}: section {sec!r} is not a .LIB section of "
                             f"{kit / libfiles[fields.index(fld)]}")

    # the corner pairs
    for n, want in PAIRS.items():
        c = corners.get(n)
        if c is None:
            probs.append(f"{where} corners.{n}: missing")
            continue
        got = tuple(c.get(f) for f in fields)
        if got != want:
            probs.append(f"{where} corners.{n}: (mos, res, cap) = {got}, must be {want}")
    tt = corners.get("tt", {})
    if "mos" in base and tuple(base.get(f) for f in fields) != tuple(tt.get(f) for f in fields):
        probs.append(f"{where} monte_carlo.base: sections "
                     f"{tuple(base.get(f) for f in fields)} differ from tt's "
                     f"{tuple(tt.get(f) for f in fields)} (mismatch around the typical models)")

    # forms: the short form is tt and the brief's number of extreme corners
    forms = cy.get("forms") if isinstance(cy.get("forms"), dict) else {}
    short = forms.get("short")
    if short != SHORT_FORM:
        probs.append(f"{where} forms.short: {short}, must be {SHORT_FORM}")
    if isinstance(short, list) and "extreme" in fig:
        ext = [x for x in short if x in ("slow", "fast")]
        if "tt" not in short or len(ext) < fig["extreme"][0]:
            probs.append(f"{where} forms.short: {short} is not tt and at least "
                         f"{fig['extreme'][0]} extreme corners")
    for fn, names in forms.items():
        for x in names if isinstance(names, list) else [names]:
            if x not in corners:
                probs.append(f"{where} forms.{fn}: corner {x!r} is not defined")

    # supplies and temperatures
    def num(d, k, who):
        v = d.get(k)
        if isinstance(v, bool) or not isinstance(v, (int, float)):
            probs.append(f"{where} {who}.{k}: {v!r} is not a number")
            return None
        return float(v)

    if "supply" in fig and "tt" in corners:
        v = num(corners["tt"], "vdd", "corners.tt")
        if v is not None and not _close(v, fig["supply"][0]):
            probs.append(f"{where} corners.tt.vdd: {_g(v)} V, the brief's supply is "
                         f"{_g(fig['supply'][0])} V")
    if "floor" in fig:
        fl = fig["floor"][0]
        for who, d in (("corners.slow", corners.get("slow")), ("monte_carlo.base", base)):
            if not d:
                continue
            v = num(d, "vdd", who)
            if v is not None and not _close(v, fl):
                probs.append(f"{where} {who}.vdd: {_g(v)} V, the brief's floor is {_g(fl)} V")
    if "mc_runs" in fig:
        n = mc.get("n_ci")
        if isinstance(n, bool) or not isinstance(n, int) or n != fig["mc_runs"][0]:
            probs.append(f"{where} monte_carlo.n_ci: {n!r}, the brief's CI Monte Carlo is "
                         f"{_g(fig['mc_runs'][0])} fixed-seed runs")
    seed = mc.get("seed")
    if isinstance(seed, bool) or not isinstance(seed, int):
        probs.append(f"{where} monte_carlo.seed: {seed!r}, must be an integer (fixed seed)")
    want_t = {"tt": TT_TEMP}
    if temps is not None:
        want_t.update(slow=temps[1], fast=temps[0])
    for n, t in want_t.items():
        if n in corners:
            v = num(corners[n], "temp", f"corners.{n}")
            if v is not None and not _close(v, t):
                probs.append(f"{where} corners.{n}.temp: {_g(v)} degC, must be {_g(t)} degC"
                             + (" (the specs' temp_max)" if n == "slow" else
                                " (the specs' temp_min)" if n == "fast" else " (nominal)"))
    if base:
        v = num(base, "temp", "monte_carlo.base")
        if v is not None and not _close(v, TT_TEMP):
            probs.append(f"{where} monte_carlo.base.temp: {_g(v)} degC, must be {_g(TT_TEMP)} "
                         "degC (mismatch around the typical corner)")


def _check_post_layout(cy: dict, probs: list[str]):
    where = "corners.yaml post_layout"
    pl = cy.get("post_layout")
    if not isinstance(pl, dict):
        probs.append(f"{where}: missing (the post-layout rows' corners and the parasitic "
                     "corner of the extraction)")
        return None
    c = pl.get("corners")
    if c != "form":
        probs.append(f"{where}.corners: {c!r}, post-layout rows run at the schematic rows' "
                     "corners ('form')")
    ex = pl.get("extraction") if isinstance(pl.get("extraction"), dict) else {}
    pc = ex.get("parasitic_corner")
    if not isinstance(pc, str) or not pc.strip():
        probs.append(f"{where}.extraction.parasitic_corner: missing (name the extraction's "
                     "parasitic corner)")
    eng = ex.get("engine")
    if not isinstance(eng, str) or not eng.strip():
        probs.append(f"{where}.extraction.engine: missing")
    return c


# ------------------------------------------------------------------ entry point
def problems(brief: Path, limits: Path, specs_dir: Path, corners: Path,
             kit_models: Path) -> list[str]:
    """One line per disagreement between the brief's words and the project's files."""
    probs: list[str] = []
    try:
        text = Path(brief).read_text()
    except OSError as e:
        probs.append(f"brief: cannot read {brief} ({e.strerror or e})")
        text = ""
    fig, fp = figures(text) if text else ({}, [])
    probs += fp

    specs = _check_specs(specs_dir, fig, probs)
    temps = None
    if "biquad" in specs:
        temps = (specs["biquad"].supply.temp_min, specs["biquad"].supply.temp_max)

    post_corners = None
    cy = _load_yaml(corners, "corners.yaml", probs)
    if cy is not None:
        _check_corners(cy, fig, kit_models, temps, probs)
        post_corners = _check_post_layout(cy, probs)

    ly = _load_yaml(limits, "limits.yaml", probs)
    if ly is not None:
        t = _Table(ly, probs)
        nvid = len(specs["video"].sections) if "video" in specs else None
        _check_limits(t, fig, nvid)
        _check_pex(t, post_corners)
    return probs


def main(argv=None) -> int:
    ps = problems(default_brief(), ROOT / "specs" / "limits.yaml", ROOT / "specs",
                  ROOT / "specs" / "corners.yaml", default_kit_models())
    for p in ps:
        print(p)
    print(f"briefcheck: {len(ps)} problem(s)" if ps else "briefcheck: the files agree with the brief")
    return 1 if ps else 0


if __name__ == "__main__":
    sys.exit(main())
