"""Sign-off of EVAS layouts with the IHP SG13G2 kit: DRC, LVS, PEX and a layout check.

Every function returns a structured result with `.ok` and `.summary()` (one line);
none trusts a tool's exit code:

* drc(gds, cell, outdir)        kit deck run_drc.py, full deck (main + extra rules)
                                with antenna, --no_density; counts read from the
                                .lyrdb by two readers that must agree (parse_lyrdb,
                                klayout.rdb); fails too when the run wrote fewer rule
                                categories than the full deck (drc_full_deck()).
                                evas.drccase holds the gate to layouts with known
                                answers (a case table; the planted layer cases).
* lvs(gds, cdl, cell, outdir)   kit run_lvs.py --run_mode=deep; the verdict is read
                                from the .lvsdb cross-reference (and the log's
                                Outcome line), since run_lvs.py exits 0 on a mismatch.
* pex(gds, cdl, cell, outdir)   klayout-pex 2.5D RC with devices black-boxed
                                (build/kpex-venv); without kpex, a lumped-C
                                extraction with klayout.db on the LVS netlist.
                                Returns an ngspice-ready netlist, checked against
                                the schematic (pins, devices, summed W per terminal
                                nets) and, net by net, its wire C against a second
                                extraction of the same drawing by Magic with the
                                kit's deck (compare_wire_c); check_simulated_wire_c
                                holds what ngspice expands in a bench built from it.
* layout_check(gds, cell)       closed guard rings, shields tied to a ring, and
                                common-centroid matched groups, read from the
                                geometry (the TEXT markers of evas.layout.kit on
                                63/0 only name groups, dummies, rings and shields).

CLI: python -m evas.signoff drc|lvs|pex|layout-check|all ...  (exit 1 on failure).
"""
from __future__ import annotations

import argparse
import glob
import gzip
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from dataclasses import asdict, dataclass, field
from pathlib import Path

from .executor import cores
from . import ROOT
from .layout import cc as _cc

BUILD = ROOT / "build"


# ---------------------------------------------------------------------- environment
def pdk_root() -> Path:
    from . import pdk_root as _root
    return _root()


def kit_tech() -> Path:
    return pdk_root() / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech"


def tool_env() -> dict:
    env = dict(os.environ)
    env["PDK_ROOT"] = str(pdk_root())
    env["PDK"] = "ihp-sg13g2"
    env["KLAYOUT_PATH"] = str(pdk_root() / "ihp-sg13g2" / "libs.tech" / "klayout")
    return env


def _has_mods(py: str) -> bool:
    try:
        r = subprocess.run([py, "-c", "import klayout.db, pandas, docopt, yaml"],
                           capture_output=True, timeout=60)
        return r.returncode == 0
    except (OSError, subprocess.TimeoutExpired):
        return False


_PY = None


def kit_python() -> str:
    """A Python with klayout, pandas, docopt, PyYAML for the kit's run_*.py scripts:
    $EVAS_SIGNOFF_PY, else this interpreter (pip install -e '.[signoff]'), else
    $PYTHON_EXE / /opt/eda/bin/python3 (shipped with the machine's EDA tools)."""
    global _PY
    if _PY:
        return _PY
    for py in [os.environ.get("EVAS_SIGNOFF_PY"), sys.executable, os.environ.get("PYTHON_EXE"),
               "/opt/eda/bin/python3"]:
        if py and _has_mods(py):
            _PY = py
            return py
    raise RuntimeError("no Python with klayout+pandas+docopt+pyyaml: run `make install-signoff`")


def kpex_exe() -> str | None:
    for p in [os.environ.get("EVAS_KPEX"), str(BUILD / "kpex-venv" / "bin" / "kpex"), shutil.which("kpex")]:
        if p and os.path.exists(p):
            return p
    return None


def _run(cmd: list[str], cwd: Path, log: Path, timeout: float) -> tuple[int, float]:
    t0 = time.perf_counter()
    tmp = Path(cwd) / "tmp"          # private TMPDIR: the kit PCell library races on /tmp
    tmp.mkdir(exist_ok=True)
    with open(log, "w") as f:
        try:
            p = subprocess.run(cmd, cwd=cwd, env=dict(tool_env(), TMPDIR=str(tmp)), stdout=f, stderr=subprocess.STDOUT,
                               timeout=timeout)
            rc = p.returncode
        except subprocess.TimeoutExpired:
            f.write("\nEVAS: timed out\n")
            rc = -9
    return rc, time.perf_counter() - t0


def _fresh(outdir) -> Path:
    out = Path(outdir).resolve()
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    return out


# ---------------------------------------------------------------------- DRC
# Options of every DRC gate: the kit's full deck (main tables + extra rules) with the
# antenna rules (off by default in run_drc.py) and without density (a lone block always
# fails density; density and fill belong to a finished tile).
DRC_OPTIONS = ("--no_density", "--antenna")
ANTENNA_PREFIX = "Ant."             # antenna categories: Ant.a, Ant.b_Metal1, ..., Ant.i


@dataclass
class DRCResult:
    gds: str
    cell: str
    lyrdb: str | None
    errors: dict[str, int]          # rule -> count (only rules with violations)
    rules_checked: int              # rule categories the run's lyrdb(s) hold
    wall: float
    log: str
    problem: str = ""               # tool failure, or fewer categories than the full deck
    full_deck: int = 0              # categories of the full deck (drc_full_deck()); 0: unknown
    missing: list[str] = field(default_factory=list)   # full-deck categories the run lacks

    @property
    def total(self) -> int:
        return sum(self.errors.values())

    @property
    def antenna(self) -> dict[str, int]:
        return {k: v for k, v in self.errors.items() if k.startswith(ANTENNA_PREFIX)}

    @property
    def whole(self) -> bool:
        """The run wrote its database and checked every category of the full deck (a run
        with fewer categories, or whose full deck is unknown, is not)."""
        return (not self.problem and self.lyrdb is not None
                and self.full_deck > 0 and self.rules_checked >= self.full_deck and not self.missing)

    @property
    def ok(self) -> bool:
        # a run that is not whole fails, even clean
        return self.whole and self.total == 0

    def summary(self, timed: bool = True) -> str:
        """One line; timed=False leaves out the wall time (a committed report holds only
        what every run gives again)."""
        wall = f", {self.wall:.1f} s" if timed else ""
        if self.lyrdb is None:
            return f"DRC {self.cell}: ERROR {self.problem}" + (f" ({self.wall:.1f} s)" if timed else "")
        head = "PASS" if self.ok else "FAIL"
        worst = ", ".join(f"{k}:{v}" for k, v in sorted(self.errors.items(), key=lambda kv: -kv[1])[:6])
        ant = sum(self.antenna.values())
        return (f"DRC {self.cell}: {head} {self.total} errors in {len(self.errors)} rules, "
                f"{ant} antenna ({self.rules_checked}/{self.full_deck or '?'} categories checked"
                f"{wall}){' — ' + self.problem if self.problem else ''}"
                f"{' — ' + worst if worst else ''}")


def _unq(s: str) -> str:
    s = (s or "").strip()
    return s[1:-1] if len(s) >= 2 and s[0] == s[-1] == "'" else s


def lyrdb_categories(path) -> set[str]:
    """Names of the rule categories a KLayout .lyrdb holds (sub-categories as a.b)."""
    return parse_lyrdb(path, names=True)[1]


def parse_lyrdb(path, names: bool = False) -> tuple[dict[str, int], int | set[str]]:
    """(violations per rule, number of rule categories) from a KLayout .lyrdb;
    names=True: (violations per rule, set of category names). Antenna categories
    keep the kit's names (Ant.a, Ant.b_Metal1 ... Ant.i), distinct from the rest."""
    root = ET.parse(path).getroot()
    cats = set()

    def walk(el, prefix=""):
        for c in el.findall("category"):
            name = _unq(c.findtext("name", ""))
            full = f"{prefix}.{name}" if prefix else name
            cats.add(full)
            sub = c.find("categories")
            if sub is not None:
                walk(sub, full)

    top = root.find("categories")
    if top is not None:
        walk(top)
    counts: dict[str, int] = {}
    items = root.find("items")
    for it in (items.findall("item") if items is not None else []):
        cat = ".".join(_unq(p) for p in re.findall(r"'[^']*'|[^.]+", it.findtext("category", "")))
        counts[cat] = counts.get(cat, 0) + 1
    return counts, (cats if names else len(cats))


def rdb_counts(path) -> tuple[dict[str, int], set[str]]:
    """The second reader of a .lyrdb: KLayout's own report database (klayout.rdb), its
    categories named by their parent chain and its items counted per category. It shares
    nothing with parse_lyrdb (ElementTree and the names' quoting); drc_verdict holds one
    against the other, so that a reader that drops or miscounts a rule fails the gate."""
    import klayout.rdb as rdb
    db = rdb.ReportDatabase("")
    db.load(str(path))

    def full(c) -> str:
        names = []
        while c is not None:
            names.append(c.name())
            c = c.parent()
        return ".".join(reversed(names))

    cats: set[str] = set()

    def walk(cs):
        for c in cs:
            cats.add(full(c))
            walk(c.each_sub_category())

    walk(db.each_category())
    counts: dict[str, int] = {}
    for it in db.each_item():
        k = full(db.category_by_id(it.category_id()))
        counts[k] = counts.get(k, 0) + 1
    return counts, cats


def readers_disagree(dbs: list, errors: dict[str, int], cats: set[str]) -> str:
    """'' when KLayout's reader (rdb_counts) finds in `dbs` the same categories and the
    same count per rule as parse_lyrdb did (`errors`, `cats`), else what differs."""
    e2: dict[str, int] = {}
    c2: set[str] = set()
    for d in dbs:
        e, c = rdb_counts(d)
        c2 |= c
        for k, v in e.items():
            e2[k] = e2.get(k, 0) + v
    diff = [f"{k} {errors.get(k, 0)} against {e2.get(k, 0)}" for k in sorted(set(errors) | set(e2))
            if errors.get(k, 0) != e2.get(k, 0)]
    if cats != c2:
        diff.append(f"{len(cats)} categories against {len(c2)}")
    if not diff:
        return ""
    return (f"the two readers of the report database disagree (parse_lyrdb against klayout.rdb): "
            f"{', '.join(diff[:5])}{' ...' if len(diff) > 5 else ''}")


