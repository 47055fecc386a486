"""ECCII benches (block `eccii`): DC, AC and transient, measured in Python.

Cell: tests/cases/eccii/eccii.subckt.j2 (eccii_p / eccii_n, pins y x z ia ib vdd vss).
k = n*IB/(2*IA) with n = 2, i.e. k = IB/IA. Sign convention: every terminal current is
counted INTO the terminal; eccii_p gives iz = +k*ix, eccii_n gives iz = -k*ix.
Bench references: the bench pulls IA out of pin ia and pushes IB into pin ib.

Design note and measured table: cells/eccii/README.md."""
from __future__ import annotations

import math
import os

import numpy as np

from ..executor import cores
from .. import corners as _corners
from .. import analysis, gmid, sim
from ..executor import LocalExecutor
from .. import measure as ms
from . import Measurement, register

BLOCK = "eccii"
IA = 20e-6                 # bias reference (A)
VCM = 0.6                  # signal common mode (V)
KS = (0.5, 1.0, 2.0)       # k = IB/IA points of the gain rows
DELTA = 2e-6               # +- ix step for the small-signal DC gain (A)
RLOAD = 15e3               # grounded R at X in the AC bench (typical filter R)
FSIG = 1e6                 # THD test frequency (Hz), = section f0
AMP_FRAC = 0.5             # THD input amplitude = 0.5*IA (hand-analysis maximum)
N_OUT = 2                  # output mirror ratio by design

# Final sizing (um). w, l, ng, m per device role; see cells/eccii/README.md.
SIZING: dict[str, dict] = {
    # bias (ratios by m of one unit device: narrow-width effects cancel)
    "mpu":   dict(w=10, l=1.0, ng=1, m=1),    # PMOS unit, IA/8: MPRA x8, MPS2 x16, MPBA x4, MPBV x2
    "mpuc":  dict(w=10, l=0.25, ng=1, m=1),   # cascode unit of MPRA and MPS2 (gate vcp)
    "mnu":   dict(w=2.5, l=1.0, ng=1, m=1),   # NMOS unit, IA/4: MNNA x2, MNX x4, MNT1 x2, MNNV x1
    "mnna2": dict(w=1, l=1.0, ng=1, m=1),     # level shift: MPBA sees about the Vsd of MPRA
    "mnv1":  dict(w=5, l=0.5, ng=1, m=1),     # vc stack, replica of the lift ML
    "mnv2":  dict(w=1, l=1.0, ng=1, m=1),     # vc stack, top
    "mnvd1": dict(w=2.5, l=0.5, ng=1, m=1),   # vcd stack, replica of the lift ML (IA/8)
    "mnvd2": dict(w=0.8, l=0.13, ng=1, m=1),  # vcd stack, replica of the D cascode at ~8x its density: D Vds = n*UT*ln(8)+
    "mpv":   dict(w=2.5, l=2.0, ng=1, m=1),   # vcp diode: PMOS mirror devices at Vsd of about 0.22 V
    # Y-X follower
    "mn1":   dict(w=20, l=0.5, ng=2, m=1),    # input pair
    "mp1":   dict(w=40, l=0.5, ng=4, m=1),    # PMOS mirror load
    "mpx":   dict(w=160, l=0.5, ng=16, m=1),  # X driver (and copy MPC), 4x mp1
    "mpxc":  dict(w=80, l=0.25, ng=8, m=1),   # cascodes of MPX and MPC (gate vcp, mpuc density)
    "mnxc":  dict(w=20, l=0.13, ng=2, m=1),   # cascode of MNX
    # translinear gain cell
    "md":    dict(w=300, l=0.5, ng=15, m=1),  # D1, D2, D1-copy (L=0.5: kit dl_mm = 2 nm is absolute)
    "mcd":   dict(w=50, l=0.13, ng=5, m=1),   # their cascodes
    "ml":    dict(w=60, l=0.5, ng=6, m=1),    # lift of node SA
    "mnbu":  dict(w=10, l=4.0, ng=1, m=1),    # IB unit: reference diode x2, tail IB/2 x1
    "mnbc":  dict(w=40, l=0.13, ng=4, m=1),   # their cascodes (unit)
    "mnvb":  dict(w=0.4, l=4.0, ng=1, m=1),   # vcb diode (IA/8)
    "m3":    dict(w=360, l=0.45, ng=36, m=1), # M3/M4 (IC low at k=2; L sets n_M against n_D)
    "m3c":   dict(w=60, l=0.13, ng=6, m=1),   # M3/M4 cascodes (gate vcd)
    # output
    "mni":   dict(w=1.25, l=1.0, ng=1, m=1),  # load pedestal I0 (about IA/8) at na3 and nb4
    "mpl":   dict(w=20, l=0.75, ng=2, m=1),    # PMOS diode loads, unit of PMOS mirrors
    "mpoc":  dict(w=10, l=0.25, ng=1, m=1),   # PMOS output cascode (unit)
    "mno":   dict(w=3, l=3.0, ng=1, m=1),     # NMOS output mirror (unit)
    "mnoc":  dict(w=3, l=0.25, ng=1, m=1),    # NMOS output cascode (unit)
}
CC = dict(w=10, l=10)                        # cap_cmim Miller compensation g -> x


