"""Planted faults: each is planted in a fresh build folder, the checks that must catch it
are run, and the fault matrix reports/faults.md says which checks failed (`make faults`).

A fault is `caught` only when every check listed as "must fail" did fail on a result
that was judged. A check that could not run or gave no value (simulator crash, nan, no
fit, missing tool, no result database) is `not judged`: a failure of the fault run
itself, never a catch. A fault is then `not judged` (or `missed` when a judged check
passed), and the run exits non-zero. Each check compares a measured value with the same
limits row the spec table uses (specs/limits.yaml), or reads the DRC/LVS result database.
"""
from __future__ import annotations

import math
import os
import shutil
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from .executor import cores
from . import ROOT, limits
from .executor import LocalExecutor

BUILD = ROOT / "build" / "faults"
REPORT = ROOT / "reports" / "faults.md"


@dataclass
class Check:
    name: str            # e.g. "eccii.gain_err_k1 @tt" or "LVS"
    failed: bool         # the check reported a failure (what a planted fault must cause)
    detail: str = ""
    judged: bool = True  # False: the check could not run or gave no value (crash, nan)

    def __post_init__(self):
        if not self.judged:
            self.failed = False          # a result that was not judged never fails a check


def not_judged(name: str, why: str) -> Check:
    """A check whose run crashed or gave no value: a failure of the fault run, not a catch."""
    return Check(name, False, f"not judged: {why}", judged=False)


@dataclass
class Fault:
    name: str
    planted: str         # what is changed
    must_fail: list[str]
    run: object          # callable(outdir) -> list[Check]
    layout: bool = False
    checks: list[Check] = field(default_factory=list)
    seconds: float = 0.0
    error: str = ""

    @property
    def caught(self) -> bool:
        failed = {c.name for c in self.checks if c.failed and c.judged}
        return not self.error and all(m in failed for m in self.must_fail)

    @property
    def status(self) -> str:
        """caught | missed (a must-fail check ran and passed) | not judged (the fault run
        crashed, or a must-fail check crashed or gave no value)."""
        if self.caught:
            return "caught"
        if self.error:
            return "not judged"
        by = {c.name: c for c in self.checks}
        if any(m not in by or not by[m].judged for m in self.must_fail
               if not (m in by and by[m].failed)):
            return "not judged"
        return "missed"


def _row(block, par):
    return limits.load()[(block, par)]


def _limit_check(block, par, corner, value, note="", sim_ok=True) -> Check:
    row = _row(block, par)
    name = f"{block}.{par} @{corner}"
    if not sim_ok or value is None or not math.isfinite(value):
        return not_judged(name, f"no measured value ({'simulation failed' if not sim_ok else 'nan'})"
                          + (f"; {note}" if note else ""))
    return Check(name, not row.passes(value),
                 f"measured {value:.4g} against {row.limit_text()}" + (f"; {note}" if note else ""))


# ---------------------------------------------------------------- schematic faults
def _eccii_n1(out: Path) -> list[Check]:
    from . import corners as cs
    from .blocks import eccii
    ms = eccii.run_nominal([cs.get("tt")], fault="n1", tag="fault_eccii_n1")
    return [_limit_check("eccii", m.parameter, m.corner, m.value, m.note, sim_ok=m.sim_ok)
            for m in ms if m.parameter in ("gain_err_k1", "mirror_n")]


def trim_checks(tr, corner: str, note: str) -> list[Check]:
    """The checks of the n = 1 run on the block a user gets: lp_gain_untrimmed (the raw
    figure the brief names, the tester's first measurement, all codes at k = 1), then the
    trimmed rows and codes of the same run, so the matrix says which of them also shows
    the fault. A run without a first measurement is not judged."""
    if tr.untrimmed is None:
        return [not_judged(f"biquad.lp_gain_untrimmed @{corner}", tr.error or "no measured state")]
    checks = [_limit_check("biquad", "lp_gain_untrimmed", corner, tr.untrimmed["g_lp"], note)]
    if not tr.judged:
        return checks + [not_judged(f"biquad.lp_gain @{corner}", tr.error or "not trimmed")]
    for par, k, scale in (("lp_gain", "g_lp", 1.0), ("q", "q", 1.0), ("f0", "f0", 1e-6)):
        checks.append(_limit_check("biquad", par, corner, tr.fit[k] * scale, "trimmed state"))
    for bus, code in tr.codes.items():
        checks.append(_limit_check("biquad", f"{bus}_code", corner, float(code), "code the trim set"))
    return checks


def _biquad_n1(out: Path) -> list[Check]:
    """n = 1 planted in every conveyor of the block a user gets (biquad_top: one iref, bias
    tree, coded DACs, vcm buffer); the tester's trim is run on it as on any part, and the
    raw LP gain (lp_gain_untrimmed, the tester's first measurement) must fail."""
    from . import corners as cs
    from .blocks import biquad as bq
    d = bq.design()
    tag = "fault_biquad_n1"
    libs = bq.write_all_libs(d, tag, fault="n1")
    tr = bq.trim_corners([cs.get("tt")], d, bq.top_net(d, libs), tag)["tt"]
    return trim_checks(tr, "tt", "biquad_top, all codes 160, every conveyor at n = 1")