# The full deck's rule categories, from the kit deck itself. A text count of the deck
# files is wrong: categories are written by `output()` calls inside loops (antenna.drc
# has 9 output calls writing 31 categories: Ant.b_/Ant.e_ per metal, Ant.d_/Ant.f_ per
# via) and under switches (PRECHECK_DRC, RECOMMENDED, FEOL/BEOL, the extra-rules deck).
# So the deck is run, with the options of every gate (DRC_OPTIONS), on a reference
# layout of one 1 um Metal1 square: KLayout writes a category at each output() call
# whether or not anything violates it, so the names do not depend on the layout
# (measured: the same 893 names for the square and for the mirror cell, 862 without
# --antenna). Cached under build/drc_ref/ per hash of the deck files, the options and
# the klayout version, so a changed deck is re-measured.
def _drc_ref_key() -> str:
    import hashlib
    h = hashlib.sha256(" ".join(DRC_OPTIONS).encode())
    deck = kit_tech() / "drc"
    for f in sorted([deck / "run_drc.py", *deck.rglob("*.drc")]):
        h.update(str(f.relative_to(deck)).encode())
        h.update(f.read_bytes())
    try:
        v = subprocess.run([os.environ.get("KLAYOUT", "klayout"), "-v"], capture_output=True,
                           text=True, timeout=60).stdout.strip()
    except (OSError, subprocess.TimeoutExpired):
        v = "?"
    h.update(v.encode())
    return h.hexdigest()[:16]


def drc_full_deck(timeout: float = 900) -> frozenset[str]:
    """Rule categories of the kit's full deck with DRC_OPTIONS (see above)."""
    import fcntl
    ref = BUILD / "drc_ref"
    ref.mkdir(parents=True, exist_ok=True)
    cache = ref / f"{_drc_ref_key()}.json"
    with open(ref / ".lock", "w") as lk:           # one reference run at a time (xdist)
        fcntl.flock(lk, fcntl.LOCK_EX)
        if cache.exists():
            return frozenset(json.loads(cache.read_text())["categories"])
        run = _fresh(ref / "run")
        gds = run / "evas_drc_ref.gds"
        mk = ("import klayout.db as k, sys; ly = k.Layout(); ly.dbu = 0.001; c = ly.create_cell('evas_drc_ref'); "
              "c.shapes(ly.layer(8, 0)).insert(k.Box(0, 0, 1000, 1000)); ly.write(sys.argv[1])")
        subprocess.run([kit_python(), "-c", mk, str(gds)], check=True, timeout=120)
        cmd = [kit_python(), str(kit_tech() / "drc" / "run_drc.py"), f"--path={gds}",
               "--topcell=evas_drc_ref", f"--run_dir={run}", *DRC_OPTIONS]
        rc, wall = _run(cmd, run, run / "evas_drc.log", timeout)
        cats: set[str] = set()
        for d in glob.glob(str(run / "*.lyrdb")):
            cats |= lyrdb_categories(d)
        if not cats:
            raise RuntimeError(f"full-deck reference run wrote no categories (exit {rc}, {run})")
        tmp = cache.with_suffix(".tmp")
        tmp.write_text(json.dumps({"options": list(DRC_OPTIONS), "count": len(cats), "wall_s": round(wall, 1),
                                   "categories": sorted(cats)}, indent=0))
        os.replace(tmp, cache)
        return frozenset(cats)


def drc_verdict(dbs: list, gds, cell: str, wall: float = 0.0, log: str = "",
                full: frozenset[str] | None = None) -> DRCResult:
    """DRCResult of a run's lyrdb file(s): violations per rule, and the run's rule
    categories held against the full deck's (`full`, default drc_full_deck())."""
    errors: dict[str, int] = {}
    cats: set[str] = set()
    for d in dbs:
        e, names = parse_lyrdb(d, names=True)
        cats |= names
        for k, v in e.items():
            errors[k] = errors.get(k, 0) + v
    r = DRCResult(str(gds), cell, ";".join(str(d) for d in dbs), errors, len(cats), wall, str(log))
    try:
        disagree = readers_disagree(dbs, errors, cats)
    except (RuntimeError, OSError) as e:
        disagree = f"the report database could not be read again (klayout.rdb): {e}"
    try:
        full = drc_full_deck() if full is None else full
    except (RuntimeError, OSError, subprocess.SubprocessError) as e:
        r.problem = "; ".join(x for x in (f"full deck unknown: {e}", disagree) if x)
        return r
    r.full_deck = len(full)
    r.missing = sorted(full - cats)
    if r.rules_checked < r.full_deck or r.missing:
        ant = sum(1 for m in r.missing if m.startswith(ANTENNA_PREFIX))
        r.problem = (f"deck checked {r.rules_checked} of the full deck's {r.full_deck} rule categories "
                     f"({len(r.missing)} missing, {ant} of them antenna: "
                     f"{', '.join(r.missing[:5])}{' ...' if len(r.missing) > 5 else ''})")
    if disagree:                     # a run whose two readers differ is not whole: it cannot pass
        r.problem = "; ".join(x for x in (r.problem, disagree) if x)
    return r


def drc(gds, cell: str, outdir, extra: list[str] | None = None, timeout: float = 3600) -> DRCResult:
    """Kit DRC, full deck with antenna and without density (DRC_OPTIONS). Fails on any
    violation, and when the run's lyrdb(s) hold fewer rule categories than the full deck
    (`extra` options that drop tables or rules make a run that cannot pass)."""
    out = _fresh(outdir)
    gds = Path(gds).resolve()
    cmd = [kit_python(), str(kit_tech() / "drc" / "run_drc.py"), f"--path={gds}",
           f"--topcell={cell}", f"--run_dir={out}", *DRC_OPTIONS] + list(extra or [])
    log = out / "evas_drc.log"
    rc, wall = _run(cmd, out, log, timeout)
    dbs = sorted(glob.glob(str(out / "*.lyrdb")))
    if not dbs:
        return DRCResult(str(gds), cell, None, {}, 0, wall, str(log), f"no .lyrdb (exit {rc})")
    return drc_verdict(dbs, gds, cell, wall, str(log))


# ---------------------------------------------------------------------- LVS
@dataclass
class LVSResult:
    gds: str
    cell: str
    match: bool
    status: str                      # log Outcome line or xref verdict
    circuits: dict[str, str] = field(default_factory=dict)   # circuit pair -> status
    nets: list[str] = field(default_factory=list)            # mismatched net pairs
    devices: list[str] = field(default_factory=list)         # mismatched device pairs
    pins: list[str] = field(default_factory=list)            # mismatched pin pairs
    lvsdb: str | None = None
    extracted: str | None = None
    wall: float = 0.0
    log: str = ""

    @property
    def ok(self) -> bool:
        return self.match

    def summary(self, timed: bool = True) -> str:
        """One line; timed=False leaves out the wall time (for a committed report)."""
        head = "MATCH" if self.match else "FAIL"
        extra = ""
        if not self.match:
            extra = (f" — {len(self.nets)} nets, {len(self.devices)} devices, {len(self.pins)} pins "
                     f"mismatched{': ' + '; '.join((self.devices + self.nets + self.pins)[:4]) if self.devices or self.nets or self.pins else ''}")
        wall = f"; {self.wall:.1f} s" if timed else ""
        return f"LVS {self.cell}: {head} ({self.status}{wall}){extra}"


def _xref(lvsdb: str):
    """Read the cross-reference of a .lvsdb with klayout.db; None if unavailable."""
    try:
        import klayout.db as kdb
    except ImportError:
        return None
    lvs = kdb.LayoutVsSchematic()
    lvs.read(lvsdb)
    x = lvs.xref()
    if x is None:
        return None
    good = {kdb.NetlistCrossReference.Match, kdb.NetlistCrossReference.MatchWithWarning}
    # a device pair that matches only with a warning differs in a parameter the kit LVS
    # compares (W, L, rppd w/l/b/m, MIM area/perimeter): a mis-sized device, an error
    good_dev = {kdb.NetlistCrossReference.Match}
    st = lambda s: str(s).split(".")[-1]
    nm = lambda o: o.expanded_name() if hasattr(o, "expanded_name") else (o.name if o else "-")
    res = {"circuits": {}, "nets": [], "devices": [], "pins": [], "ok": True}
    for cp in x.each_circuit_pair():
        a, b = cp.first(), cp.second()
        key = f"{a.name if a else '-'}/{b.name if b else '-'}"
        res["circuits"][key] = st(cp.status())
        if cp.status() not in good:
            res["ok"] = False
        for npair in x.each_net_pair(cp):
            if npair.status() not in good:
                res["nets"].append(f"net {nm(npair.first())}/{nm(npair.second())}:{st(npair.status())}")
        for dp in x.each_device_pair(cp):
            if dp.status() not in good_dev:
                res["ok"] = False
                res["devices"].append(f"dev {nm(dp.first())}/{nm(dp.second())}:{st(dp.status())}")
        for pp in x.each_pin_pair(cp):
            if pp.status() not in good:
                res["pins"].append(f"pin {nm(pp.first())}/{nm(pp.second())}:{st(pp.status())}")
    if not res["circuits"]:
        res["ok"] = False
    return res


def lvs(gds, cdl, cell: str, outdir, extra: list[str] | None = None, timeout: float = 3600) -> LVSResult:
    """Kit LVS in deep mode. Match only if the log says PASS and every circuit,
    net, device and pin pair of the .lvsdb cross-reference matches."""
    out = _fresh(outdir)
    gds, cdl = Path(gds).resolve(), Path(cdl).resolve()
    cmd = [kit_python(), str(kit_tech() / "lvs" / "run_lvs.py"), f"--layout={gds}",
           f"--netlist={cdl}", f"--topcell={cell}", f"--run_dir={out}", "--run_mode=deep"] + list(extra or [])
    log = out / "evas_lvs.log"
    rc, wall = _run(cmd, out, log, timeout)
    text = log.read_text(errors="replace")
    m = re.search(r"Outcome\s*\|\s*(.*?)\s*\|", text)
    status = m.group(1) if m else f"no outcome line (exit {rc})"
    log_pass = bool(m and "PASS" in m.group(1))
    dbs = sorted(glob.glob(str(out / "*.lvsdb")))
    ext = sorted(glob.glob(str(out / "*_extracted.cir")))
    r = LVSResult(str(gds), cell, False, status, lvsdb=dbs[0] if dbs else None,
                  extracted=ext[0] if ext else None, wall=wall, log=str(log))
    if not dbs:
        return r
    x = _xref(dbs[0])
    if x is None:                     # no klayout module: the log decides
        r.match = log_pass
        return r
    r.circuits, r.nets, r.devices, r.pins = x["circuits"], x["nets"], x["devices"], x["pins"]
    r.match = log_pass and x["ok"]
    # every schematic pin must come out of the layout as a labelled port
    if r.extracted:
        try:
            got = {p.lower() for p in parse_subckt(r.extracted, cell).ports}
            sch = parse_subckt(cdl, cell)
            # a schematic port that nothing inside connects to has no layout pin
            want = {p.lower() for p in sch.ports} - no_connect_ports(sch)
            r.pins += [f"pin {p} not labelled in layout" for p in sorted(want - got)]
            r.match = r.match and want <= got
        except ValueError as e:
            r.pins.append(str(e))
            r.match = False
    return r