def first_cut(I: float, ic: float, L: float, dev: str = "nmos", corner: str = "tt") -> float:
    """Width (um) for current I (A) at inversion coefficient ic and length L (um),
    from the gm/ID tables EVAS builds (evas.gmid)."""
    return gmid.width_for(I, ic, L * 1e-6, dev, corner) * 1e6


def first_cut_table(corner: str = "tt") -> dict:
    """First-cut widths (um) of the signal-path devices from the gm/ID tables, before the
    simulation refinement recorded in SIZING (cells/eccii/README.md compares the two)."""
    return {
        # translinear diodes: IA at IC 0.1 (gm/ID within ~3 % of the weak-inversion value)
        "md": first_cut(IA, 0.1, 0.5, "nmos", corner),
        # M3/M4: IB/4 at k = 1.25 (geometric centre of 0.5..2) at the same IC as the diodes
        "m3": first_cut(1.25 * IA / 4, 0.1, 0.5, "nmos", corner),
        # PMOS loads / output mirror unit: IB/4 at k = 1 in moderate inversion (IC 2) for speed
        "mpl": first_cut(IA / 4, 2.0, 0.5, "pmos", corner),
        # X driver: IA at IC 1 (gm for Rx, moderate C on the Miller node)
        "mpx": first_cut(IA, 1.0, 0.5, "pmos", corner),
        # NMOS output unit: IA/4 at IC 10 (strong inversion: low gm/ID mismatch, small C)
        "mno": first_cut(IA / 4, 10.0, 2.0, "nmos", corner),
    }


def ctx(corner, sizing=None, **kw) -> dict:
    d = dict(corner=corner, corner_libs=sim.lib_lines(corner), sz=sizing or SIZING,
             cc=CC, ia=IA, vcm=VCM, rload=RLOAD,
             fsig=FSIG, amp_frac=AMP_FRAC)
    d.update(kw)
    return d


def render_subckt(sizing=None) -> str:
    return sim.render("eccii/eccii.subckt.j2", sz=sizing or SIZING, cc=CC)


# ---------------------------------------------------------------- DC bench
def _dev(pol: str, name: str, typ: str) -> str:
    return f"@n.x{pol}.x{name}.nsg13_lv_{typ}[ids]"


def dc_points(ks=KS) -> list[dict]:
    pts = []
    for k in ks:
        for ix in (-DELTA, 0.0, DELTA):
            pts.append(dict(ib=k * IA, ix=ix, vy=VCM, vz=VCM))
    pts.append(dict(ib=IA, ix=0.0, vy=VCM - 0.05, vz=VCM))
    pts.append(dict(ib=IA, ix=0.0, vy=VCM + 0.05, vz=VCM))
    pts.append(dict(ib=IA, ix=0.0, vy=VCM, vz=VCM - 0.05))
    pts.append(dict(ib=IA, ix=0.0, vy=VCM, vz=VCM + 0.05))
    return pts


def dc_analysis() -> list[sim.Analysis]:
    save = []
    for p in "pn":
        save += [f"v(x{p})", f"i(vz{p})", f"i(vdd{p})",
                 _dev(p, "mpo", "pmos"), _dev(p, "mpla" if p == "p" else "mplb", "pmos"),
                 _dev(p, "mno", "nmos"), _dev(p, "mne", "nmos")]
    return [sim.Analysis(cmd="op", save=save, name="op")]


