"""Render Jinja2 benches from tests/cases, run ngspice batched per corner, parse.

One ngspice process per corner: the kit models are loaded once, then every point of
the batch is run inside it by `alterparam` + `reset` in the .control block. ngspice
only writes data (wrdata); Python measures. A point whose analysis fails (no
convergence, crash, timeout) comes back with ok=False, never as a pass."""
from __future__ import annotations

import hashlib
import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import jinja2
import numpy as np

from .executor import cores
from . import ROOT
from . import corners as cornerset
from .corners import Corner

import threading

_lock = threading.Lock()
_count = 0
CASES = ROOT / "tests" / "cases"
BUILD = Path(os.environ.get("EVAS_BUILD_DIR") or ROOT / "build")   # tests point it elsewhere


def pdk_root() -> Path:
    from . import pdk_root as _root
    return _root()


def kit_env() -> dict:
    """The environment of a kit tool run (ngspice, magic): the kit's name and root, which its
    .spiceinit and magicrc read."""
    return dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(pdk_root()))


def spiceinit() -> Path:
    return pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"


def ngspice_threads() -> int:
    """OpenMP threads of each ngspice process (EVAS_NGSPICE_THREADS, default 1).

    ngspice starts 2 OpenMP threads for device evaluation unless told otherwise. EVAS
    already runs one ngspice per corner (and per Monte Carlo chunk) side by side; with
    two threads each, a 2-core machine runs 4 threads whose idle ones spin, and a
    transient that takes 10 s alone took 240 s when two ran together (measured). One
    thread per process, parallel across processes."""
    try:
        return max(1, int(os.environ.get("EVAS_NGSPICE_THREADS", "1")))
    except ValueError:
        return 1


def _workdir(wd: Path) -> Path:
    """A fresh run folder with the kit's .spiceinit (EVAS thread count appended)."""
    if wd.exists():
        shutil.rmtree(wd)
    wd.mkdir(parents=True)
    put_spiceinit(wd)
    return wd


def put_spiceinit(wd: Path) -> None:
    """The kit's .spiceinit beside a deck, with the EVAS thread count appended."""
    (wd / ".spiceinit").write_text(spiceinit().read_text().rstrip("\n")
                                   + f"\n* EVAS: one ngspice per corner runs in parallel\n"
                                   f"set num_threads={ngspice_threads()}\n")


_env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(CASES)),
                          undefined=jinja2.StrictUndefined, trim_blocks=True,
                          lstrip_blocks=True, keep_trailing_newline=True)


def render(template: str, **ctx) -> str:
    """Render tests/cases/<template> with the given context."""
    return _env.get_template(template).render(**ctx)


@dataclass
class Analysis:
    """One analysis per point: the ngspice command and the vectors to write."""
    cmd: str                     # e.g. "ac dec 40 1e3 1e9", "op", "tran 1n 10u"
    save: list[str]              # vectors for wrdata, e.g. ["i(vz)", "v(x)"]
    name: str = "a"
    points: frozenset | None = None   # run only for these point indices (None: all)

    def runs_at(self, i: int) -> bool:
        return self.points is None or i in self.points


@dataclass
class PointResult:
    index: int
    params: dict
    ok: bool
    data: dict[str, dict[str, np.ndarray]] = field(default_factory=dict)  # analysis -> vec -> array
    error: str = ""

    def __getitem__(self, key):
        """res['ac']['i(vz)'] or res['i(vz)'] (first analysis)."""
        if key in self.data:
            return self.data[key]
        return next(iter(self.data.values()))[key]


@dataclass
class BatchResult:
    corner: Corner
    points: list[PointResult]
    wall: float                   # seconds, whole process
    log: str
    deck: Path

    @property
    def failed(self) -> list[PointResult]:
        return [p for p in self.points if not p.ok]


def _fmt(v) -> str:
    if isinstance(v, (int, float, np.floating, np.integer)):
        return f"{float(v):.12g}"
    return str(v)


def param_defaults(netlist: str) -> dict[str, str]:
    """Top-level `.param name=value` defaults of a deck (outside .subckt)."""
    out, depth = {}, 0
    for line in netlist.splitlines():
        l = line.strip().lower()
        if l.startswith(".subckt"):
            depth += 1
        elif l.startswith(".ends"):
            depth -= 1
        elif depth == 0 and l.startswith(".param"):
            for m in re.finditer(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)", line.strip()[6:]):
                out[m.group(1).lower()] = m.group(2)
    return out