# ---------------------------------------------------------------------- netlists
@dataclass
class Netlist:
    name: str
    ports: list[str]
    devices: list[dict]              # {name, model, nets: [...], params: {k: float}}
    touched: frozenset = frozenset()  # every node any element line inside names (any model)


_SI = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
       "f": 1e-15, "a": 1e-18}


def spice_num(s: str) -> float | None:
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", s.strip().lower())
    if not m:
        return None
    return float(m.group(1)) * _SI.get(m.group(2) or "", 1.0)


def _logical(text: str) -> list[str]:
    lines: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw.strip())
    return lines


KIT_MODELS = re.compile(r"^(sg13_(lv|hv)_(n|p)mos|rppd|rsil|rhigh|res_rppd|res_rsil|res_rhigh|cap_cmim|"
                        r"cap_rfcmim|ptap1|ntap1|dantenna|dpantenna)$", re.I)


def parse_subckt(path_or_text, cell: str | None = None) -> Netlist:
    """Ports and kit devices (M/R/C/X cards naming a kit model) of one .SUBCKT."""
    text = Path(path_or_text).read_text() if isinstance(path_or_text, (str, Path)) and "\n" not in str(path_or_text) else str(path_or_text)
    cur, ports, devs, found, touched = None, [], [], None, set()
    for ln in _logical(text):
        tok = ln.split()
        kw = tok[0].lower()
        if kw == ".subckt":
            cur = tok[1]
            if cell is None or cur.lower() == cell.lower():
                found, ports, devs, touched = cur, [t for t in tok[2:] if "=" not in t], [], set()
            continue
        if kw.startswith(".ends"):
            if found and cur == found:
                break
            cur = None
            continue
        if cur is None or cur != found or kw.startswith("."):
            continue
        params = {}
        pos = []
        for t in tok[1:]:
            if "=" in t:
                k, v = t.split("=", 1)
                params[k.lower()] = spice_num(v) if spice_num(v) is not None else v
            else:
                pos.append(t)
        touched.update(_base(t) for t in pos[:-1])      # nodes (the last token is the model)
        model = next((p for p in reversed(pos) if KIT_MODELS.match(p)), None)
        if model is None:
            continue
        nets = pos[:pos.index(model)]
        devs.append({"name": tok[0], "model": model.lower(), "nets": nets, "params": params})
    if found is None:
        raise ValueError(f"no .SUBCKT {cell or ''} in netlist")
    return Netlist(found, ports, devs, frozenset(touched))


def _base(net: str) -> str:
    """kpex sub-node 'd.P1.GatPoly' / 'o.$12.Metal1' -> net 'd'."""
    return net.split(".")[0].lower()


def device_signature(nl: Netlist) -> dict[str, float]:
    """Summed width (µm, x m) per (model, L, terminal nets); MOS source/drain unordered."""
    sig: dict[str, float] = {}
    for d in nl.devices:
        p = d["params"]
        nets = [_base(n) for n in d["nets"]]
        mod = d["model"]
        mult = float(p.get("m", 1) or 1) if isinstance(p.get("m", 1), (int, float)) else 1.0
        w = p.get("w")
        l = p.get("l")
        if re.match(r"sg13_.._.mos", mod):
            if len(nets) >= 4:
                dn, g, s, b = nets[:4]
                nets = [min(dn, s), g, max(dn, s), b]
            key = f"{mod} l={l * 1e6 if isinstance(l, float) else l:.4g} [{' '.join(nets)}]"
            sig[key] = sig.get(key, 0.0) + (w * 1e6 if isinstance(w, float) else 0.0) * mult
        else:
            key = f"{mod} w={w} l={l} [{' '.join(nets)}]"
            sig[key] = sig.get(key, 0.0) + mult
    return {k: round(v, 6) for k, v in sig.items()}


@dataclass
class NetlistCheck:
    ok: bool
    pins_schematic: list[str]
    pins_extracted: list[str]
    missing_pins: list[str]
    extra_pins: list[str]
    devices_schematic: int           # instances x m
    devices_extracted: int
    signature_diff: dict[str, tuple]  # key -> (schematic, extracted)

    def summary(self) -> str:
        return ("netlist check " + ("PASS" if self.ok else "FAIL")
                + f": pins {len(self.pins_extracted)}/{len(self.pins_schematic)}"
                + (f" missing {self.missing_pins}" if self.missing_pins else "")
                + (f" extra {self.extra_pins}" if self.extra_pins else "")
                + f", device units {self.devices_extracted}/{self.devices_schematic}"
                + (f", {len(self.signature_diff)} size/connection differences" if self.signature_diff else ""))


def no_connect_ports(nl: Netlist) -> set[str]:
    """Ports of a subckt that no device or instance inside it touches (the references and
    outputs of a conveyor a section does not hold): a layout has nothing to pin there."""
    return {p.lower() for p in nl.ports if p.lower() not in nl.touched}


def check_netlist(schematic: Netlist, extracted: Netlist) -> NetlistCheck:
    """Pins (as sets) and devices (summed W per model/L/terminal nets) must agree; a
    schematic port that nothing inside connects to is not expected in the layout."""
    nc = no_connect_ports(schematic)
    ps = [p.lower() for p in schematic.ports if p.lower() not in nc]
    pe = [p.lower() for p in extracted.ports]
    units = lambda nl: sum(int(d["params"].get("m", 1)) if isinstance(d["params"].get("m", 1), (int, float)) else 1
                           for d in nl.devices)
    ss, se = device_signature(schematic), device_signature(extracted)
    diff = {k: (ss.get(k), se.get(k)) for k in set(ss) | set(se)
            if ss.get(k) is None or se.get(k) is None or abs(ss[k] - se[k]) > 1e-3 * max(ss[k], se[k])}
    missing = sorted(set(ps) - set(pe))
    extra = sorted(set(pe) - set(ps))
    nu_s, nu_e = units(schematic), units(extracted)
    # unit counts are reported; LVS-style netlists merge parallel units, so the
    # verdict rests on the summed-width signature, which also covers the counts
    return NetlistCheck(not missing and not extra and not diff, ps, pe, missing, extra, nu_s, nu_e, diff)


def ngspice_ready(text: str) -> str:
    """Make an extracted netlist runnable with the kit models: kit devices as X
    subcircuit calls, A=/P= (and AS/AD/PS/PD on caps) dropped from cap_cmim cards,
    'm=' kept. kpex already writes X devices; the LVS netlist does not."""
    res = []
    for ln in _logical(text):
        tok = ln.split()
        head = tok[0]
        pos = [t for t in tok[1:] if "=" not in t]
        model = next((p for p in reversed(pos) if KIT_MODELS.match(p)), None)
        if model is None:
            res.append(ln)
            continue
        if head[0].upper() in "MRCDQ":
            head = "X" + head
        body = tok[1:]
        if model.lower().startswith("cap_"):
            body = [t for t in body if not re.match(r"(a|p)=", t, re.I)]
        i = body.index(model)
        if model.lower() in ("rppd", "rsil", "rhigh") and i >= 4 and spice_num(body[i - 1]) is not None:
            body = body[:i - 1] + body[i:]      # 'R1 a b sub 1k rppd ...' -> drop the bare value
        res.append(" ".join([head] + body))
    return "\n".join(res) + "\n"


_MOS = re.compile(r"sg13_(lv|hv)_[np]mos$", re.I)


def _mos_cards(text: str):
    """(subckt, line index, model, [d g s b], {param: value}) of every MOS card."""
    sub = ""
    for i, ln in enumerate(text):
        tok = ln.split()
        if not tok:
            continue
        if tok[0].lower() == ".subckt" and len(tok) > 1:
            sub = tok[1].lower()
            continue
        if tok[0][0] not in "XxMm":
            continue
        pos = [t for t in tok[1:] if "=" not in t]
        model = next((t for t in pos if _MOS.match(t)), None)
        if model is None:
            continue
        nets = pos[:pos.index(model)]
        par = {}
        for t in tok[1:]:
            if "=" in t:
                k, v = t.split("=", 1)
                par[k.lower()] = spice_num(v)
        yield sub, i, model.lower(), [n.lower() for n in nets], par


def restore_fingers(text: str, schematic: str) -> str:
    """LVS merges parallel units of a MOS into one card of the summed W; the kit's models
    are not additive in W (a 1:2 mirror of 4/2 um units in weak inversion reads 2.38 with
    one 8 um device and 2.04 with two 4 um ones). Give each merged card ng = W / the
    schematic's unit finger width (w/ng of the schematic devices with the same model, L
    and gate net in the same subcircuit, else the same model and L) when W is a whole
    multiple of it, so the extracted netlist simulates the drawn fingers."""
    sch_lines = _logical(schematic)
    by_gate: dict[tuple, set] = {}
    by_l: dict[tuple, set] = {}
    for sub, _, model, nets, par in _mos_cards(sch_lines):
        w, l, ng = par.get("w"), par.get("l"), par.get("ng") or 1
        if not w or not l:
            continue
        wu = round(w / ng * 1e9)                  # nm
        lk = round(l * 1e9)
        if len(nets) >= 2:
            by_gate.setdefault((sub, model, lk, nets[1]), set()).add(wu)
        by_l.setdefault((model, lk), set()).add(wu)
    lines = text.splitlines()
    for sub, i, model, nets, par in list(_mos_cards(lines)):
        w, l = par.get("w"), par.get("l")
        if "ng" in par or not w or not l:
            continue
        lk, wn = round(l * 1e9), w * 1e9
        for cands in (by_gate.get((sub, model, lk, nets[1] if len(nets) > 1 else "")), by_l.get((model, lk))):
            fits = sorted((u for u in (cands or ()) if u > 0 and abs(wn / u - round(wn / u)) < 1e-3 * wn / u),
                          reverse=True)
            if fits:
                n = round(wn / fits[0])
                if n >= 2:
                    lines[i] += f" ng={n}"
                break
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------- PEX
@dataclass
class PEXResult:
    cell: str
    engine: str                      # 'kpex-2.5D-RC' or 'klayout.db-lumpedC'
    netlist: str | None              # ngspice-ready .SUBCKT file
    ports: list[str]
    n_res: int
    n_cap: int
    c_total_f: float                 # total parasitic capacitance, F
    check: NetlistCheck | None
    wall: float
    log: str
    problem: str = ""
    wire: "WireCCheck | None" = None   # the netlist's wire C against Magic's (compare_wire_c)

    @property
    def ok(self) -> bool:
        return (not self.problem and self.netlist is not None and self.check is not None and self.check.ok
                and self.wire is not None and self.wire.ok)

    def summary(self, timed: bool = True) -> str:
        """One line; timed=False leaves out the wall time (for a committed report)."""
        wall = f" ({self.wall:.1f} s)" if timed else ""
        if self.problem:
            return f"PEX {self.cell}: ERROR {self.problem}{wall}"
        return (f"PEX {self.cell}: {'PASS' if self.ok else 'FAIL'} {self.engine}, {self.n_res} R, "
                f"{self.n_cap} C ({self.c_total_f * 1e15:.2f} fF), ports {' '.join(self.ports)}; "
                f"{self.check.summary() if self.check else 'no check'}; "
                f"{self.wire.summary() if self.wire else 'wire C not compared'}{wall}")