def _val(pt, key) -> float:
    v = pt["op"][key.lower()]
    return float(np.real(np.atleast_1d(v)[0]))


def measure_dc(res: sim.BatchResult, ks=KS) -> dict:
    """Returns {parameter: (value, ok, extra)} for one corner."""
    P = res.points
    out = {}
    nk = len(ks)

    def ok(*idx):
        return all(P[i].ok for i in idx)

    # gain rows: iz_in = -i(vz) (ngspice: i(V) flows into the + node of V)
    for j, k in enumerate(ks):
        i0, i1, i2 = 3 * j, 3 * j + 1, 3 * j + 2
        name = "gain_err_k" + (f"{k:g}".replace(".", "p"))
        if not ok(i0, i2):
            out[name] = (math.nan, False, {})
            continue
        errs, gains = [], {}
        for p, sgn in (("p", 1), ("n", -1)):
            g = -(_val(P[i2], f"i(vz{p})") - _val(P[i0], f"i(vz{p})")) / (2 * DELTA)
            gains[p] = g
            errs.append(100 * (sgn * g / (N_OUT * k / 2) - 1))
        worst = max(errs, key=abs)
        out[name] = (abs(worst), True, {"gain_p": gains["p"], "gain_n": gains["n"],
                                         "err_p_pct": errs[0], "err_n_pct": errs[1]})
    # mirror n measured directly: device currents of the output mirrors at ix = 0, k = 1
    jk1 = list(ks).index(1.0) if 1.0 in ks else 0
    i1 = 3 * jk1 + 1
    if ok(i1):
        ns = {}
        for p in "pn":
            lp = "mpla" if p == "p" else "mplb"
            ns[f"n_pmos_{p}"] = _val(P[i1], _dev(p, "mpo", "pmos")) / _val(P[i1], _dev(p, lp, "pmos"))
            ns[f"n_nmos_{p}"] = _val(P[i1], _dev(p, "mno", "nmos")) / _val(P[i1], _dev(p, "mne", "nmos"))
        worst = max(ns.values(), key=lambda v: abs(v - N_OUT))
        out["mirror_n"] = (worst, True, ns)
    else:
        out["mirror_n"] = (math.nan, False, {})
    # supply current per conveyor (refs included), worst over k and polarity, ix = 0
    sup = [-_val(P[3 * j + 1], f"i(vdd{p})") for j in range(nk) for p in "pn" if P[3 * j + 1].ok]
    allok = ok(*[3 * j + 1 for j in range(nk)])
    out["supply_current"] = (max(sup) * 1e6 if allok else math.nan, allok, {})
    if len(P) > 3 * nk:
        a, b, c, d = 3 * nk, 3 * nk + 1, 3 * nk + 2, 3 * nk + 3
        if ok(a, b, i1):
            gs = [(_val(P[b], f"v(x{p})") - _val(P[a], f"v(x{p})")) / 0.1 for p in "pn"]
            out["vgain_yx"] = (min(gs, key=lambda g: -abs(g - 1)), True, {})
            offs = [(_val(P[i1], f"v(x{p})") - VCM) * 1e3 for p in "pn"]
            out["offset_yx"] = (max(offs, key=abs), True, {})
        else:
            out["vgain_yx"] = (math.nan, False, {})
            out["offset_yx"] = (math.nan, False, {})
        if ok(i1 - 1, i1 + 1):
            rx = [abs(_val(P[i1 + 1], f"v(x{p})") - _val(P[i1 - 1], f"v(x{p})")) / (2 * DELTA)
                  for p in "pn"]
            out["rx"] = (max(rx), True, {})
        else:
            out["rx"] = (math.nan, False, {})
        if ok(c, d):
            rz = [0.1 / abs(_val(P[d], f"i(vz{p})") - _val(P[c], f"i(vz{p})")) / 1e6 for p in "pn"]
            out["rz"] = (min(rz), True, {})
        else:
            out["rz"] = (math.nan, False, {})
    return out


# ---------------------------------------------------------------- AC bench
def ac_analysis() -> list[sim.Analysis]:
    return [sim.Analysis(cmd="ac dec 20 1e4 1e9", save=["i(vzp)", "i(vzn)"], name="ac")]


bw3db = ms.bw_3db