# Every ngspice run is bounded by counts it states, not by the clock: ITL1 Newton
# iterations per operating-point try, then one dynamic gmin-stepping and one source-stepping
# pass (ngspice 45's own gminsteps/srcsteps = 1), ITL2 per DC-sweep point, ITL4 per time
# point (a time point that needs more halves its step; below ngspice's DELMIN, 1e-11 of the
# analysis' max step, the run stops with 'timestep too small' and its points fail). These
# are ngspice 45's defaults, written into every deck so the run says what bounds it.
# BENCH_TIMEOUT_S below is only a far backstop against a hung process (it fails the run).
ITERATION_LIMITS = "option itl1=100 itl2=50 itl4=10 gminsteps=1 srcsteps=1"


def control_block(points: list[dict], analyses: list[Analysis], outdir: Path,
                  seeds: list[int] | None = None, defaults: dict | None = None) -> str:
    """Every point sets every swept parameter (its own value or the deck default), so a
    value altered for one point never leaks into the next.

    A point may carry `_alter` ({instance: "param=value"}): those instance values are set
    with ngspice's `alter` after the circuit is (re)loaded. A point whose parameters and
    seed equal the previous point's is not reloaded (no `reset`): it keeps that point's
    mismatch draw and starts from its solution, and only its `_alter` values change (one
    mismatch instance measured in several bias states for the cost of one draw)."""
    defaults = defaults or {}
    swept = []
    for pt in points:
        for k in pt:
            if k not in swept and not k.startswith("_"):
                swept.append(k)
    missing = [k for k in swept if k.lower() not in defaults]
    if missing:
        raise ValueError(f"swept parameter(s) without a .param default: {', '.join(missing)}")
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
             "option noinit", ITERATION_LIMITS]
    prev = None
    for i, pt in enumerate(points):
        lines.append(f"echo EVAS_BEGIN {i}")
        state = ([(k, pt[k] if k in pt else defaults[k.lower()]) for k in swept],
                 None if seeds is None else int(seeds[i]))
        if state != prev or not pt.get("_alter"):
            for k, v in state[0]:
                lines.append(f"alterparam {k}={_fmt(v)}")
            if seeds is not None:
                lines.append(f"setseed {int(seeds[i])}")
            lines.append("reset")
        prev = state
        for inst, val in (pt.get("_alter") or {}).items():
            lines.append(f"alter {inst} {val}")
        for a in analyses:
            if not a.runs_at(i):
                continue
            out = outdir / f"p{i}_{a.name}.dat"
            lines.append(a.cmd)
            lines.append(f"wrdata {out} {' '.join(a.save)}")
            lines.append("destroy all")
        lines.append(f"echo EVAS_END {i}")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _parse_wrdata(path: Path, save: list[str]) -> dict[str, np.ndarray]:
    with open(path) as f:
        header = f.readline().split()
    arr = np.loadtxt(path, skiprows=1, ndmin=2)
    out: dict[str, np.ndarray] = {}
    # header: scale name then vector names; complex vectors take two columns
    ncol = arr.shape[1]
    names = [n.lower() for n in header]
    rest = names[1:]
    complex_ = (len(rest) % 2 == 0 and len(rest) > 0 and all(rest[i] == rest[i + 1] for i in range(0, len(rest), 2)))
    if len(names) != ncol:
        raise ValueError(f"{path.name}: {len(names)} names for {ncol} columns")
    out[names[0]] = arr[:, 0]
    if complex_:
        # wrdata writes a complex vector as two columns (re, im) under the same name;
        # the scale of a complex plot (frequency) is written as one real column
        for j in range(0, len(rest), 2):
            out[rest[j]] = arr[:, 1 + j] + 1j * arr[:, 2 + j]
    else:
        for j, n in enumerate(rest):
            out[n] = arr[:, 1 + j]
    # give access also by the requested spelling
    for s in save:
        key = s.lower()
        if key not in out:
            for n in list(out):
                if n.replace(" ", "") == key.replace(" ", ""):
                    out[key] = out[n]
    return out