def _count_rc(text: str) -> tuple[int, int, float]:
    nr = nc = 0
    ct = 0.0
    for ln in _logical(text):
        t = ln.split()
        if re.match(r"^(R|Rext)", t[0], re.I) and len(t) >= 4 and spice_num(t[3]) is not None:
            nr += 1
        elif re.match(r"^(C|Cext)", t[0], re.I) and len(t) >= 4 and spice_num(t[3]) is not None:
            nc += 1
            ct += spice_num(t[3])
    return nr, nc, ct


def pex(gds, cdl, cell: str, outdir, engine: str = "auto", timeout: float = 3600) -> PEXResult:
    """Parasitic extraction. engine: 'kpex' (klayout-pex 2.5D RC, devices black-boxed),
    'kdb' (lumped C per net with klayout.db on the LVS netlist), or 'auto'."""
    out = _fresh(outdir)
    t_all = time.perf_counter()
    gds, cdl = Path(gds).resolve(), Path(cdl).resolve()
    sch = parse_subckt(cdl, cell)
    exe = kpex_exe()
    if engine == "kpex" or (engine == "auto" and exe):
        if not exe:
            return PEXResult(cell, "kpex-2.5D-RC", None, [], 0, 0, 0.0, None, 0.0, "",
                             "kpex not installed (make kpex-venv)")
        log = out / "evas_kpex.log"
        cmd = [exe, "extract", "--pdk", "ihp-sg13g2", "--gds", str(gds), "--schematic", str(cdl),
               "--cell", cell, "--2.5D", "--mode", "RC", "--blackbox", "true",
               "--threads", str(min(4, cores())), "--out-dir", str(out / "kpex")]
        rc, wall = _run(cmd, out, log, timeout)
        nets = sorted(glob.glob(str(out / "kpex" / "**" / "*_k25d_pex_netlist.spice"), recursive=True))
        if not nets:
            return PEXResult(cell, "kpex-2.5D-RC", None, [], 0, 0, 0.0, None, wall, str(log),
                             f"kpex wrote no netlist (exit {rc})")
        raw = Path(nets[0]).read_text()
        eng = "kpex-2.5D-RC"
    else:
        t0 = time.perf_counter()
        lr = lvs(gds, cdl, cell, out / "lvs")
        if not lr.extracted:
            return PEXResult(cell, "klayout.db-lumpedC", None, [], 0, 0, 0.0, None,
                             time.perf_counter() - t0, lr.log, "LVS wrote no extracted netlist")
        raw = _lumped_c(gds, cell, Path(lr.extracted).read_text())
        wall, log, eng = time.perf_counter() - t0, Path(lr.log), "klayout.db-lumpedC"
    ready = restore_fingers(ngspice_ready(raw), Path(cdl).read_text())
    dst = out / f"{cell}_pex.spice"
    dst.write_text(f"* EVAS post-layout netlist of {cell} ({eng}); kit devices as X subcircuits\n" + ready)
    ext = parse_subckt(ready, cell)
    nr, nc, ct = _count_rc(ready)
    # the second extraction: Magic with the kit's deck, of the same physics as the engine
    # (kpex: substrate and coupling C; the lumped-C engine: substrate only)
    gnd = ground_ports(ext.ports) or ("0",)
    ref = magic_wire_c(gds, cell, out / "magic", coupling=eng.startswith("kpex"), ground=gnd)
    wire = compare_wire_c(netlist_wire_c(dst.read_text(), cell), ref, "extracted netlist", ground=gnd)
    write_wire_reference(dst, ref, gnd)
    return PEXResult(cell, eng, str(dst), ext.ports, nr, nc, ct, check_netlist(sch, ext),
                     time.perf_counter() - t_all, str(log), wire=wire)


# the bench ngspice simulates must carry the extracted netlist's C on every net to this
# factor (a copy: only the last digit written, 4 significant, may differ)
CARRY_BAND = (0.999, 1.001)


def bench_node_c(netlist: str, wd) -> dict[str, float]:
    """C on every node of a rendered deck as ngspice itself expands it (`listing e`, the
    kit's .spiceinit and models loaded): every C card whose value is a number (a kit
    device's C names its model and is left out), summed per node, ground '0' left out."""
    from . import sim
    wd = sim._workdir(Path(wd))              # a fresh run folder with the kit's .spiceinit
    body = re.sub(r"(?ims)^\.control\b.*?^\.endc\b.*?$", "", netlist).rstrip()
    body = re.sub(r"(?im)^\.end\s*$", "", body).rstrip()
    (wd / "deck.cir").write_text(body + "\n.control\nlisting e\n.endc\n.end\n")
    p = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=wd, env=sim.kit_env(),
                       capture_output=True, text=True)
    (wd / "ngspice.log").write_text(p.stdout + p.stderr)
    per: dict[str, float] = {}
    seen = False
    for ln in p.stdout.splitlines():
        m = re.match(r"\s*\d+\s*:\s*(\S.*)$", ln)
        if not m:
            continue
        seen = True
        t = m.group(1).split()
        if t[0][0].lower() != "c" or len(t) < 4 or spice_num(t[3]) is None or t[1] == t[2]:
            continue
        for n in (t[1], t[2]):
            if n != "0":
                per[n.lower()] = per.get(n.lower(), 0.0) + spice_num(t[3])
    if not seen:
        raise RuntimeError(f"ngspice listed no expanded deck: {wd / 'ngspice.log'}")
    return per


def simulated_wire_c(bench: str, bench_schematic: str, wd) -> dict[str, float]:
    """The wire C that the post-layout bench adds on each net, read from what ngspice
    expands: C per node of the bench with the extracted core less that of the same bench
    with the schematic core, a node named by its last component ('xdut.xcore.x2' -> x2; a
    port of the core is the block's node it connects to). Two nodes of one name: error."""
    a = bench_node_c(bench, Path(wd) / "post")
    b = bench_node_c(bench_schematic, Path(wd) / "schematic")
    out: dict[str, float] = {}
    src: dict[str, str] = {}
    for node in set(a) | set(b):
        dc = a.get(node, 0.0) - b.get(node, 0.0)
        if abs(dc) < 1e-19:
            continue
        name = node.rsplit(".", 1)[-1]
        if name in src:
            raise ValueError(f"nodes {src[name]} and {node} both end in '{name}'")
        src[name] = node
        out[name] = dc
    return out


def check_simulated_wire_c(pex_netlist, cell: str, bench: str, bench_schematic: str, wd) -> list[WireCCheck]:
    """What the post-layout simulation carries, held twice: against the extracted netlist
    the bench was built from (a copy: CARRY_BAND) and against the second extraction pex()
    kept beside it (WIRE_C_BAND)."""
    ref, gnd = read_wire_reference(pex_netlist)
    sim_c = simulated_wire_c(bench, bench_schematic, wd)
    text = Path(pex_netlist).read_text()
    own = WireC(f"the extracted netlist {Path(pex_netlist).name}", netlist_wire_c(text, cell))
    ports = parse_subckt(text, cell).ports
    g = tuple(gnd) + ground_ports(ports) + ("0",)
    return [compare_wire_c(sim_c, own, "simulated bench", ground=g, band=CARRY_BAND),
            compare_wire_c(sim_c, ref, "simulated bench", ground=g)]


GROUND_NAMES = ("vss", "gnd", "sub!", "0")


def ground_ports(ports) -> tuple[str, ...]:
    """The ports of an extracted netlist that are its ground (the far end of every Cpar)."""
    return tuple(p for p in ports if p.lower() in GROUND_NAMES)


def wire_reference_path(netlist) -> Path:
    """Where pex() keeps the second extraction's wire C beside the netlist it wrote."""
    p = Path(netlist)
    return p.with_name(p.name.replace("_pex.spice", "") + "_wire_c.json")


def write_wire_reference(netlist, ref: WireC, ground) -> Path:
    path = wire_reference_path(netlist)
    path.write_text(json.dumps(dict(source=ref.source, ground=list(ground), nets=ref.nets,
                                    unnamed=ref.unnamed, unnamed_c=ref.unnamed_c, problem=ref.problem),
                               indent=1, sort_keys=True))
    return path


def read_wire_reference(netlist) -> tuple[WireC, tuple[str, ...]]:
    """The second extraction pex() wrote beside `netlist`; a missing one is a WireC with
    a problem (the comparison then fails)."""
    path = wire_reference_path(netlist)
    if not path.is_file():
        return WireC("Magic", {}, problem=f"no second extraction beside the netlist ({path.name})"), ("0",)
    d = json.loads(path.read_text())
    return (WireC(d["source"], d["nets"], d["unnamed"], d["unnamed_c"], d["problem"]),
            tuple(d["ground"]))


# SG13G2's wire layers: GDS drawing and label layer, and the type class under which the
# kit's Magic extraction deck gives their capacitance to substrate.
WIRE_LAYERS = {"GatPoly": ((5, 0), None, "allpoly"), "Metal1": ((8, 0), (8, 25), "allm1"),
               "Metal2": ((10, 0), (10, 25), "allm2"), "Metal3": ((30, 0), (30, 25), "allm3"),
               "Metal4": ((50, 0), (50, 25), "allm4"), "Metal5": ((67, 0), (67, 25), "allm5"),
               "TopMetal1": ((126, 0), (126, 25), "allm6"), "TopMetal2": ((134, 0), (134, 25), "allm7")}
# the cuts joining WIRE_LAYERS in order: Cont, Via1..Via4, TopVia1, TopVia2
WIRE_VIAS = ((6, 0), (19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0))
ACTIV, POLYRES = (1, 0), (128, 0)


def magic_tech() -> Path:
    return pdk_root() / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech"


def kit_wire_c(tech=None, variant: str = "()") -> dict[str, tuple[float, float]]:
    """{layer: (area aF/um2, perimeter aF/um)} of a wire to substrate, read from the kit's
    Magic extraction deck (`defaultareacap` / `defaultperimeter` of the nominal variant
    '()' of ihp-sg13g2-extract.tech); a layer the deck does not give is an error."""
    tech = Path(tech) if tech else magic_tech()
    want = {v[2]: k for k, v in WIRE_LAYERS.items()}
    got: dict = {}
    on = False
    for ln in tech.read_text().splitlines():
        t = ln.split("#", 1)[0].split()
        if not t:
            continue
        if t[0] == "variants":
            vs = "".join(t[1:]).split(",")
            on = variant in vs or "*" in vs
        elif on and t[0] in ("defaultareacap", "defaultperimeter") and len(t) == 4 and t[1] in want:
            got.setdefault((want[t[1]], t[0]), float(t[3]))
    out = {}
    for k, v in WIRE_LAYERS.items():
        a, p = got.get((k, "defaultareacap")), got.get((k, "defaultperimeter"))
        if a is None or p is None:
            raise ValueError(f"{tech}: no defaultareacap/defaultperimeter of {v[2]} in variant {variant}")
        out[k] = (a, p)
    return out