def _sh_no_boot(out: Path) -> list[Check]:
    from . import corners as cs
    from . import spec as specmod
    from .blocks import sh
    spec = specmod.load(sh.SPEC_FILE)
    sz = sh.size_sh(spec)["sz"]
    res = sh.run_sine([cs.get("tt")], sz, spec, sh.N_MC, sh.M_MC, "fault_sh_no_boot", fault_no_boot=True)
    (r, p), = res["tt"]
    if r is None:
        return [not_judged("sh.sfdr @tt", f"simulation failed: {p.error}")]
    return [_limit_check("sh", "sfdr", "tt", r["sfdr"], f"{sh.N_MC}-point coherent record")]


# ---------------------------------------------------------------- layout faults
def _cdl():
    return ROOT / "cells" / "biquad" / "biquad.cdl"


def _draw(out: Path, fault: str) -> Path:
    from . import signoff
    return signoff.draw("biquad", out / "biquad.gds", fault=fault)


def _lvs_check(gds, out) -> Check:
    from . import signoff
    r = signoff.lvs(gds, _cdl(), "biquad", out / "lvs")
    return lvs_verdict(r)


def lvs_verdict(r) -> Check:
    """failed = the comparison ran and named a mismatch; a crashed run (no .lvsdb) or a
    'no match' that names nothing is not judged."""
    if r.lvsdb is None:
        return not_judged("LVS", "no .lvsdb (the comparison did not run): " + r.summary(timed=False))
    if r.match:
        return Check("LVS", False, r.summary(timed=False))
    named = bool(r.devices or r.nets or r.pins or any(not v.startswith("Match") for v in r.circuits.values()))
    if not named:
        return not_judged("LVS", "no match, but no mismatch named: " + r.summary(timed=False))
    return Check("LVS", True, r.summary(timed=False))


def load_post():
    """cells/biquad/post.py as a module (the post-layout rows)."""
    from .blocks import biquad
    return biquad.post_module()


def q_pex_check(q) -> Check:
    """The post-layout Q row of a fault run against the schematic Q limit. A row without a
    value (simulation failed, nan, no fit) is not judged: a crash never catches a fault."""
    name = "biquad.q_pex @tt"
    if q is None:
        return not_judged(name, "no q_pex row")
    if not q.sim_ok:
        return not_judged(name, "post-layout simulation failed: " + (q.note or "no detail"))
    if q.value is None or not math.isfinite(q.value):
        return not_judged(name, "no Q value (nan): " + (q.note or "no detail"))
    row = _row("biquad", "q")
    return Check(name, not row.passes(q.value),
                 f"measured {q.value:.4g} against {row.limit_text()} (post-layout)")


def _open_r5(out: Path) -> list[Check]:
    from . import signoff
    gds = _draw(out, "open_r5")
    checks = [_lvs_check(gds, out)]
    r = signoff.pex(gds, _cdl(), "biquad", out / "pex", engine="kdb")
    if not r.netlist:
        return checks + [not_judged("biquad.q_pex @tt", "no extracted netlist: " + r.summary(timed=False))]
    # the q_pex row's own definition: the tester's trim on the extracted core inside the block
    rows = {x.parameter: x for x in load_post().pex_rows(r.netlist, ("tt",), fault="open_r5", trim=True,
                                                            schematic=False)}
    checks.append(q_pex_check(rows.get("q_pex")))
    for par, m in rows.items():         # what else the same run shows (information)
        base = par.replace("_pex", "") if par.endswith("_code_pex") else None
        if base and m.valid:
            checks.append(_limit_check("biquad", base, "tt", m.value, "code the trim set on the extracted core"))
            checks[-1].name = f"biquad.{par} @tt"
    return checks


def _poly_space(out: Path) -> list[Check]:
    from . import signoff
    gds = _draw(out, "poly_space")
    r = signoff.drc(gds, "biquad", out / "drc")
    if r.lyrdb is None:
        return [not_judged("DRC", "no .lyrdb (the deck did not run): " + r.summary(timed=False).splitlines()[0])]
    # caught only by the rule the fault breaks (Gat.b), on a run of the whole deck: a
    # violation of another rule (antenna, say) is not this fault's catch
    if not r.whole:
        return [not_judged("DRC", "the deck did not check every rule category: " + r.summary(timed=False).splitlines()[0])]
    return [Check("DRC", r.errors.get("Gat.b", 0) > 0, r.summary(timed=False).splitlines()[0])]


def _wrong_w(out: Path) -> list[Check]:
    return [_lvs_check(_draw(out, "wrong_w"), out)]


def _short(out: Path) -> list[Check]:
    return [_lvs_check(_draw(out, "short"), out)]


