"""Planted faults (`make faults`): each is a patch, tests/faults/<name>.patch, whose first
lines say that it is a deliberate test bug and name the checks that must catch it. The
product carries no fault switch: the patch is applied to a copy of the product (evas,
cells, specs, tests/cases, mk, Makefile, pyproject.toml, reports) in a fresh folder
build/faults/<name>/tree, the copy's own EVAS runs the checks there (python -m evas.faults
--inside), and the fault matrix reports/faults.md says which checks failed. Any patch of
the folder in that form is run, so a new damage needs no code: a patch file.

Patch header (before the first `diff --git` line):

    DELIBERATE TEST BUG: ... (the first line starts with these words)
    fault: <name, the file's stem>
    planted: <what is damaged, one line>
    must fail: <check>; <check> ...
    must pass: <check>; ...      (optional: what must not see it, e.g. the views beside
                                  an LVS-only damage; a control patch has only this line)
    run by: make faults | <the test that plants it>

Checks a patch can name: LVS (the section, or `block:` mirror, drawn by the copy's
generator against the copy's committed CDL, kit LVS deep), DRC (any violation of the
full deck) or `DRC <rule>` (that rule), `DRC planted` (the DRC gate on the planted
layer cases of evas.drccase, each held to the rules and counts the kit's deck names),
ports (evas.views.port_problems: the block's port order in its netlist against its
symbol, LEF and Verilog-A views), `PEX wire C` (the
extracted netlist's C per net against Magic's extraction with the kit's deck),
`post-layout wire C` (the C ngspice expands in the post-layout bench against the
extracted netlist and Magic), biquad.q_pex @tt
(post-layout Q, tester's trim on the extracted core), biquad.lp_gain_untrimmed @tt
(biquad_top, the tester's first measurement), eccii.<row> @tt (the conveyor's nominal
benches) and sh.sfdr @tt (the S/H's coherent sine).

A fault is `caught` only when every check listed as "must fail" did fail on a result
that was judged. A check that could not run or gave no value (simulator crash, nan, no
fit, missing tool, no result database) is `not judged`: a failure of the fault run
itself, never a catch. A fault is then `not judged` (or `missed` when a judged check
passed), and the run exits non-zero. Each check compares a measured value with the same
limits row the spec table uses (specs/limits.yaml), or reads the DRC/LVS result database.
"""
from __future__ import annotations

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path

from .executor import cores
from . import ROOT, limits
from .executor import LocalExecutor

BUILD = ROOT / "build" / "faults"
REPORT = ROOT / "reports" / "faults.md"
PATCHES = ROOT / "tests" / "faults"
FIRST_WORDS = "DELIBERATE TEST BUG"
MATRIX = "make faults"
# what a copy of the product holds (the rest of the checkout: tests, docs, build output,
# is not the product); the Python environments are linked, not copied
PRODUCT = ("evas", "cells", "specs", "tests/cases", "mk", "Makefile", "pyproject.toml", "reports")
LINKS = (".venv", "build/kpex-venv")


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


# ---------------------------------------------------------------- patches and copies
class PatchError(ValueError):
    """A patch file that is not a planted fault in the agreed form, or does not apply."""


@dataclass
class Plant:
    name: str
    path: Path
    planted: str
    must_fail: list[str]
    run_by: str
    block: str = "biquad"
    must_pass: list[str] = field(default_factory=list)

    @property
    def in_matrix(self) -> bool:
        return self.run_by == MATRIX


def parse(path) -> Plant:
    """The header of a planted fault's patch: it must open with FIRST_WORDS, name itself
    (its file stem), say what it plants and which checks must fail, and carry a diff."""
    path = Path(path)
    text = path.read_text()
    lines = text.splitlines()
    if not lines or not lines[0].startswith(FIRST_WORDS):
        raise PatchError(f"{path.name}: the first line must start with '{FIRST_WORDS}'")
    if "\ndiff --git " not in "\n" + text:
        raise PatchError(f"{path.name}: no diff (a 'diff --git' line) after the header")
    fields = {}
    for ln in lines[1:]:
        if ln.startswith("diff --git "):
            break
        m = re.match(r"^([a-z ]+):\s*(.*)$", ln)
        if m:
            fields[m.group(1).strip()] = m.group(2).strip()
    for k in ("fault", "planted", "run by"):
        if not fields.get(k):
            raise PatchError(f"{path.name}: header field '{k}:' missing")
    if fields["fault"] != path.stem:
        raise PatchError(f"{path.name}: fault: {fields['fault']!r} is not the file's name")
    must = [c.strip() for c in fields.get("must fail", "").split(";") if c.strip()]
    keep = [c.strip() for c in fields.get("must pass", "").split(";") if c.strip()]
    if not must and not keep:
        raise PatchError(f"{path.name}: header field 'must fail:' (or 'must pass:') missing")
    if set(must) & set(keep):
        raise PatchError(f"{path.name}: a check both must fail and must pass")
    return Plant(path.stem, path, fields["planted"], must, fields["run by"], fields.get("block", "biquad"), keep)