KLU_LINE = re.compile(r"(?mi)^\.options?\s+klu\s*$")
# A deck that carries this comment line gets a warm start: its operating point is solved
# once (at its .param defaults) and every node voltage goes into the batch as a .nodeset.
WARM_LINE = re.compile(r"(?mi)^\*\s*EVAS:\s*warm-start\b")
_nodeset_cache: dict[str, str] = {}
_nodeset_locks: dict[str, threading.Lock] = {}


# A far backstop, not a limit: one ngspice process still running after this long (s, by
# the block its run tag names) is hung, is killed, and its points are failed points
# ("ngspice timed out"), never a pass. What bounds a run is the counts above
# (ITERATION_LIMITS); the backstop sits about 12x above the longest batch measured on 2
# cores of a slow day (video4 cold operating point 30-90 s, S/H sine transients 1-4 min,
# biquad AC batches under 2 min). EVAS_BENCH_TIMEOUT_S overrides all.
BENCH_TIMEOUT_S = {"mirror": 600, "eccii": 1800, "biquad": 2700, "video4": 3600, "sh": 3600}
DEFAULT_TIMEOUT_S = 2700


def bench_timeout(tag: str) -> float:
    env = os.environ.get("EVAS_BENCH_TIMEOUT_S")
    if env:
        try:
            return float(env)
        except ValueError:
            pass
    t = tag.lower()
    for block, lim in BENCH_TIMEOUT_S.items():
        if block in t.replace("-", "_").split("_") or t.startswith(block):
            return float(lim)
    return float(DEFAULT_TIMEOUT_S)


# `* EVAS: nodeset-skip <regex>`: nodes the warm start leaves free. Nodes that a point's
# parameters flip rail to rail (a coded DAC's switch gates and its code pins) seeded at the
# default point's values send Newton far off: the block's op took 29 s per point with them
# seeded, 3 s without (tests/cases/biquad/bench_top.cir.j2).
SKIP_LINE = re.compile(r"^\*\s*EVAS:\s*nodeset-skip\s+(.+)$", re.M)


def nodesets(corner: Corner, netlist: str, tag: str, timeout: float | None = None) -> str:
    """`.nodeset` lines from one solved operating point of `netlist` (at its defaults).

    The 8- and 16-conveyor sections need gmin and then source stepping for every cold
    operating point (5-10 s each); from the nominal solution as a nodeset the same point,
    or one with other bias currents (k = 0.5..2) or another mismatch seed, converges in a
    few Newton steps. A nodeset only seeds the first iterations: the solution still meets
    the circuit equations to the usual tolerances. Returns '' if that op fails (the batch
    then runs cold)."""
    timeout = bench_timeout(tag) if timeout is None else timeout
    key = hashlib.sha1((corner.name + netlist).encode()).hexdigest()
    with _lock:
        klock = _nodeset_locks.setdefault(key, threading.Lock())
    with klock:              # threads of one run asking for the same deck: solved once
        if key not in _nodeset_cache:
            _nodeset_cache[key] = _solve_nodesets(corner, netlist, tag, key, timeout)
        return _nodeset_cache[key]


# A cold operating point (the warm start's own solve, a plain second-bench deck: no seed
# to start from) goes straight to source stepping, and only where that fails is it solved
# again the standard way (ITERATION_LIMITS: Newton, gmin stepping, then source stepping).
# Measured at 05bc417 on the 16-conveyor block (biquad_top, tt/slow/fast): ngspice's gmin
# stepping failed at every corner before its source stepping solved the op (34-49 s a
# corner); source stepping alone reached the same op (every node within 2e-7 V) in 9-17 s.
# Placed after `reset`, which drops the options the control block set before it.
COLD_OP = "option gminsteps=0"
COLD_TRIES = (COLD_OP, "")      # source stepping first, then the standard way


def op_deck(netlist: str, out: Path, first: str = "") -> str:
    """The deck of one cold operating point of `netlist`, every node written to `out`;
    `first` is set after the reset, before the op (COLD_OP, or nothing: the standard way)."""
    return netlist.rstrip().removesuffix(".end") + "\n" + "\n".join(
        [".control", "set wr_vecnames", "set numdgt=12", "option noinit", ITERATION_LIMITS,
         # a deck with mismatch draws its instance from ngspice's generator, which without
         # setseed starts from the process id (issue 26: one such draw failed its op and
         # every MC point then ran cold, 8x slower); any fixed seed will do (a nodeset only
         # seeds Newton): the corner set's Monte Carlo seed
         f"setseed {int(cornerset.monte_carlo()['seed'])}", "reset", *([first] if first else []), "op",
         f"wrdata {out} all", "quit", ".endc", ".end"]) + "\n"