def measure_ac(res, ks=KS) -> tuple:
    bws = {}
    for j, k in enumerate(ks):
        p = res.points[j]
        if not p.ok:
            return math.nan, False, {}
        d = p["ac"]
        f = np.real(d["frequency"])
        for pol in "pn":
            bws[f"bw_{pol}_k{k:g}"] = bw3db(f, d[f"i(vz{pol})"]) / 1e6
    vals = list(bws.values())
    if any(math.isnan(v) for v in vals):
        return math.nan, False, bws
    return min(vals), True, bws


# ---------------------------------------------------------------- filter-drive bench
def vdrive_analysis(f0: float = FSIG) -> list[sim.Analysis]:
    return [sim.Analysis(cmd=f"ac lin 1 {f0:g} {f0:g}", save=["i(vzp)", "i(vzn)"], name="ac")]


def measure_vdrive(res, ks=KS) -> dict:
    """Y driven with 1 V AC, X loaded by RLOAD: the conveyor as a filter uses it (X swings
    with Y). Returns {(pol, k): (|iz/ix|/k, delay s)} at the bench frequency, ix = vy/RLOAD."""
    out = {}
    for k, p in zip(ks, res.points):
        if not p.ok:
            continue
        a = p["ac"]
        w = 2 * math.pi * float(np.real(a["frequency"][0]))
        for pol, sgn in (("p", 1), ("n", -1)):
            g = sgn * complex(a[f"i(vz{pol})"][0]) * RLOAD / k
            out[(pol, k)] = (abs(g), -math.atan2(g.imag, g.real) / w)
    return out


def excess_delay(corner_name: str = "tt", k: float = 1.0, f0: float = FSIG, ia: float = IA) -> float:
    """Excess delay (s) of iz behind vy/R at f0, worst of ECCII+/-, as the conveyor sits in a
    filter (bench_vdrive). The section's integrator phase-lead resistors are sized from it.
    Cached in build/cache by the hash of the rendered bench."""
    import hashlib
    import json
    c = _corners.get(corner_name)
    # at another bias the bench loads X with that section's R (0.5 IA across it swings V_SWING)
    extra = {} if ia == IA else dict(ia=ia, rload=analysis.V_SWING / (analysis.LINEAR_FRACTION * ia))
    net = sim.render("eccii/bench_vdrive.cir.j2", **ctx(c, **extra))
    key = hashlib.sha1((net + f"{k}{f0}").encode()).hexdigest()[:12]
    cache = sim.BUILD / "cache" / f"eccii_delay_{key}.json"
    if cache.exists():
        return json.loads(cache.read_text())["tau"]
    res = sim.run_corners([c], lambda _c: net, [dict(ib=k * ia)], vdrive_analysis(f0), "eccii_delay")
    m = measure_vdrive(res[c.name], ks=(k,))
    if not m:
        raise RuntimeError(f"eccii: filter-drive bench failed at {corner_name}: {res[c.name].points[0].error}")
    tau = max(v[1] for v in m.values())
    cache.parent.mkdir(parents=True, exist_ok=True)
    cache.write_text(json.dumps({"tau": tau}))
    return tau


# ---------------------------------------------------------------- transient bench
NPER = 6           # simulated periods; THD over the last 4


def tran_analysis() -> list[sim.Analysis]:
    tstop = NPER / FSIG
    return [sim.Analysis(cmd=f"tran {1 / FSIG / 400:g} {tstop:g} 0 {1 / FSIG / 400:g}",
                         save=["i(vzp)", "i(vzn)"], name="tran")]


def thd(t, y, f0=FSIG, nper=4, nharm=9) -> float:
    """THD (%) by FFT over the last `nper` periods (uniform resampling)."""
    T = nper / f0
    return ms.thd(ms.resample_uniform(t, y, t[-1] - T, t[-1], 512 * nper), nper, nharm)


def measure_tran(res, ks=KS) -> tuple:
    vals = {}
    for j, k in enumerate(ks):
        p = res.points[j]
        if not p.ok:
            return math.nan, False, {}
        d = p["tran"]
        t = np.real(d["time"])
        for pol in "pn":
            vals[f"thd_{pol}_k{k:g}"] = thd(t, np.real(d[f"i(vz{pol})"]))
    return max(vals.values()), True, vals