def plants(folder: Path | None = None) -> dict[str, Plant]:
    folder = PATCHES if folder is None else Path(folder)
    return {p.stem: parse(p) for p in sorted(folder.glob("*.patch"))}


def _git_env(dest: Path) -> dict:
    # git apply outside any repository: the copy sits inside the checkout (build/), where
    # git would otherwise read paths relative to the checkout's root
    return dict(os.environ, GIT_CEILING_DIRECTORIES=str(Path(dest).resolve().parent))


def copy_product(dest: Path, root: Path = ROOT) -> Path:
    """A fresh copy of the product in `dest` (removed first), with the checkout's Python
    environments linked in and the folder `shared` beside it when the checkout has one."""
    dest = Path(dest)
    if dest.exists():
        shutil.rmtree(dest)
    dest.mkdir(parents=True)
    skip = shutil.ignore_patterns("__pycache__", "*.pyc", "*.gds", "*.lvsdb", "*.lyrdb")
    for rel in PRODUCT:
        src = root / rel
        if src.is_dir():
            shutil.copytree(src, dest / rel, ignore=skip, symlinks=True)
        elif src.exists():
            (dest / rel).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(src, dest / rel)
    for rel in LINKS:
        if (root / rel).exists():
            (dest / rel).parent.mkdir(parents=True, exist_ok=True)
            (dest / rel).symlink_to((root / rel).resolve())
    shared = root.resolve().parent / "shared"
    if shared.is_dir() and not (dest.parent / "shared").exists():
        (dest.parent / "shared").symlink_to(shared)
    return dest


def plant(patch, dest: Path, root: Path = ROOT) -> Path:
    """Copy the product into `dest` and apply the planted fault's patch (a Plant, a patch
    path or a fault name of tests/faults/) to the copy; PatchError if it does not apply.
    The product itself is never touched."""
    if isinstance(patch, Plant):
        path = patch.path
    elif isinstance(patch, str) and not patch.endswith(".patch"):
        path = PATCHES / f"{patch}.patch"
    else:
        path = Path(patch)
    parse(path)
    dest = copy_product(dest, root)
    p = subprocess.run(["git", "apply", "--whitespace=nowarn", str(Path(path).resolve())],
                       cwd=dest, env=_git_env(dest), capture_output=True, text=True)
    if p.returncode != 0:
        raise PatchError(f"{Path(path).name} does not apply to the product: {p.stderr.strip()}")
    return dest


def in_copy(copy: Path, args: list[str], log: Path | None = None) -> subprocess.CompletedProcess:
    """`python <args>` run in the copy: its own evas imported (PYTHONPATH), its own build."""
    env = dict(os.environ, PYTHONPATH=os.pathsep.join(
        [str(Path(copy).resolve())] + [x for x in os.environ.get("PYTHONPATH", "").split(os.pathsep) if x]))
    env.pop("EVAS_SPEC", None)
    p = subprocess.run([sys.executable, *args], cwd=copy, env=env, capture_output=True, text=True)
    if log is not None:
        Path(log).write_text(p.stdout + p.stderr)
    return p


def draw_planted(fault, out: Path, block: str = "mirror") -> Path:
    """`block` as the copy with the planted fault draws it (out/tree, out/<block>.gds)."""
    out = Path(out)
    tree = plant(fault, out / "tree")
    gds = (out / f"{block}.gds").resolve()
    p = in_copy(tree, ["-m", "evas.signoff", "draw", block, "--out", str(gds)], log=out / "draw.txt")
    if p.returncode != 0 or not gds.exists():
        raise RuntimeError(f"the planted copy drew no {block} (exit {p.returncode}): see {out / 'draw.txt'}")
    return gds