def _solve_nodesets(corner, netlist, tag, key, timeout) -> str:
    wd = _workdir(BUILD / "sim" / tag / f"{corner.name}_nodeset_{key[:8]}_{os.getpid()}")
    out = wd / "op.dat"
    env = kit_env()
    lines = ""
    try:
        logs = []
        for first in COLD_TRIES:
            out.unlink(missing_ok=True)
            (wd / "deck.cir").write_text(op_deck(netlist, out, first))
            t0 = time.perf_counter()
            p = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=wd, env=env,
                               capture_output=True, text=True, timeout=timeout)
            _account(tag + "_nodeset", corner.name, 1, time.perf_counter() - t0)
            logs.append(p.stdout + p.stderr)
            if out.exists() and out.stat().st_size:
                break
        (wd / "ngspice.log").write_text("\n--- EVAS: again, the standard way ---\n".join(logs))
        if out.exists():
            with open(out) as f:
                names = f.readline().split()[1::2]
                vals = f.readline().split()[1::2]
            skip = [re.compile(m.group(1).strip(), re.I) for m in SKIP_LINE.finditer(netlist)]
            lines = "\n".join(
                f".nodeset v({n})={float(v):.9g}" for n, v in zip(names, vals)
                if "#" not in n and "(" not in n and not n.startswith("n.")
                and n.lower() not in ("0", "gnd") and not any(r.search(n) for r in skip))
    except (subprocess.TimeoutExpired, OSError, ValueError):
        lines = ""
    if lines:
        lines = "* EVAS warm start: node voltages of one solved operating point\n" + lines + "\n"
    return lines


def run_batch(corner: Corner, netlist: str, points: list[dict], analyses: list[Analysis],
              tag: str, seeds: list[int] | None = None, timeout: float | None = None) -> BatchResult:
    """Run all points of one corner in one ngspice process.

    `netlist` is a rendered deck without .control/.end; it must define every swept
    parameter with `.param`. Returns a BatchResult; never raises on a simulator failure.
    A deck that asks for the KLU solver (`.options klu`, faster) gets its failed points
    run once more with ngspice's default sparse solver, which converges some operating
    points KLU does not; a point that fails both stays a failed point. A deck with the
    line `* EVAS: warm-start` is seeded with the node voltages of one solved operating
    point (`nodesets`). `timeout` (s) defaults to the bench's limit (bench_timeout(tag))."""
    timeout = bench_timeout(tag) if timeout is None else timeout
    if WARM_LINE.search(netlist):
        netlist = netlist.rstrip().removesuffix(".end") + "\n" + nodesets(corner, netlist, tag, timeout)
    res = _run_batch(corner, netlist, points, analyses, tag, seeds, timeout)
    bad = [i for i, p in enumerate(res.points) if not p.ok]
    if bad and KLU_LINE.search(netlist):
        plain = KLU_LINE.sub("* EVAS retry: default sparse solver", netlist)
        # keep each point's own analyses: re-run the failed ones as a batch of their own
        sub_an = [Analysis(a.cmd, a.save, a.name, None if a.points is None else
                           frozenset(j for j, i in enumerate(bad) if i in a.points)) for a in analyses]
        retry = _run_batch(corner, plain, [points[i] for i in bad], sub_an, tag + "_retry",
                           [seeds[i] for i in bad] if seeds else None, timeout)
        for j, i in enumerate(bad):
            r = retry.points[j]
            r.index = i
            if r.ok:
                res.points[i] = r
            else:
                res.points[i].error += " (and with the default solver: " + (r.error or "failed") + ")"
        res.log += "\n--- EVAS retry without KLU ---\n" + retry.log
    return res


RUNS_LOG = "runs.log"     # build/sim/runs.log: one line per ngspice process (bench/size.py reads it)


def _account(tag: str, corner: str, npoints: int, wall: float) -> None:
    """Append one line per ngspice process: time, tag, corner, points, wall seconds and the
    `make test` step it ran in (EVAS_STEP, set by evas.steps; `-` outside one) (a single
    short append: whole lines from parallel processes)."""
    try:
        (BUILD / "sim").mkdir(parents=True, exist_ok=True)
        step = re.sub(r"\s+", "_", os.environ.get("EVAS_STEP", "").strip()) or "-"
        with open(BUILD / "sim" / RUNS_LOG, "a") as f:
            f.write(f"{time.time():.3f} {tag} {corner} {npoints} {wall:.3f} {step}\n")
    except OSError:
        pass