FAULTS: list[Fault] = [
    Fault("n1_eccii", "ECCII output mirrors 1:1 instead of 1:2 (n = 1, k halves)",
          ["eccii.gain_err_k1 @tt", "eccii.mirror_n @tt"], _eccii_n1),
    Fault("n1_biquad", "every conveyor of biquad_top (the block a user gets, tester's trim) at n = 1 "
          "(the mis-sized key device: output mirror)",
          ["biquad.lp_gain_untrimmed @tt"], _biquad_n1),
    Fault("no_boot", "S/H bootstrap capacitor removed (gate driven to VDD only)",
          ["sh.sfdr @tt"], _sh_no_boot),
    Fault("open_r5", "R5 left unconnected in the biquad layout",
          ["LVS", "biquad.q_pex @tt"], _open_r5, layout=True),
    Fault("poly_space", "two gate poly lines drawn below the Gat.b spacing",
          ["DRC"], _poly_space, layout=True),
    Fault("wrong_w", "one unit of the MPO output mirror drawn narrower (mis-sized key device)",
          ["LVS"], _wrong_w, layout=True),
    Fault("short", "nets zlp and zbp shorted on Metal3",
          ["LVS"], _short, layout=True),
]


def _run_one(f: Fault) -> Fault:
    out = BUILD / f.name
    if out.exists():
        shutil.rmtree(out)               # a fresh build folder per fault
    out.mkdir(parents=True)
    t0 = time.time()
    try:
        f.checks = f.run(out)
    except Exception as e:               # noqa: BLE001 - a crash is not judged, never caught
        f.error = f"{type(e).__name__}: {e}"
    f.seconds = time.time() - t0
    st = f.status
    print(f"fault {f.name}: {st if st == 'caught' else st.upper()} ({f.seconds:.0f} s)", flush=True)
    return f


def run(names: list[str] | None = None, layout: bool = True, jobs: int | None = None) -> list[Fault]:
    """Each fault in its own folder; the faults share the cores (EVAS_FAULT_JOBS, default
    the core count, at most 4): each runs its own ngspice/klayout processes and tags, the
    longest first so the others fill in beside it."""
    todo = [f for f in FAULTS if (not names or f.name in names) and (layout or not f.layout)]
    jobs = jobs or int(os.environ.get("EVAS_FAULT_JOBS", 0)) or min(4, cores())
    order = sorted(todo, key=lambda f: not f.layout)        # the layout faults take longest
    LocalExecutor(jobs).map(_run_one, order)
    return todo


def write_md(faults: list[Fault], path: Path = REPORT) -> Path:
    lines = ["# Planted faults (`make faults`)", "",
             "Each fault is planted in a fresh folder under build/faults/; it is `caught` only when "
             "every check in *must fail* failed on a judged result; a check that crashed or "
             "gave no value is *not judged* (a failure of the fault run, never a catch). "
             "Written by `evas.faults`.", "",
             "| fault | planted | must fail | did fail | result |", "|---|---|---|---|---|"]
    for f in faults:
        did = [c for c in f.checks if c.failed and c.judged]
        didtxt = "<br>".join(f"{c.name}: {c.detail}" for c in did) or (
            f"crashed: {f.error}" if f.error else "none")
        st = f.status
        lines.append(f"| {f.name} | {f.planted} | {', '.join(f.must_fail)} | {didtxt} | "
                     f"{st if st == 'caught' else f'**{st}**'} |")
    unjudged = [(f.name, c) for f in faults for c in f.checks if not c.judged]
    if unjudged:
        lines += ["", "Checks not judged (crashed or no value; never counted as a catch):", ""]
        lines += [f"- {n}: {c.name}: {c.detail}" for n, c in unjudged]
    not_failed = [(f.name, c) for f in faults for c in f.checks if c.judged and not c.failed]
    if not_failed:
        lines += ["", "Checks run that did not fail:", ""]
        lines += [f"- {n}: {c.name}: {c.detail}" for n, c in not_failed]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def main(argv=None) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="evas faults")
    ap.add_argument("names", nargs="*", help="faults to run (default: all)")
    ap.add_argument("--no-layout", action="store_true", help="skip the layout faults")
    ap.add_argument("--report", default=str(REPORT))
    a = ap.parse_args(argv)
    known = {f.name for f in FAULTS}
    for n in a.names:
        if n not in known:
            print(f"faults: unknown fault {n!r} (one of {', '.join(sorted(known))})", file=sys.stderr)
            return 2
    fs = run(a.names or None, layout=not a.no_layout)
    p = write_md(fs, Path(a.report))
    missed = [f.name for f in fs if f.status == "missed"]
    unjudged = [f.name for f in fs if f.status == "not judged"]
    caught = len(fs) - len(missed) - len(unjudged)
    print(f"fault matrix: {p}  ({caught} caught, {len(missed)} missed, {len(unjudged)} not judged)")
    return 1 if caught < len(fs) else 0