def _lumped_c(gds: Path, cell: str, extracted: str) -> str:
    """Fallback: add one grounded C per net of the top cell to the LVS netlist: area and
    perimeter of its wires (GatPoly off the gates and resistor bodies, Metal1..TopMetal2)
    times the kit's own coefficients to substrate (kit_wire_c, the kit's Magic deck),
    connectivity and net names by klayout.db (cuts Cont..TopVia2, labels on the *.text
    layers). No coupling, no shielding, no wire R: the figure Magic's extraction with
    coupling off gives (wire_c_reference), which holds it."""
    import klayout.db as kdb
    coeff = kit_wire_c()
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, top, []))
    layers = {k: l2n.make_layer(ly.layer(*v[0]), k) for k, v in WIRE_LAYERS.items()}
    # a poly resistor's body is the device, not a wire joining its two ends
    poly = layers["GatPoly"] - l2n.make_layer(ly.layer(*POLYRES), "PolyRes")
    l2n.register(poly, "GatPolyWire")
    layers["GatPoly"] = poly
    cuts = [l2n.make_layer(ly.layer(*v), f"cut{v[0]}") for v in WIRE_VIAS]
    order = list(layers)
    for x in [*layers.values(), *cuts]:
        l2n.connect(x)
    for i, c in enumerate(cuts):
        l2n.connect(layers[order[i]], c)
        l2n.connect(c, layers[order[i + 1]])
    for k, v in WIRE_LAYERS.items():
        if v[1]:
            l2n.connect(layers[k], l2n.make_text_layer(ly.layer(*v[1]), f"{k}.text"))
    l2n.extract_netlist()
    gates = kdb.Region(top.begin_shapes_rec(ly.layer(*ACTIV))).merged()   # poly over Activ: a gate
    caps: dict[str, float] = {}
    circ = l2n.netlist().circuit_by_name(cell)
    for net in circ.each_net():
        if not net.name:
            continue
        c = 0.0
        for k, reg in layers.items():
            r = l2n.shapes_of_net(net, reg, True).merged()
            if k == "GatPoly":
                r = r - gates
            a, p = coeff[k]
            c += (r.area() * ly.dbu ** 2 * a + r.perimeter() * ly.dbu * p) * 1e-18
        caps[net.name.lower()] = caps.get(net.name.lower(), 0.0) + c
    sub = parse_subckt(extracted, cell)
    gnd = (ground_ports(sub.ports) or ("0",))[0]
    lines = extracted.rstrip().splitlines()
    # before the .ENDS of `cell` itself (the LVS netlist need not end with the top cell)
    cur, end = None, None
    for i, l in enumerate(lines):
        t = l.split()
        if t and t[0].lower() == ".subckt":
            cur = t[1].lower()
        elif t and t[0].lower().startswith(".ends"):
            if cur == cell.lower():
                end = i
            cur = None
    add = [f"Cpar_{n} {n} {gnd} {c:.4e}" for n, c in sorted(caps.items())
           if n != gnd.lower() and n in [p.lower() for p in sub.ports] and c > 0]
    return "\n".join(lines[:end] + add + lines[end:]) + "\n"


# ---------------------------------------------------------------------- wire C against Magic
# A net's wire C that the netlist carries must lie within this band of the second
# extraction's (Magic, the kit's deck, the same physics: coupling off for the lumped-C
# engine, on for kpex). Measured at issue 57: the lumped-C engine x0.80 .. x1.03 over the
# section's 35 nets and x0.80 on the mirror's d; kpex x0.73 (d) and x0.88 (o) on the
# mirror. Gate nets read lowest: Magic's deck counts the gate poly over the channel as
# wire C to substrate, which the engines leave to the device model. The band is
# symmetric in log, a factor of 1.43 either way: a factor of 2 fails.
WIRE_C_BAND = (0.7, 1.43)
WIRE_C_FLOOR = 1e-15                  # nets under 1 fF in both are not compared


@dataclass
class WireC:
    """Wire C per net of one extraction (F), with the nodes the extraction left unnamed."""
    source: str
    nets: dict[str, float]
    unnamed: int = 0
    unnamed_c: float = 0.0
    problem: str = ""


def magic_wire_c(gds, cell: str, outdir, coupling: bool = False, ground=(), timeout: float = 1800) -> WireC:
    """The second extraction: Magic with the kit's magicrc and extraction style ngspice()
    (nominal), `ext2spice cthresh 0`, flat. coupling=False: every net's area and perimeter
    C to substrate (the physics of the lumped-C engine); True: substrate plus coupling C,
    each coupling C counted on both of its nets. Nets are named by the layout's labels;
    nodes Magic names itself (inside a sub-cell, '/' or '#') are counted apart. The
    substrate is the first of `ground` Magic has a node of (Magic names it after the
    net its taps join), else the node ext2spice marks **FLOATING (a C to substrate)."""
    from .views import magicrc
    out = _fresh(outdir)
    gds = Path(gds).resolve()
    tcl = out / "extract.tcl"
    tcl.write_text("\n".join([
        f"gds read {gds}", f"load {cell}", "extract style ngspice()",
        f"extract {'do' if coupling else 'no'} coupling", "extract no resistance",
        "extract all", "ext2spice cthresh 0", "ext2spice rthresh 0", f"ext2spice -o {cell}_magic.spice",
        "quit -noprompt", ""]))
    rc, _ = _run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(tcl)], out,
                 out / "magic.log", timeout)
    src = f"Magic {'with' if coupling else 'without'} coupling"
    spi = out / f"{cell}_magic.spice"
    if not spi.exists():
        return WireC(src, {}, problem=f"Magic wrote no netlist (exit {rc}): {out / 'magic.log'}")
    return magic_nets(spi.read_text(), src, ground, where=str(spi))


def magic_nets(text: str, src: str, ground=(), where: str = "") -> WireC:
    """Wire C per labelled net of Magic's flat ext2spice netlist (magic_wire_c)."""
    cards, floating = [], set()
    for ln in text.splitlines():
        t = ln.split()
        if t and t[0][0] in "Cc" and len(t) >= 4 and spice_num(t[3]) is not None and t[1] != t[2]:
            cards.append((t[1], t[2], spice_num(t[3])))
            if "**FLOATING" in t[4:]:
                floating.add(t[2])
    if not cards:
        return WireC(src, {}, problem=f"Magic's netlist holds no capacitance: {where}")
    nodes = {n.lower(): n for a, b, _ in cards for n in (a, b)}
    subs = [nodes[g.lower()] for g in ground if g.lower() in nodes] or sorted(floating)
    if not subs:
        return WireC(src, {}, problem=f"no substrate node in Magic's netlist (none of {list(ground)}, "
                                      f"no **FLOATING C): {where}")
    sub = subs[0]
    per: dict[str, float] = {}
    for a, b, v in cards:
        for n in (a, b):
            if n != sub:
                per[n] = per.get(n, 0.0) + v
    named = {n.lower(): v for n, v in per.items() if "/" not in n and "#" not in n}
    other = [v for n, v in per.items() if "/" in n or "#" in n]
    named.pop(sub.lower(), None)
    return WireC(src, named, len(other), sum(other))


def netlist_wire_c(text: str, cell: str) -> dict[str, float]:
    """Wire C per net that an extracted netlist's `.SUBCKT cell` carries: every C card that
    names no model, summed per node (a kpex sub-node 'net.P1.Metal1' counts on its net),
    a C between two nets on both."""
    per: dict[str, float] = {}
    cur = None
    for ln in _logical(text):
        t = ln.split()
        k = t[0].lower()
        if k == ".subckt":
            cur = t[1].lower()
            continue
        if k.startswith(".ends"):
            cur = None
            continue
        if cur != cell.lower() or k[0] != "c" or len(t) < 4 or spice_num(t[3]) is None:
            continue
        a, b = _base(t[1]), _base(t[2])
        if a != b:
            for n in (a, b):
                per[n] = per.get(n, 0.0) + spice_num(t[3])
    return per


@dataclass
class WireCCheck:
    what: str                        # what was compared ('extracted netlist', 'simulated bench')
    ref: WireC
    carried: dict[str, float]
    ground: tuple[str, ...]
    problems: list[str]
    worst: tuple[str, float] | None = None     # (net, carried / reference) farthest from 1
    band: tuple[float, float] = WIRE_C_BAND

    @property
    def ok(self) -> bool:
        return not self.problems

    def summary(self) -> str:
        nets = [x for x in self.ref.nets if x not in self.ground]
        bad = sum(1 for p in self.problems if p.startswith("net "))
        w = f", worst {self.worst[0]} x{self.worst[1]:.3f}" if self.worst else ""
        un = (f"; {self.ref.unnamed} unnamed nodes, {self.ref.unnamed_c * 1e15:.1f} fF, not compared"
              if self.ref.unnamed else "")
        s = (f"wire C of the {self.what} against {self.ref.source}: {'PASS' if self.ok else 'FAIL'} "
             f"{len(nets) - bad}/{len(nets)} nets within x{self.band[0]:g}..x{self.band[1]:g}{w} "
             f"({sum(self.carried.values()) * 1e15:.1f} fF carried, "
             f"{sum(self.ref.nets[x] for x in nets) * 1e15:.1f} fF in the reference{un})")
        return s + (f"; {len(self.problems)} problems: {'; '.join(self.problems[:4])}" if self.problems else "")


def compare_wire_c(carried: dict[str, float], ref: WireC, what: str, ground=("vss", "0"),
                   band: tuple[float, float] = WIRE_C_BAND) -> WireCCheck:
    """Every named net of the reference (the second extraction) against the C the netlist
    carries on it: within `band` (both under WIRE_C_FLOOR: not compared); a net one side
    has and the other lacks fails."""
    g = tuple(x.lower() for x in ground)
    have = {k.lower(): v for k, v in carried.items() if k.lower() not in g}
    if ref.problem:
        return WireCCheck(what, ref, have, g, [ref.problem])
    probs, worst = [], None
    for n, r in sorted(ref.nets.items()):
        if n in g:
            continue
        c = have.get(n, 0.0)
        if r < WIRE_C_FLOOR and c < WIRE_C_FLOOR:
            continue
        x = c / r if r > 0 else math.inf
        if worst is None or abs(math.log(max(x, 1e-30))) > abs(math.log(max(worst[1], 1e-30))):
            worst = (n, x)
        if not band[0] <= x <= band[1]:
            probs.append(f"net {n}: {c * 1e15:.4g} fF carried, {ref.source} {r * 1e15:.4g} fF (x{x:.4g})")
    for n, c in sorted(have.items()):
        if n not in ref.nets and c >= WIRE_C_FLOOR:
            probs.append(f"{n}: {c * 1e15:.4g} fF carried on a node {ref.source} has no net for")
    return WireCCheck(what, ref, have, g, probs, worst, band)