# ---------------------------------------------------------------- runner
UNITS = {"gain_err_k0p5": "%", "gain_err_k1": "%", "gain_err_k2": "%", "mirror_n": "",
         "supply_current": "uA", "bw_3db": "MHz", "vgain_yx": "", "offset_yx": "mV",
         "rx": "Ohm", "rz": "MOhm", "thd": "%", "mc_gain_err_k0p5": "%", "mc_gain_err_k1": "%",
         "mc_gain_err_k2": "%", "mc_mirror_n": ""}


def _bench(name, corner, sizing):
    return sim.render(f"eccii/{name}", **ctx(corner, sizing))


def run_nominal(corners, sizing=None, tag="eccii") -> list[Measurement]:
    ms: list[Measurement] = []
    dc = sim.run_corners(corners, lambda c: _bench("bench_dc.cir.j2", c, sizing),
                         dc_points(), dc_analysis(), tag=tag + "_dc")
    ac = sim.run_corners(corners, lambda c: _bench("bench_ac.cir.j2", c, sizing),
                         [dict(ib=k * IA) for k in KS], ac_analysis(), tag=tag + "_ac")
    tr = sim.run_corners(corners, lambda c: _bench("bench_tran.cir.j2", c, sizing),
                         [dict(ib=k * IA) for k in KS], tran_analysis(), tag=tag + "_tran")
    for c in corners:
        rows = measure_dc(dc[c.name])
        rows["bw_3db"] = measure_ac(ac[c.name])
        rows["thd"] = measure_tran(tr[c.name])
        for par in ["gain_err_k0p5", "gain_err_k1", "gain_err_k2", "mirror_n", "supply_current",
                    "bw_3db", "vgain_yx", "offset_yx", "rx", "rz", "thd"]:
            v, ok, extra = rows.get(par, (math.nan, False, {}))
            ms.append(Measurement(BLOCK, par, c.name, float(v), UNITS[par], sim_ok=bool(ok),
                                  extra=extra))
    return ms


# `make yield BLOCK=eccii`: figure -> (limits parameter, unit). The brief: "k is tunable
# from 0.5 to 2, with gain error within 5%": every mismatch instance is held at the range's
# ends and middle.
MC_JOBS = 4                # ngspice processes of the mismatch Monte Carlo (at most the cores)
GAIN_FIGURES = {k: "gain_err_k" + f"{k:g}".replace(".", "p") for k in KS}
MC_FIGURES = {**{f: ("mc_" + f, "%") for f in GAIN_FIGURES.values()}, "mirror_n": ("mc_mirror_n", "")}


MC_POINTS = [(k, ix) for k in KS for ix in (-DELTA, 0.0, DELTA)]     # measure_dc's order
# simulated per instance: the +-DELTA steps at each k (the gain) and ix = 0 at k = 1 only
# (the mirror's n); measure_dc's other ix = 0 slots feed only the supply row, not an MC row
MC_RUN = [(k, ix) for k, ix in MC_POINTS if ix != 0.0 or k == 1.0]


def mc_figures(seeds, sizing=None, tag="eccii_mc") -> list[dict]:
    """One record per mismatch instance at the supply floor, all in one ngspice process
    (evas.yieldmc and run_mc split the seeds over processes): {seed, ok, gain_err_k0p5,
    gain_err_k1, gain_err_k2 (%), mirror_n}."""
    c = _corners.mc_corner()
    pts, sds = [], []
    for s in seeds:
        for k, ix in MC_RUN:
            pts.append(dict(ib=k * IA, ix=ix, vy=VCM, vz=VCM))
            sds.append(s)
    res = sim.run_batch(c, _bench("bench_dc.cir.j2", c, sizing), pts, dc_analysis(),
                        tag=tag, seeds=sds)
    per = len(MC_RUN)
    recs = []
    for r, s in enumerate(seeds):
        got = dict(zip(MC_RUN, res.points[per * r:per * (r + 1)]))
        sub = sim.BatchResult(corner=c, wall=0, log="", deck=res.deck, points=[
            got.get(p) or sim.PointResult(-1, {}, False, {}, "not run") for p in MC_POINTS])
        m = measure_dc(sub, ks=KS)
        rec = dict(seed=int(s))
        for f in list(GAIN_FIGURES.values()) + ["mirror_n"]:
            rec[f] = float(m[f][0])
        rec["ok"] = all(m[f][1] for f in list(GAIN_FIGURES.values()) + ["mirror_n"])
        rec["sim_failed"] = not rec["ok"]
        recs.append(rec)
    return recs