# ---------------------------------------------------------------- checks (run in the copy)
def _eccii_rows(out: Path, block: str = "eccii", names=()) -> list[Check]:
    """The conveyor's nominal benches at tt, each row named against its limit."""
    from . import corners as cs
    from .blocks import eccii
    want = {n.split(" @")[0].split(".", 1)[1] for n in names}
    ms = eccii.run_nominal([cs.get("tt")], tag="fault_eccii")
    return [_limit_check("eccii", m.parameter, m.corner, m.value, m.note, sim_ok=m.sim_ok)
            for m in ms if m.parameter in want]


def trim_checks(tr, corner: str, note: str) -> list[Check]:
    """The checks of a run on the block a user gets: lp_gain_untrimmed (the raw figure
    the brief names, the tester's first measurement, all codes at k = 1), then the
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


def _biquad_block(out: Path, block: str = "biquad", names=()) -> list[Check]:
    """The block a user gets (biquad_top: one iref, bias tree, coded DACs, vcm buffer) as
    the copy renders it; the tester's trim is run on it as on any part, and the raw LP
    gain (lp_gain_untrimmed, the tester's first measurement) is judged first."""
    from . import corners as cs
    from .blocks import biquad as bq
    d = bq.design()
    tag = "fault_biquad"
    libs = bq.write_all_libs(d, tag)
    tr = bq.trim_corners([cs.get("tt")], d, bq.top_net(d, libs), tag)["tt"]
    return trim_checks(tr, "tt", "biquad_top, all codes 160")


def _sh_sfdr(out: Path, block: str = "sh", names=()) -> list[Check]:
    from . import corners as cs
    from . import spec as specmod
    from .blocks import sh
    spec = specmod.load(sh.SPEC_FILE)
    sz = sh.size_sh(spec)["sz"]
    res = sh.run_sine([cs.get("tt")], sz, spec, sh.N_MC, sh.M_MC, "fault_sh")
    (r, p), = res["tt"]
    if r is None:
        return [not_judged("sh.sfdr @tt", f"simulation failed: {p.error}")]
    return [_limit_check("sh", "sfdr", "tt", r["sfdr"], f"{sh.N_MC}-point coherent record")]


def _cdl(block: str = "biquad") -> Path:
    return ROOT / "cells" / block / f"{block}.cdl"


def _drawn(out: Path, block: str) -> Path:
    """The copy's layout of `block`, drawn once per fault run by the copy's generator."""
    from . import signoff
    gds = out / "layout" / f"{block}.gds"
    return gds if gds.exists() else signoff.draw(block, gds)


def _lvs(out: Path, block: str = "biquad", names=()) -> list[Check]:
    from . import signoff
    r = signoff.lvs(_drawn(out, block), _cdl(block), block, out / "lvs")
    return [lvs_verdict(r)]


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


def _drc(out: Path, block: str, names) -> list[Check]:
    """DRC of the copy's layout on the kit's whole deck: `DRC` fails on any violation,
    `DRC <rule>` only on a violation of that rule (another rule's is not this fault's catch)."""
    from . import signoff
    r = signoff.drc(_drawn(out, block), block, out / "drc")
    first = r.summary(timed=False).splitlines()[0]
    checks = []
    for n in names:
        if r.lyrdb is None:
            checks.append(not_judged(n, "no .lyrdb (the deck did not run): " + first))
        elif not r.whole:
            checks.append(not_judged(n, "the deck did not check every rule category: " + first))
        else:
            rule = n.split(None, 1)[1] if " " in n else ""
            checks.append(Check(n, (r.errors.get(rule, 0) if rule else r.total) > 0, first))
    return checks


def _drc_planted(out: Path, block: str = "", names=()) -> list[Check]:
    """`DRC planted`: the copy's DRC gate on the planted layer cases (evas.drccase: a
    width, space and cut-size structure of every layer at its rule and one grid past it),
    each layout held to the rules and counts the kit's deck names. Fails when a layout
    does not answer as expected; a layout whose deck wrote no database is not judged."""
    from . import drccase
    table = drccase.draw_planted(out / "drc_planted" / "layouts")
    bad, lines = [], []
    for lay, r, why in drccase.gate(drccase.read_case(table), out / "drc_planted" / "runs"):
        if r.lyrdb is None:
            return [not_judged(n, "no .lyrdb (the deck did not run): " + r.summary(timed=False)) for n in names]
        lines.append(f"{lay.path.name}: {why or 'as expected'}")
        if why:
            bad.append(lay.path.name)
    return [Check(n, bool(bad), "; ".join(lines)) for n in names]


def _ports(out: Path, block: str = "", names=()) -> list[Check]:
    from . import views
    probs = views.port_problems()
    return [Check("ports", bool(probs), "; ".join(probs) if probs else "every view's port order agrees")]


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


def _q_pex(out: Path, block: str = "biquad", names=()) -> list[Check]:
    """The q_pex row's own definition on the copy's layout: the tester's trim on the
    extracted core inside the block (and the codes that trim set, for information)."""
    from . import signoff
    r = signoff.pex(_drawn(out, "biquad"), _cdl(), "biquad", out / "pex", engine="kdb")
    if not r.netlist:
        return [not_judged("biquad.q_pex @tt", "no extracted netlist: " + r.summary(timed=False))]
    rows = {x.parameter: x for x in load_post().pex_rows(r.netlist, ("tt",), trim=True, schematic=False)}
    checks = [q_pex_check(rows.get("q_pex"))]
    for par, m in rows.items():         # what else the same run shows (information)
        base = par.replace("_pex", "") if par.endswith("_code_pex") else None
        if base and m.valid:
            checks.append(_limit_check("biquad", base, "tt", m.value, "code the trim set on the extracted core"))
            checks[-1].name = f"biquad.{par} @tt"
    return checks


def _wire_c(out: Path, block: str = "biquad", names=()) -> list[Check]:
    """The wire C gates on the copy's layout: `PEX wire C` (the extracted netlist against
    the second extraction, Magic with the kit's deck: pex().wire) and `post-layout wire C`
    (what ngspice expands in the post-layout bench against the extracted netlist and
    Magic: post.py wire_checks). A reference that could not be made is not judged."""
    from . import signoff
    r = signoff.pex(_drawn(out, "biquad"), _cdl(), "biquad", out / "pex_wire", engine="kdb")
    checks = []
    for n in names:
        if not r.netlist or r.wire is None:
            checks.append(not_judged(n, "no extracted netlist: " + r.summary(timed=False)))
            continue
        if n == "PEX wire C":
            res = [r.wire]
        else:
            res = load_post().wire_checks(r.netlist, "tt", schematic=False, quiet=True)
        refs = [x.ref.problem for x in res if x.ref.problem]
        if refs:
            checks.append(not_judged(n, "; ".join(refs)))
        else:
            checks.append(Check(n, not all(x.ok for x in res), "; ".join(x.summary() for x in res)))
    return checks


# check name (a regular expression over the whole name) -> the measurement that judges it,
# function(out, block, names): one run of it judges every check it matches
RUNNERS = ((r"LVS", _lvs), (r"DRC planted", _drc_planted), (r"DRC( \S+)?", _drc), (r"ports", _ports),
           (r"biquad\.q_pex @tt", _q_pex),
           (r"(PEX|post-layout) wire C", _wire_c),
           (r"biquad\.lp_gain_untrimmed @tt", _biquad_block), (r"sh\.sfdr @tt", _sh_sfdr),
           (r"eccii\.\w+ @tt", _eccii_rows))


def _runner(name: str):
    """The measurement that judges a check name: its function(out, block, names)."""
    for pat, fn in RUNNERS:
        if re.fullmatch(pat, name):
            return fn
    raise PatchError(f"no measurement judges the check {name!r}")


def check_all(out: Path, names: list[str], block: str = "biquad") -> list[Check]:
    """Every measurement the named checks need, each once (in this tree: a planted copy)."""
    by: dict = {}
    for n in names:
        by.setdefault(_runner(n), []).append(n)
    checks = []
    for fn, ns in by.items():
        try:
            checks += fn(out, block, ns)
        except Exception as e:           # noqa: BLE001 - a crash is not judged, never caught
            checks += [not_judged(n, f"{type(e).__name__}: {e}") for n in ns]
    return checks


# ---------------------------------------------------------------- the matrix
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
    must_pass: list[str] = field(default_factory=list)

    @property
    def caught(self) -> bool:
        """Every must-fail check failed and every must-pass check passed, all judged."""
        failed = {c.name for c in self.checks if c.failed and c.judged}
        passed = {c.name for c in self.checks if not c.failed and c.judged}
        return (not self.error and all(m in failed for m in self.must_fail)
                and all(m in passed for m in self.must_pass))

    @property
    def status(self) -> str:
        """caught (held, for a control patch that only names checks that must pass) |
        missed (a must-fail check ran and passed, or a must-pass check failed) | not
        judged (the fault run crashed, or a named check crashed or gave no value)."""
        if self.caught:
            return "caught" if self.must_fail else "held"
        if self.error:
            return "not judged"
        by = {c.name: c for c in self.checks}
        named = self.must_fail + self.must_pass
        if any(m not in by or not by[m].judged for m in named):
            return "not judged"
        return "missed"


LAYOUT_CHECKS = ("LVS", "DRC", "biquad.q_pex", "PEX", "post-layout")   # first words of the checks that draw


def run_planted(pl: Plant, out: Path) -> list[Check]:
    """Plant `pl` in out/tree and run its checks there with the copy's own EVAS."""
    tree = plant(pl, out / "tree")
    res = out / "checks.json"
    p = in_copy(tree, ["-m", "evas.faults", "--inside", "--block", pl.block, "--json", str(res.resolve()),
                       "--out", str((out / "run").resolve()), *pl.must_fail, *pl.must_pass],
                log=out / "run.txt")
    if not res.exists():
        tail = (p.stdout + p.stderr).strip().splitlines()[-3:]
        raise RuntimeError(f"the run in the copy wrote no result (exit {p.returncode}): " + " | ".join(tail))
    return [Check(**c) for c in json.loads(res.read_text())]


def from_patch(pl: Plant) -> Fault:
    return Fault(pl.name, pl.planted, list(pl.must_fail), lambda out, pl=pl: run_planted(pl, out),
                 layout=any(m.split()[0] in LAYOUT_CHECKS for m in pl.must_fail + pl.must_pass),
                 must_pass=list(pl.must_pass))


def _matrix() -> list[Fault]:
    try:
        return [from_patch(pl) for pl in plants().values() if pl.in_matrix]
    except (OSError, PatchError) as e:
        print(f"faults: {e}", file=sys.stderr)
        return []


FAULTS: list[Fault] = _matrix()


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
             "Each fault is a patch, tests/faults/<fault>.patch, that says in its first lines that it "
             "is a deliberate test bug; it is applied to a copy of the product in a fresh folder "
             "build/faults/<fault>/tree (the product carries no fault switch) and the copy's own "
             "EVAS runs the checks. A fault is `caught` only when every check in *must fail* "
             "failed and every check in *must pass* passed, each on a judged result; a check "
             "that crashed or gave no value is *not judged* (a failure of the fault run, never "
             "a catch). Written by `evas.faults`.", "",
             "| fault | planted | must fail | did fail | result |", "|---|---|---|---|---|"]
    for f in faults:
        did = [c for c in f.checks if c.failed and c.judged]
        didtxt = "<br>".join(f"{c.name}: {c.detail}" for c in did) or (
            f"crashed: {f.error}" if f.error else "none")
        st = f.status
        must = ", ".join(f.must_fail) + (f"; must pass: {', '.join(f.must_pass)}" if f.must_pass else "")
        cell = lambda t: t.replace("|", "\\|")      # a '|' in a detail would split the row
        lines.append(f"| {f.name} | {cell(f.planted)} | {cell(must)} | {cell(didtxt)} | "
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


def inside(argv) -> int:
    """`python -m evas.faults --inside CHECK ...` run by run_planted in a planted copy:
    the checks' results as JSON."""
    import argparse
    ap = argparse.ArgumentParser(prog="evas faults --inside")
    ap.add_argument("--inside", action="store_true")
    ap.add_argument("--block", default="biquad")
    ap.add_argument("--json", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("checks", nargs="+")
    a = ap.parse_args(argv)
    out = Path(a.out)
    out.mkdir(parents=True, exist_ok=True)
    checks = check_all(out, a.checks, a.block)
    Path(a.json).write_text(json.dumps([asdict(c) for c in checks], indent=1))
    for c in checks:
        print(f"{c.name}: {'FAILED' if c.failed else ('not judged' if not c.judged else 'passed')} -- {c.detail}")
    return 0


def main(argv=None) -> int:
    import argparse
    argv = sys.argv[1:] if argv is None else list(argv)
    if "--inside" in argv:
        return inside(argv)
    ap = argparse.ArgumentParser(prog="evas faults")
    ap.add_argument("names", nargs="*", help="faults to run (default: all)")
    ap.add_argument("--no-layout", action="store_true", help="skip the layout faults")
    ap.add_argument("--report", default=str(REPORT))
    a = ap.parse_args(argv)
    try:
        plants()
    except PatchError as e:
        print(f"faults: {e}", file=sys.stderr)
        return 2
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


if __name__ == "__main__":
    sys.exit(main())