# ---------------------------------------------------------------------- layout check
@dataclass
class LayoutCheckResult:
    cell: str
    rings: list[dict]               # every Activ frame found in the geometry (name, kind, closed, contacts, encloses)
    shields: list[dict]             # every metal plate that covers a whole matched group
    groups: dict[str, dict]         # '<group>' (in the top cell) or '<group>@<cell>(x,y)' per placed instance
    problems: list[str]
    wall: float

    @property
    def ok(self) -> bool:
        return not self.problems

    def summary(self) -> str:
        g = ", ".join(f"{k} spread {v['spread_um'] * 1e3:.1f} nm" for k, v in list(self.groups.items())[:6])
        more = f" (+{len(self.groups) - 6} more)" if len(self.groups) > 6 else ""
        return (f"layout-check {self.cell}: {'PASS' if self.ok else 'FAIL'} — {len(self.rings)} rings "
                f"({sum(r['closed'] for r in self.rings)} closed), {len(self.shields)} shields, "
                f"{len(self.groups)} groups: {(g + more) or 'none'}"
                + (f"; {len(self.problems)} problems: {'; '.join(self.problems[:4])}" if self.problems else ""))


def layout_check(gds, cell: str, tol_um: float = 0.01, require_ring: bool = True,
                 require_shield: bool = True, min_ring_contacts: int = 8) -> LayoutCheckResult:
    """Guard rings, shields and matched groups of `cell`, read from the geometry.

    The TEXT markers on 63/0 that evas.layout.kit writes only NAME things: 'cc:<group>:<dev>'
    says which gates form a matched group (design intent no geometry can carry) and which
    unit is a dummy ('D'); 'ring:<name>' and 'shield:<name>:<Metal>' name the frame or
    plate they sit on in the report. Rings and shields are found without them, so a ring
    deleted together with its marker is a missing ring, and a marker left on nothing fails.

    rings    every Activ polygon with a hole. It is a closed guard ring when the Metal1 on
             it, and its tap implant, each surround every hole (p+ substrate tap: pSD
             outside NWell; n+ well tap: NWell without pSD), and it carries at least
             min_ring_contacts Cont. Its inside is its outer contour.
    units    each 'cc:' marker's Activ polygon; weight its gate area (Activ & GatPoly),
             position the area-weighted centre of its gates; NMOS outside NWell, PMOS in it.
             A group is keyed by the cell instance that places its markers (the 8 conveyors
             of a section are 8 groups each, not one pooled group that could hide one
             conveyor's error).
    ring rule (require_ring)
             (a) every MOS gate (Activ & GatPoly) lies inside a closed ring of its body's
                 tap: NMOS inside a p+ ring, PMOS inside an n+ ring;
             (b) for each unit of a matched group, the INNERMOST closed ring of its body's
                 tap kind around it encloses no unit of a matched group placed by another
                 cell instance.
             Why (b): a guard ring collects what the neighbours inject into the substrate
             or well and ties the body next to the devices; a ring shared with another
             circuit shares that circuit's injected current and IR drop, so it is no longer
             the group's own ring. The old rule ("the group lies inside some closed ring")
             was met by the section's outer ring around all eight conveyors once one
             conveyor's rings were deleted together with their markers; under (b) those
             units' innermost p+ ring is then the outer ring, which also holds the other
             conveyors' units: FAIL. A group folded over several rows, each row in its own
             ring of the same instance, meets (b): every unit sits in a ring of its own
             circuit (the rows' rings are the group's, not a neighbour's); a row whose ring
             is deleted falls to the next ring out (another circuit's: FAIL) or to none
             (FAIL by (a)).
    groups   the weighted centroids of the group's devices (dummies excluded) coincide
             within tol_um (largest pairwise distance); the group has dummies and every
             row of it (units whose Activ overlap in y) starts and ends with a dummy, as
             evas.layout.cc pads every row.
    shields  (require_shield) every matched group lies under one metal plate (one merged
             polygon on Metal2..Metal5 that covers each unit's whole Activ), tied by vias
             down to a closed ring's Metal1."""
    import klayout.db as kdb
    t0 = time.perf_counter()
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(cell)
    if top is None:
        raise ValueError(f"no cell {cell} in {gds}")
    dbu = ly.dbu

    def R(a, b=0):
        li = ly.find_layer(a, b)
        if li is None:
            return kdb.Region()
        return kdb.Region(top.begin_shapes_rec(li)).merged()

    activ, poly, cont, psd, nwell = R(1), R(5), R(6), R(14), R(31)
    metals = {"Metal1": R(8), "Metal2": R(10), "Metal3": R(30), "Metal4": R(50), "Metal5": R(67)}
    names = list(metals)
    vias = [R(19), R(29), R(49), R(66)]          # vias[i] joins names[i] and names[i + 1]
    problems: list[str] = []
    bad_groups: set[str] = set()

    def gproblem(key, msg):
        bad_groups.add(key)
        problems.append(msg)

    xy = lambda p: f"({p.x * dbu:.2f},{p.y * dbu:.2f})"

    class Grid:
        """Bucket index of polygons by bounding box (a few µm to tens of µm per bucket)."""
        def __init__(self, polys, step=20000):
            self.items, self.step, self.b = list(polys), step, {}
            for i, p in enumerate(self.items):
                bb = p.bbox()
                for gx in range(bb.left // step, bb.right // step + 1):
                    for gy in range(bb.bottom // step, bb.top // step + 1):
                        self.b.setdefault((gx, gy), []).append(i)

        def near(self, box):
            s, out = self.step, set()
            for gx in range(box.left // s, box.right // s + 1):
                for gy in range(box.bottom // s, box.top // s + 1):
                    out.update(self.b.get((gx, gy), ()))
            return sorted(out)

        def containing(self, pt):
            return [i for i in self.near(kdb.Box(pt, pt)) if self.items[i].inside(pt)]

    # markers, each with the cell instance that placed it ('' for the top cell)
    marks = []
    li = ly.find_layer(63, 0)
    if li is not None:
        it = top.begin_shapes_rec(li)
        while not it.at_end():
            if it.shape().is_text():
                t = it.shape().text.transformed(it.trans())
                path = it.path()
                owner = ""
                if path:
                    d = it.trans().disp
                    owner = f"{ly.cell(path[-1].inst().cell_index).name}({d.x * dbu:.1f},{d.y * dbu:.1f})"
                marks.append((t.string, kdb.Point(t.x, t.y), owner))
            it.next()

    # ---- rings: every Activ polygon with a hole
    ring_polys = [p for p in activ.each() if p.holes() > 0]
    rgrid = Grid(ring_polys)
    ring_reg = kdb.Region(ring_polys)

    def pieces(reg):                             # pieces of reg on the rings, per ring
        out = [[] for _ in ring_polys]
        for q in (ring_reg & reg).each():
            own = rgrid.containing(q.point_hull(0))
            if own:
                out[own[0]].append(q)
        return out

    m1_on, p_on, n_on = pieces(metals["Metal1"]), pieces(psd - nwell), pieces(nwell - psd)
    n_cont = [0] * len(ring_polys)
    for q in cont.inside(ring_reg).each():
        own = rgrid.containing(q.bbox().center())
        if own:
            n_cont[own[0]] += 1

    def hole_points(p):
        pts = []
        for h in range(p.holes()):
            hp = kdb.Polygon(list(p.each_point_hole(h)))
            c = hp.bbox().center()
            if not hp.inside(c) or any(e.contains(c) for e in hp.each_edge()):
                # an L- or U-shaped hole: the centre of its largest convex piece
                c = max(kdb.Region(hp).decompose_convex_to_region().each(), key=lambda q: q.area()).bbox().center()
            pts.append(c)
        return pts

    def surrounds(qs, pts):                      # pieces of the ring (which exclude its holes)
        hulls = [kdb.Polygon(list(q.each_point_hull())) for q in qs]
        return all(any(h.inside(pt) for h in hulls) for pt in pts)

    ring_names: dict[int, str] = {}
    for s, pt, _ in marks:
        if not s.startswith("ring:"):
            continue
        name = s.split(":", 1)[1]
        own = rgrid.containing(pt)
        if own:
            ring_names.setdefault(own[0], name)
        elif require_ring:
            a = [p for p in activ.interacting(kdb.Region(kdb.Box(pt, pt).enlarged(1))).each()]
            problems.append(f"ring {name}: {'its Activ frame is open' if a else 'no Activ'} at {xy(pt)}")
    rings = []
    for i, p in enumerate(ring_polys):
        pts = hole_points(p)
        pk, nk = surrounds(p_on[i], pts), surrounds(n_on[i], pts)
        kind = "p" if pk else "n" if nk else (
            "p" if sum(q.area() for q in p_on[i]) >= sum(q.area() for q in n_on[i]) else "n")
        info = {"name": ring_names.get(i, f"ring@{xy(p.bbox().p1)}"), "kind": kind,
                "activ_closed": True, "metal1_closed": surrounds(m1_on[i], pts),
                "implant_closed": pk or nk, "contacts": n_cont[i]}
        info["closed"] = info["metal1_closed"] and info["implant_closed"]
        info["_hull"] = kdb.Polygon(list(p.each_point_hull()))
        info["_area"] = info["_hull"].area()
        rings.append(info)
        if require_ring and not info["closed"]:
            problems.append(f"ring {info['name']} not closed (metal1 {info['metal1_closed']}, "
                            f"implant {info['implant_closed']})")
        if require_ring and info["contacts"] < min_ring_contacts:
            problems.append(f"ring {info['name']}: {info['contacts']} contacts < {min_ring_contacts}")
    closed = [i for i, r in enumerate(rings) if r["closed"]]
    hgrid = Grid([rings[i]["_hull"] for i in closed])

    def rings_around(box):                       # closed rings whose inside holds box
        out = []
        for j in hgrid.near(box):
            h = hgrid.items[j]
            if box.inside(h.bbox()) and (h.is_box() or (kdb.Region(box) - kdb.Region(h)).is_empty()):
                out.append(closed[j])
        return out

    # ---- matched-group units
    gates = activ & poly
    ggrid, agrid = Grid(gates.each()), Grid(activ.each(), 10000)
    nwgrid = Grid(nwell.each(), 50000)
    units, groups = [], {}
    for s, pt, owner in marks:
        if not s.startswith("cc:"):
            continue
        _, g, dev = s.split(":", 2)
        key = f"{g}@{owner}" if owner else g
        act = [agrid.items[i] for i in agrid.containing(pt)]
        if not act:
            gproblem(key, f"group {key}: marker {dev} at {xy(pt)} has no Activ")
            continue
        a = act[0]
        gs = [ggrid.items[i] for i in ggrid.near(a.bbox()) if a.inside(ggrid.items[i].bbox().center())]
        area = sum(q.area() for q in gs)
        if area <= 0:
            gproblem(key, f"group {key}: unit {dev} at {xy(pt)} has no gate")
            continue
        cx = sum(q.bbox().center().x * q.area() for q in gs) / area * dbu
        cy = sum(q.bbox().center().y * q.area() for q in gs) / area * dbu
        pmos = bool(nwgrid.containing(a.bbox().center()))
        u = dict(group=key, dev=dev, owner=owner, box=a.bbox(), cx=cx, cy=cy, area=area * dbu * dbu,
                 tap="n" if pmos else "p", rings=rings_around(a.bbox()))
        units.append(u)
        groups.setdefault(key, {"owner": owner, "units": []})["units"].append(u)

    # ---- groups: centroid, dummies at every row end
    for key, d in groups.items():
        us = d["units"]
        real = [(u["dev"], u["cx"], u["cy"], u["area"]) for u in us if u["dev"] != _cc.DUMMY]
        cents = _cc.centroids(real)
        d["centroids"] = {k: (round(v[0], 4), round(v[1], 4)) for k, v in cents.items()}
        d["spread_um"] = _cc.centroid_spread(cents)
        d["dummies"] = sum(1 for u in us if u["dev"] == _cc.DUMMY)
        d["devices"] = {k: sum(1 for r in real if r[0] == k) for k in cents}
        rows, cur, ytop = [], [], None
        for u in sorted(us, key=lambda u: u["box"].bottom):
            if cur and u["box"].bottom >= ytop:
                rows.append(cur)
                cur = []
            ytop = u["box"].top if not cur else max(ytop, u["box"].top)
            cur.append(u)
        rows += [cur] if cur else []
        bad = [r for r in rows if {sorted(r, key=lambda u: u["box"].left)[k]["dev"] for k in (0, -1)} != {_cc.DUMMY}]
        d["rows"] = len(rows)
        if d["spread_um"] > tol_um:
            gproblem(key, f"group {key} not common-centroid: spread {d['spread_um'] * 1e3:.1f} nm "
                            f"> {tol_um * 1e3:.0f} nm")
        if d["dummies"] == 0:
            gproblem(key, f"group {key} has no dummies")
        elif bad:
            r0 = sorted(bad[0], key=lambda u: u["box"].left)
            gproblem(key, f"group {key}: {len(bad)} of {len(rows)} rows not ended by dummies "
                            f"(row at y {r0[0]['box'].bottom * dbu:.2f}: {r0[0]['dev']}...{r0[-1]['dev']})")

    # ---- ring rule
    ring_owners: dict[int, set] = {}
    for u in units:
        for i in u["rings"]:
            ring_owners.setdefault(i, set()).add(u["owner"])
    for i, r in enumerate(rings):
        r["encloses"] = sorted(k for k, d in groups.items() if all(i in u["rings"] for u in d["units"]))
    if require_ring:
        if not closed:
            problems.append("no closed guard ring")
        for key, d in groups.items():
            none, shared, inner = 0, {}, set()
            for u in d["units"]:
                own = [i for i in u["rings"] if rings[i]["kind"] == u["tap"]]
                if not own:
                    none += 1
                    continue
                i = min(own, key=lambda i: rings[i]["_area"])
                inner.add(rings[i]["name"])
                if ring_owners[i] - {d["owner"]}:
                    shared[i] = ring_owners[i] - {d["owner"]}
            d["ring"] = sorted(inner)  # innermost ring(s) of its tap kind
            if none:
                tap = "p+ (substrate tap)" if d["units"][0]["tap"] == "p" else "n+ (well tap)"
                gproblem(key, f"group {key}: {none} of {len(d['units'])} units inside no closed "
                                f"{tap} guard ring")
            for i, oth in shared.items():
                gproblem(key, f"group {key}: not in a guard ring of its own: its innermost closed "
                                f"{rings[i]['kind']}+ ring {rings[i]['name']} also encloses units of "
                                f"{len(oth)} other instance(s) ({', '.join(sorted(o or cell for o in oth)[:3])})")
        for tap, sel, what in (("p", gates - nwell, "NMOS"), ("n", gates & nwell, "PMOS")):
            hulls = kdb.Region([rings[i]["_hull"] for i in closed if rings[i]["kind"] == tap])
            out = sel.not_inside(hulls)
            if not out.is_empty():
                problems.append(f"{out.count()} {what} gate(s) outside every closed {tap}+ guard ring "
                                f"(first at {xy(out.bbox().p1)})")

    # ---- shields: one plate per group covering all its units, tied to a ring
    ring_m1 = kdb.Region([q for i in closed for q in m1_on[i]])
    shields, plate_of = [], {}
    if units:
        ureg = kdb.Region([kdb.Polygon(u["box"]) for u in units])
        for li_i, lname in enumerate(names[1:], start=1):
            M = metals[lname]
            cov = ureg.inside(M)
            if cov.is_empty():
                continue
            cset = {(b.left, b.bottom, b.right, b.top) for b in (q.bbox() for q in cov.each())}
            pgrid = Grid(M.interacting(cov).each(), 50000)
            for key, d in groups.items():
                if key in plate_of and plate_of[key]["tied_to_ring"]:
                    continue                     # a tied plate below already covers it
                ids = set()
                for u in d["units"]:
                    b = u["box"]
                    if (b.left, b.bottom, b.right, b.top) not in cset:
                        ids = None
                        break
                    ids.update(pgrid.containing(b.center())[:1])
                if ids is not None and len(ids) == 1:
                    plate = pgrid.items[ids.pop()]
                    sh = next((x for x in shields if x["layer"] == lname and x["_plate"] == plate), None)
                    if sh is None:
                        cur = kdb.Region(plate)
                        for k in range(li_i, 0, -1):
                            cur = metals[names[k - 1]].interacting(vias[k - 1].interacting(cur))
                        sh = {"name": f"{lname}@{xy(plate.bbox().p1)}", "layer": lname, "present": True,
                              "covers": [], "tied_to_ring": not cur.interacting(ring_m1).is_empty(),
                              "_plate": plate}
                        shields.append(sh)
                    sh["covers"].append(key)
                    if key not in plate_of or sh["tied_to_ring"]:
                        plate_of[key] = sh
    for s, pt, _ in marks:
        if not s.startswith("shield:"):
            continue
        parts = s.split(":")
        name, layer = parts[1], parts[2] if len(parts) > 2 else "Metal3"
        sh = next((x for x in shields if x["layer"] == layer and x["_plate"].inside(pt)), None)
        if sh is not None:
            sh["name"] = name
        elif require_shield and metals.get(layer, kdb.Region()).interacting(
                kdb.Region(kdb.Box(pt, pt).enlarged(1))).is_empty():
            problems.append(f"shield {name}: no {layer} plate under its marker at {xy(pt)}")
    for key, d in groups.items():
        sh = plate_of.get(key)
        d["shield"] = sh["name"] if sh else None
        if not require_shield:
            continue
        if sh is None:
            best = 0
            for lname in names[1:]:
                best = max(best, kdb.Region([kdb.Polygon(u["box"]) for u in d["units"]]).inside(metals[lname]).count())
            gproblem(key, f"group {key}: no shield plate covers it ({best} of {len(d['units'])} "
                            f"units under one metal at best)")
        elif not sh["tied_to_ring"]:
            gproblem(key, f"shield {sh['name']} over group {key} not tied to a guard ring")
    if require_shield and not shields and not groups:
        problems.append("no shield")
    for key, d in groups.items():
        d["units"] = len(d["units"])
        d.setdefault("ring", [])
        d["ok"] = key not in bad_groups
    for r in rings:
        r.pop("_hull", None)
        r.pop("_area", None)
    for sh in shields:
        sh["covers"].sort()
        sh.pop("_plate", None)
    return LayoutCheckResult(cell, rings, shields, groups, problems, time.perf_counter() - t0)


# ---------------------------------------------------------------------- layout generation
def draw(block: str, out, timeout: float = 600, whole: bool = False, cell: str = "") -> Path:
    """Run cells/<block>/layout.py under `klayout -zz` to write `out` (GDS); whole=True
    draws the block around the core (biquad: biquad_top), cell=NAME one of its cells alone.
    The generator of the tree this module belongs to (a planted fault's copy draws its own)."""
    out = Path(out).resolve()
    out.parent.mkdir(parents=True, exist_ok=True)
    if out.exists():
        out.unlink(missing_ok=True)
    script = ROOT / "cells" / block / "layout.py"
    cmd = [os.environ.get("KLAYOUT", "klayout"), "-zz", "-rd", f"out={out}", "-r", str(script)]
    if whole:
        cmd[-2:-2] = ["-rd", "block=1"]
    if cell:
        cmd[-2:-2] = ["-rd", f"cell={cell}"]
    # the kit's PCell library preprocesses modules into $TMPDIR/<module>_pre.py and
    # deletes them: concurrent klayout runs sharing /tmp race, so each run gets its own
    import tempfile
    with tempfile.TemporaryDirectory(prefix="evas_klayout_") as tmp:
        env = dict(tool_env(), TMPDIR=tmp)
        p = subprocess.run(cmd, cwd=ROOT, env=env, capture_output=True, text=True, timeout=timeout)
    if p.returncode != 0 or not out.exists() or "ERROR" in p.stdout + p.stderr:
        raise RuntimeError(f"layout generator failed for {block}:\n{p.stdout}{p.stderr}")
    return out


# ---------------------------------------------------------------------- CLI
def _jsonable(r) -> dict:
    d = asdict(r)
    d["ok"] = r.ok
    d["summary"] = r.summary()
    return d


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m evas.signoff", description=__doc__.split("\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)

    def common(p, cdl=False, out=True):
        p.add_argument("gds")
        if cdl:
            p.add_argument("cdl")
        p.add_argument("--cell", required=True)
        if out:
            p.add_argument("--out", required=True, help="run directory (under build/)")
        p.add_argument("--json", help="write the structured result here")

    pd = sub.add_parser("draw", help="run cells/BLOCK/layout.py under klayout -zz")
    pd.add_argument("block")
    pd.add_argument("--out", required=True, help="GDS path")
    common(sub.add_parser("drc", help="kit full DRC deck (no density)"))
    common(sub.add_parser("lvs", help="kit LVS, deep mode"), cdl=True)
    pp = sub.add_parser("pex", help="klayout-pex 2.5D RC (or klayout.db lumped C)")
    common(pp, cdl=True)
    pp.add_argument("--engine", default="auto", choices=["auto", "kpex", "kdb"])
    common(sub.add_parser("layout-check", help="guard rings, shields, common centroid"), out=False)
    pb = sub.add_parser("block", help="the block around the core (cells/BLOCK/BLOCK_top.cdl): each new "
                        "cell alone and the whole block, drawn, layout-checked, DRC and LVS")
    pb.add_argument("block")
    pb.add_argument("--out", required=True)
    pb.add_argument("--json")
    pa = sub.add_parser("all", help="layout-check + DRC + LVS + PEX")
    common(pa, cdl=True)
    pa.add_argument("--engine", default="auto", choices=["auto", "kpex", "kdb"])
    a = ap.parse_args(argv)
    if a.cmd == "draw":
        print("wrote", draw(a.block, a.out))
        return 0
    if a.cmd == "block":
        res = block_signoff(a.block, a.out)
    elif a.cmd == "drc":
        res = [drc(a.gds, a.cell, a.out)]
    elif a.cmd == "lvs":
        res = [lvs(a.gds, a.cdl, a.cell, a.out)]
    elif a.cmd == "pex":
        res = [pex(a.gds, a.cdl, a.cell, a.out, engine=a.engine)]
    elif a.cmd == "layout-check":
        res = [layout_check(a.gds, a.cell)]
    else:
        o = Path(a.out)
        res = [layout_check(a.gds, a.cell), drc(a.gds, a.cell, o / "drc"),
               lvs(a.gds, a.cdl, a.cell, o / "lvs"), pex(a.gds, a.cdl, a.cell, o / "pex", engine=a.engine)]
    for r in res:
        print(r.summary())
    if a.json:
        Path(a.json).parent.mkdir(parents=True, exist_ok=True)
        Path(a.json).write_text(json.dumps([_jsonable(r) for r in res], indent=1, default=str))
    if a.cmd in ("block", "all"):
        # the sign-off steps of `make test`: a failing gate stands in specs/gaps.yaml
        # with its count (printed here), or fails the step
        ok, lines = held_by_gaps(res)
        for line in lines:
            print(line)
        return 0 if ok else 1
    return 0 if all(r.ok for r in res) else 1


BLOCK_CELLS = {"biquad": ("biasgen", "idac")}


def block_signoff(block: str, outdir) -> list:
    """The block around the core (biquad -> biquad_top): each of its new cells alone
    (DRC, LVS against its own subckt, written by plan.py beside the GDS), then the whole
    block (layout check of the rings and DAC arrays, DRC, LVS against
    cells/<block>/<block>_top.cdl). The core's own sign-off (and its extraction) is `all`."""
    out = Path(outdir)
    res = []
    for c in BLOCK_CELLS.get(block, ()):
        gds = draw(block, out / c / f"{c}.gds", cell=c)
        # a cell alone is drawn without a shield (whether the block shields it is read on
        # the whole block below); its matched groups (DAC arrays, bias mirrors) are
        # checked for rings, dummies and common centroid here
        res += [layout_check(gds, c, require_shield=False), drc(gds, c, out / c / "drc"),
                lvs(gds, gds.parent / f"{c}.cdl", c, out / c / "lvs")]
    top = f"{block}_top"
    gds = draw(block, out / f"{top}.gds", whole=True)
    res += [layout_check(gds, top), drc(gds, top, out / "drc"),
            lvs(gds, ROOT / "cells" / block / f"{top}.cdl", top, out / "lvs")]
    return res


def gate_count(r) -> tuple[str, bool, int | None]:
    """(check, passes, count) of one sign-off result: DRC violations, LVS mismatched
    nets + devices + pins, layout-check problems. count None: the gate could not be
    read (tool failure, fewer rule categories than the full deck, no LVS database) --
    such a result is never held by the gaps list."""
    if isinstance(r, DRCResult):
        return "drc", r.ok, (r.total if r.whole else None)
    if isinstance(r, LVSResult):
        n = len(r.nets) + len(r.devices) + len(r.pins)
        return "lvs", r.match, (None if not r.lvsdb else max(n, 0 if r.match else 1))
    if isinstance(r, LayoutCheckResult):
        return "layout_check", r.ok, len(r.problems)
    return "pex", r.ok, None


def held_by_gaps(results, gaps=None) -> tuple[bool, list[str]]:
    """Hold every gate against specs/gaps.yaml (`kind: layout`): a failing DRC, LVS or
    layout check passes the step only when listed with exactly its count; a listed gate
    that passes (or reads another count) fails it. PEX and unreadable gates are never held."""
    from . import gaps as gapslist
    gaps = gapslist.layout_gaps() if gaps is None else gaps
    ok, lines = True, []
    for r in results:
        check, passed, n = gate_count(r)
        if check == "pex" or (n is None and not passed):
            ok = ok and passed
            if not passed:
                lines.append(f"FAIL {r.cell} {check}: {r.summary()}")
            continue
        good, text = gapslist.layout_verdict(gaps, r.cell, check, passed, n or 0)
        ok = ok and good
        lines.append(text)
    cells = {r.cell for r in results}
    for g in gaps:
        if g.block in cells and not any(gate_count(r)[0] == g.check and r.cell == g.block for r in results):
            ok = False
            lines.append(f"STALE gap {g.key}: no such gate was run for {g.block}")
    return ok, lines


def signoff_spec(spec_path) -> int:
    """`make signoff SPEC=...`: the section sized for a user's spec drawn by the same
    generator (cells/biquad/layout.py reads the design through EVAS_SPEC), layout check,
    full DRC, LVS against the schematic plan.py writes for that design, extraction, then
    the post-layout rows held against the spec's own limits (reports/<spec>/pex_rows.csv)."""
    from . import active
    from .blocks import biquad
    with active.use(spec_path) as s:
        if s.kind != "biquad":
            print(f"kind: sign-off of a {s.kind} spec is not built yet (the biquad section is)",
                  file=sys.stderr)
            return 2
        out = biquad.signoff_dir()
        gds = draw("biquad", out / "biquad.gds")
        cdl = biquad.cdl_path()
        res = [layout_check(gds, "biquad"), drc(gds, "biquad", out / "drc"),
               lvs(gds, cdl, "biquad", out / "lvs"), pex(gds, cdl, "biquad", out / "pex", engine="kdb")]
        for r in res:
            print(r.summary())
        ok = all(r.ok for r in res)
        if res[-1].netlist and res[-1].ok:
            post = biquad.post_module()
            rows = post.pex_rows(res[-1].netlist)
            ok &= post.hold(rows, excuse=False) == 0       # a user's rows: the gaps list passes none
            print("wrote", post.write_csv(rows))
        print(f"sign-off of {s.name}: {'PASS' if ok else 'FAIL'}")
        return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())


# ---------------------------------------------------------------------- area, picture, post-layout netlist
def layout_area_mm2(gds, cell: str) -> float:
    """Bounding-box area of `cell` in mm² (for the `area` row of the spec table)."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    if c is None:
        raise ValueError(f"no cell {cell} in {gds}")
    b = c.dbbox()
    return b.width() * b.height() * 1e-6


def layout_png(gds, cell: str, png, width: int = 900, height: int = 600) -> Path:
    """A small PNG of the layout (KLayout LayoutView, all hierarchy levels shown)."""
    import klayout.lay as klay
    png = Path(png)
    png.parent.mkdir(parents=True, exist_ok=True)
    lv = klay.LayoutView()
    lv.load_layout(str(gds), True)
    lyp = kit_tech().parent / "tech" / "sg13g2.lyp"
    if not lyp.exists():
        cand = sorted(glob.glob(str(kit_tech() / "*.lyp")))
        lyp = Path(cand[0]) if cand else None
    if lyp is not None and Path(lyp).exists():
        lv.load_layer_props(str(lyp))
    lv.set_config("text-visible", "false")
    lv.max_hier()
    ly = lv.active_cellview().layout()
    top = ly.cell(cell)
    if top is not None:
        lv.active_cellview().cell = top
    lv.zoom_fit()
    lv.save_image(str(png), width, height)
    return png


def _mos_fingers(text: str, wmax_um: float = 10.0) -> str:
    """LVS netlists merge parallel fingers into one MOS of the summed W and no ng; the
    kit models are not meant for a 300 µm single finger. Give such cards ng so no
    finger is wider than `wmax_um` (the project's finger widths are <= 10 µm)."""
    out = []
    for ln in text.splitlines():
        t = ln.split()
        if t and t[0][0] in "XxMm" and any(re.fullmatch(r"sg13_(lv|hv)_[np]mos", x, re.I) for x in t) \
                and not any(x.lower().startswith("ng=") for x in t):
            w = next((spice_num(x.split("=", 1)[1]) for x in t if x.lower().startswith("w=")), None)
            if w and w * 1e6 > wmax_um * 1.0001:
                ln += f" ng={math.ceil(w * 1e6 / wmax_um - 1e-6)}"
        out.append(ln)
    return "\n".join(out) + "\n"


def post_layout_netlist(pex_netlist, schematic, cell: str, out, name: str | None = None) -> Path:
    """Wrap an extracted (ngspice-ready) `.SUBCKT cell` so it is a drop-in for the
    schematic subckt: same name (or `name`) and the schematic's port order. Ports the
    extractor dropped (kpex can lose power pins) become a hard error.
    Returns the path of the wrapper file (it includes the extracted netlist)."""
    ext = parse_subckt(pex_netlist, cell)
    sch = parse_subckt(schematic, cell)
    have = {p.lower(): p for p in ext.ports}
    nc = no_connect_ports(sch)
    missing = [p for p in sch.ports if p.lower() not in have and p.lower() not in nc]
    if missing:
        raise ValueError(f"extracted {cell} lacks ports {missing}")
    text = Path(pex_netlist).read_text()
    # sub-cells of the extracted netlist (eccii_p ...) get a suffix so they cannot clash
    # with the schematic library included next to it
    subs = [m.group(1) for m in re.finditer(r"(?im)^\.subckt\s+(\S+)", text) if m.group(1).lower() != cell.lower()]
    for sname in subs:
        text = re.sub(rf"(?im)(^\.subckt\s+|^\.ends\s+|\s){re.escape(sname)}(?=\s|$)", rf"\g<1>{sname}_pex", text)
    text = re.sub(r"(?i)\s+rfmode=\S+", "", text)           # LVS-only parameter
    text = _mos_fingers(text)
    text = re.sub(r"\\?\$(?=\w)", "N_", text)                  # '$12' / '\$12' node names
    inner = f"{cell}_pex_core"
    text = re.sub(rf"(?im)^(\.subckt\s+){re.escape(cell)}(\s)", rf"\g<1>{inner}\g<2>", text)
    text = re.sub(rf"(?im)^(\.ends)\s+{re.escape(cell)}\s*$", r"\1", text)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    nm = name or cell
    # the core keeps its own port order; the wrapper's nodes carry the same (net) names
    body = [f"* EVAS post-layout drop-in for subckt {nm} (port order of the schematic)", text.rstrip(),
            f".subckt {nm} {' '.join(sch.ports)}",
            f"Xcore {' '.join(ext.ports)} {inner}",
            f".ends {nm}", ""]
    out.write_text("\n".join(body))
    return out