def run_mc(sizing=None, n=None, tag="eccii_mc") -> list[Measurement]:
    """Mismatch Monte Carlo at the supply floor: worst |gain error| at k = 0.5, 1, 2 and
    worst n. A run that failed to simulate fails every MC row (never a pass)."""
    mc = _corners.monte_carlo()
    n = n or int(mc["n_ci"])
    # the one seed scheme (evas.yieldmc): seeds seed .. seed+n-1, so these n instances are
    # the first n of `make yield BLOCK=eccii`
    seeds = [int(mc["seed"]) + i for i in range(n)]
    # every point re-seeds the mismatch (setseed + reset, about 1 s each): the instances
    # are shared out over one ngspice process per core, each instance whole in one process
    jobs = max(1, min(MC_JOBS, cores(), n))
    parts = [seeds[j::jobs] for j in range(jobs)]
    got = {r["seed"]: r for part in LocalExecutor(jobs).map(
        lambda jp: mc_figures(jp[1], sizing, f"{tag}{jp[0]}"), list(enumerate(parts)))
        for r in part}
    recs = [got[s] for s in seeds]
    bad = sum(1 for r in recs if not r["ok"])
    note = f"{n} runs, seed {mc['seed']}, {bad} failed"
    good = [r for r in recs if r["ok"]]
    if bad or not good:
        return [Measurement(BLOCK, par, "mc", math.nan, unit, False, note)
                for par, unit in MC_FIGURES.values()]
    return mc_rows(recs, seeds, note)


def mc_rows(recs, seeds, note) -> list[Measurement]:
    """The mc rows from every instance's record (seed order): each the worst instance by
    its row's own limit (evas.mcstat: the greatest |gain error| under its upper limit, the
    n nearest an end of its range), void unless the instances differ and the corner's
    draw probe reads the kit's mismatch at these seeds."""
    from .. import mcstat
    n = len(recs)
    out = []
    for f in list(GAIN_FIGURES.values()) + ["mirror_n"]:
        par = "mc_" + f
        vals = [r[f] for r in recs]
        w = mcstat.judge_row(BLOCK, par, vals, _corners.mc_corner(), seeds)
        worst, best = recs[w["index"]], recs[w["best_index"]]
        text = note
        if f != "mirror_n":
            within = sum(e <= 5.0 for e in vals)
            text += f"; {within}/{n} within 5 %, mean {np.mean(vals):.2f} %"
        out.append(Measurement(BLOCK, par, "mc", w["value"], MC_FIGURES[f][1], True, text,
                               {"mean": float(np.mean(vals)), "std": float(np.std(vals)),
                                # the instance that sets the row and the best one (their
                                # seeds re-draw them: evas/blocks/eccii_pairs.py)
                                "seed": worst["seed"], "best": w["best"], "best_seed": best["seed"],
                                "draw_probe": w["probe"]}, void=w["void"]))
    return out


@register("eccii")
def run(corners, form) -> list[Measurement]:
    corners = list(corners)
    nominal = [c for c in corners if c.name != "mc" and not c.name.startswith("mc")]
    ms = run_nominal(nominal) if nominal else []
    if any(c.name.startswith("mc") for c in corners) or form in ("short", "full"):
        ms += run_mc()
    return ms


# ---------------------------------------------------------------- xschem views
CELL_DIR = sim.ROOT / "cells" / "eccii"
PINS = ["y", "x", "z", "ia", "ib", "vdd", "vss"]
# pin offsets of the kit symbols (sg13g2_pr/sg13_lv_[np]mos.sym, cap_cmim.sym)
_MOS_PINS = {"nmos": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
             "pmos": {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)}}
_CAP_PINS = {"c0": (0, -30), "c1": (0, 30)}