def runs_since(t0: float) -> tuple[int, int, float]:
    """(ngspice processes, points, summed process seconds) logged since time t0."""
    n = pts = 0
    secs = 0.0
    try:
        for line in (BUILD / "sim" / RUNS_LOG).read_text().splitlines():
            f = line.split()
            if len(f) >= 5 and float(f[0]) >= t0:
                n += 1
                pts += int(f[3])
                secs += float(f[4])
    except (OSError, ValueError):
        pass
    return n, pts, secs


def _run_batch(corner, netlist, points, analyses, tag, seeds, timeout) -> BatchResult:
    h = hashlib.sha1((netlist + repr(points) + repr(seeds)).encode()).hexdigest()[:8]
    # one folder per run: parallel workers (xdist, threads) never share or delete it
    with _lock:
        global _count
        _count += 1
        n = _count
    wd = _workdir(BUILD / "sim" / tag / f"{corner.name}_{h}_{os.getpid()}_{n}")
    deck = wd / "deck.cir"
    deck.write_text(netlist.rstrip().removesuffix(".end") + "\n"
                    + control_block(points, analyses, wd, seeds, param_defaults(netlist)))
    env = kit_env()
    t0 = time.perf_counter()
    try:
        p = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=wd, env=env,
                           capture_output=True, text=True, timeout=timeout)
        log = p.stdout + p.stderr
    except subprocess.TimeoutExpired as e:
        log = (e.stdout or b"").decode(errors="replace") if isinstance(e.stdout, bytes) else (e.stdout or "")
        log += f"\nEVAS: ngspice timed out after {timeout:.0f} s (bench limit, evas/sim.py BENCH_TIMEOUT_S)"
    wall = time.perf_counter() - t0
    (wd / "ngspice.log").write_text(log)
    _account(tag, corner.name, len(points), wall)
    ended = set(int(m) for m in re.findall(r"EVAS_END (\d+)", log))
    results = []
    for i, pt in enumerate(points):
        pr = PointResult(index=i, params=dict(pt), ok=True)
        for a in analyses:
            if not a.runs_at(i):
                continue
            f = wd / f"p{i}_{a.name}.dat"
            if i not in ended or not f.exists() or f.stat().st_size == 0:
                pr.ok = False
                pr.error = (_point_error(log, i) or
                            (f"ngspice timed out after {timeout:.0f} s" if "EVAS: ngspice timed out" in log
                             else f"no data for analysis {a.name}"))
                break
            try:
                pr.data[a.name] = _parse_wrdata(f, a.save)
            except Exception as e:  # malformed output is a failed point
                pr.ok = False
                pr.error = f"unreadable data: {e}"
                break
        results.append(pr)
    return BatchResult(corner=corner, points=results, wall=wall, log=log, deck=deck)


def _point_error(log: str, i: int) -> str:
    m = re.search(rf"EVAS_BEGIN {i}\n(.*?)(EVAS_BEGIN {i + 1}\n|\Z)", log, re.S)
    seg = m.group(1) if m else log
    for line in seg.splitlines():
        l = line.lower()
        if "error" in l or "singular" in l or "timestep too small" in l or "abort" in l:
            return line.strip()
    return ""


def run_corners(corners: list[Corner], build_netlist, points, analyses, tag: str,
                seeds=None, jobs: int | None = None, executor=None) -> dict[str, BatchResult]:
    """One process per corner, corners in parallel across cores.

    build_netlist(corner) -> netlist text (renders the template with the corner libs)."""
    from .executor import LocalExecutor
    ex = executor or LocalExecutor(jobs or min(len(corners), cores()))

    def one(c):
        pts = points(c) if callable(points) else points
        return c.name, run_batch(c, build_netlist(c), pts, analyses, tag, seeds=seeds)

    return dict(ex.map(one, corners))


def lib_lines(corner: Corner) -> str:
    """The .lib/.temp lines for a corner (used by templates as {{ corner_libs }})."""
    return "\n".join([f".lib {lib} {sec}" for lib, sec in corner.libs()]
                     + [f".temp {corner.temp:g}"])