def _sch(pol: str) -> str:
    """xschem schematic of eccii_<pol>, generated from the same template as the SPICE cell
    (devices connected by net labels, so the views cannot drift apart)."""
    text = render_subckt()
    body = text.split(f".subckt eccii_{pol} ", 1)[1].split(f".ends eccii_{pol}", 1)[0]
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
           f"T {{ECCII{'+' if pol == 'p' else '-'} (EVAS, IHP SG13G2): k = IB/IA, "
           f"iz_in = {'+' if pol == 'p' else '-'}k*ix_in; generated by evas.blocks.eccii.write_xschem}} "
           "0 -200 0 0 0.6 0.6 {}"]
    for i, p in enumerate(PINS):
        out.append(f"C {{iopin.sym}} {-400} {i * 40} 0 0 {{name=p{i} lab={p}}}")
    n = 0
    for line in body.splitlines()[1:]:
        t = line.split()
        if not t or t[0].startswith("*"):
            continue
        x0, y0 = 200 * (n % 10), 200 * (n // 10)
        n += 1
        name = t[0][1:]
        if t[5 if len(t) > 5 else 3].startswith("sg13_lv_"):
            d, g, s, b, model = t[1:6]
            kv = dict(a.split("=") for a in t[6:])
            out.append(f"C {{sg13g2_pr/{model}.sym}} {x0} {y0} 0 0 {{name={name} l={kv['l']} "
                       f"w={kv['w']} ng={kv['ng']} m={kv['m']} model={model} spiceprefix=X}}")
            for pin, net in zip("dgsb", (d, g, s, b)):
                dx, dy = _MOS_PINS[model[-4:]][pin]
                out.append(f"C {{lab_pin.sym}} {x0 + dx} {y0 + dy} 0 0 {{name=l{n}{pin} lab={net}}}")
        else:  # cap_cmim
            a, b2 = t[1:3]
            kv = dict(a_.split("=") for a_ in t[4:])
            out.append(f"C {{sg13g2_pr/cap_cmim.sym}} {x0} {y0} 0 0 {{name={name} model=cap_cmim "
                       f"w={kv['w']} l={kv['l']} m=1 spiceprefix=X}}")
            for pin, net in zip(("c0", "c1"), (a, b2)):
                dx, dy = _CAP_PINS[pin]
                out.append(f"C {{lab_pin.sym}} {x0 + dx} {y0 + dy} 0 0 {{name=l{n}{pin} lab={net}}}")
    return "\n".join(out) + "\n"


def _sym(pol: str) -> str:
    out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
           "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=X1\"\n}",
           "V {}", "S {}", "E {}",
           "L 4 -60 -80 60 -80 {}", "L 4 60 -80 60 80 {}", "L 4 60 80 -60 80 {}", "L 4 -60 80 -60 -80 {}",
           f"T {{ECCII{'+' if pol == 'p' else '-'}}} -40 -10 0 0 0.3 0.3 {{}}",
           "T {@name} -40 -100 0 0 0.25 0.25 {}"]
    side = {"y": (-80, -40), "x": (-80, 0), "ia": (-80, 40), "ib": (-80, 60),
            "z": (80, 0), "vdd": (0, -100), "vss": (0, 100)}
    for p in PINS:
        x, y = side[p]
        out.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={p} dir=inout}}")
        if x < 0:
            out.append(f"L 4 {x} {y} -60 {y} {{}}")
            out.append(f"T {{{p}}} -55 {y - 6} 0 0 0.2 0.2 {{}}")
        elif x > 0:
            out.append(f"L 4 60 {y} {x} {y} {{}}")
            out.append(f"T {{{p}}} 30 {y - 6} 0 0 0.2 0.2 {{}}")
        else:
            out.append(f"L 4 {x} {y} {x} {-80 if y < 0 else 80} {{}}")
            out.append(f"T {{{p}}} {x + 4} {y + (4 if y < 0 else -16)} 0 0 0.2 0.2 {{}}")
    return "\n".join(out) + "\n"


def write_xschem(dirpath=None) -> list:
    """Write cells/eccii/eccii.sch/.sym (ECCII+) and eccii_n.sch/.sym (ECCII-)."""
    d = dirpath or CELL_DIR
    d.mkdir(parents=True, exist_ok=True)
    files = []
    for pol, stem in (("p", "eccii"), ("n", "eccii_n")):
        (d / f"{stem}.sch").write_text(_sch(pol))
        (d / f"{stem}.sym").write_text(_sym(pol))
        files += [d / f"{stem}.sch", d / f"{stem}.sym"]
    return files
