"""Second measurements of the biquad block's AC figures (issue 27): a plain ngspice deck of
biquad_top at the codes the table reports (tests/cases/biquad/pairs_plain.cir.j2: literal
code-bit sources, no warm start, no EVAS parameters, its own sweep at 40 points a decade
from 100 Hz), read by ngspice's own `.meas` (phase crossing, maximum, derivative zero,
-3 dB crossings) instead of EVAS's reader, and its complex outputs fitted again by the same
fit on that other sweep for the fitted rows.

Pairs: the read rows and the fitted rows at tt, slow and fast (agreement 0.5 % of the row,
the issue's figure); the untrimmed and tuning-end rows at tt; the code rows from the hand
law applied to the plain deck's reading at the reported codes (the code the tester's next
step would set: the trim has converged when it is the reported one); response_dev, hf_peak
and lp_rejection_10f0 from the plain sweep's points (maxima by a parabola through them,
band ends linear in log f: not the table's cubic)."""
from __future__ import annotations

import math
import re
import subprocess
import time
from pathlib import Path

import numpy as np

from .. import ROOT, corners as cs, measure as ms, pairs, sim
from . import biquad as B, biquad_bias as bb

BLOCK = "biquad"
REL = 0.005                 # the agreement for f0, Q and gains: 0.5 % of the row
CHUNK = 9                   # states per plain deck (each deck solves one cold op, about 25 s)
CODE_TOL = 2.5              # codes: one trim step (<= 1 % of f0 at code >= 112) and a half
ROW_MAP = {                 # read row -> .meas figure
    "f0_read": "f0", "q_read": "q", "lp_gain_read": "g_lp", "bp_gain_read": "g_bp", "hp_gain_read": "g_hp"}
FIT_MAP = {"f0": "f0", "q": "q", "lp_gain": "g_lp", "bp_gain": "g_bp", "hp_gain": "g_hp"}


def _codes_of(meas, corner, d) -> dict | None:
    out = {}
    for bus in bb.buses(d):
        m = meas.get((f"{bus}_code", corner))
        if m is None or not m.valid:
            return None
        out[bus] = int(round(m.value))
    return out


def _end_codes(meas, param, corner) -> dict | None:
    m = meas.get((param, corner))
    if m is None or not m.valid:
        return None
    got = dict(re.findall(r"(\w+)=(\d+)", m.note or ""))
    return {k: int(v) for k, v in got.items()} or None


def _bits(codes: dict, vdd: float) -> list[tuple[str, str, str]]:
    return [(f"VP{bus.upper()}_{i}", f"{bus}_{i}", f"{vdd if (c >> i) & 1 else 0}")
            for bus, c in codes.items() for i in range(bb.NB)]


def run_plain(corner, d, libs, states: dict, tag: str = "biquad_pairs") -> dict:
    """{state: {meas figures..., 'ac': {frequency, i(vlp), ...}}} of one plain deck holding
    every state (codes) in turn; a state ngspice did not measure has {'error': ...}. Each
    state's op is solved cold (no warm start): by source stepping first (sim.COLD_OP; the
    block's gmin stepping fails before it, 35 s against 12 s a state at 05bc417), and a
    state that fails so is run again the standard way (ITERATION_LIMITS alone)."""
    first = _run_plain(corner, d, libs, states, tag, sim.COLD_OP)
    again = {n: states[n] for n, v in first.items() if "error" in v}
    if again:
        first.update(_run_plain(corner, d, libs, again, tag + "_std", ""))
    return first


def _run_plain(corner, d, libs, states: dict, tag: str, cold_op: str) -> dict:
    wd = ROOT / "build" / "pairs" / tag / corner.name
    wd.mkdir(parents=True, exist_ok=True)
    out = wd / "meas.txt"
    out.unlink(missing_ok=True)
    sts = [dict(name=n, bits=_bits(c, corner.vdd)) for n, c in states.items()]
    pins = " ".join(f"{bus}_{i}" for bus in bb.buses(d) for i in range(bb.NB))
    deck = sim.render("biquad/pairs_plain.cir.j2", corner=corner, corner_libs=sim.lib_lines(corner),
                      libs=[str(x) for x in libs], iref=bb.IREF, states=sts, pins=pins,
                      lengths={f"{n.lower()}_l": g["l_num"] for n, g in B._elements_ctx(d).items()},
                      rl_l=B._fmt_len(B.rppd_l(bb.R_LOAD)), out=out, dat=wd / "ac",
                      f_pass=f"{0.02 * d['f0']:.6g}", f_ten=f"{10 * d['f0']:.6g}",
                      iteration_limits=sim.ITERATION_LIMITS, cold_op=cold_op)
    (wd / "deck.cir").write_text(deck)
    sim.put_spiceinit(wd)
    t0 = time.perf_counter()
    p = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=wd, env=sim.kit_env(), capture_output=True, text=True,
                       timeout=sim.bench_timeout(tag))
    sim._account(tag + "_plain", corner.name, len(states), time.perf_counter() - t0)
    (wd / "ngspice.log").write_text(p.stdout + p.stderr)
    res = {n: {"error": "ngspice measured nothing for this state (see ngspice.log)"} for n in states}
    if not out.exists():
        return res
    cur = None
    for line in out.read_text().splitlines():
        if line.startswith("state "):
            cur = line.split()[1]
        elif cur and line.startswith("f0lp"):
            tok = line.split()
            vals = {}
            for k, v in zip(tok[::2], tok[1::2]):
                try:
                    vals[k] = float(v)
                except ValueError:
                    vals[k] = math.nan
            dat = wd / f"ac_{cur}.dat"
            if dat.exists():
                vals["ac"] = sim._parse_wrdata(dat, B.AC_SAVE)
            res[cur] = vals
    return res


def figures(m: dict, d: dict) -> dict:
    """The read figures from one state's .meas values (ngspice's), and the new rows from
    the plain sweep's points."""
    f0, fpk, flo, fhi = m["f0lp"], m["fpk"], m["flo"], m["fhi"]
    q = fpk / (fhi - flo)
    ideal3 = abs(ms._biquad_terms(np.array([3 * f0]), f0, q)[2][0])
    out = dict(f0=f0, q=q, fpk=fpk, g_lp=m["glp"], g_bp=m["gbp"], g_hp=m["mhp3"] / ideal3,
               lp_rejection_10f0=20 * math.log10(m["glp"] / m["mlp10"]))
    a = m.get("ac")
    if a is not None:
        f = a["frequency"].real
        used = d["gains"]
        band = (f >= d["f0"] / 10) & (f <= 3 * d["f0"])
        oob = (f >= 3 * d["f0"]) & (f <= 100e6)
        ideal = dict(zip(("lp", "bp", "hp"), ms._biquad_terms(f[band], d["f0"], d["q"])))
        edges = (d["f0"] / 10, 3 * d["f0"])
        ideal_e = dict(zip(("lp", "bp", "hp"), ms._biquad_terms(np.array(edges), d["f0"], d["q"])))
        ref = {"lp": out["g_lp"], "bp": out["g_bp"], "hp": out["g_hp"]}
        dev, hf = [], []
        for k in ("lp", "bp", "hp"):
            if used.get(k, 0) > 0:
                h = np.abs(a[f"i(v{k})"])
                # at the band's two ends too (linear in log f between the points there)
                ends = [abs(np.interp(math.log(fe), np.log(f), 20 * np.log10(h))
                            - 20 * math.log10(used[k] * abs(ie))) for fe, ie in zip(edges, ideal_e[k])]
                dev.append(max(_vertex(f[band], np.abs(20 * np.log10(h[band] / (used[k] * np.abs(ideal[k]))))), *ends))
                hf.append(_vertex(f[oob], 20 * np.log10(h[oob] / ref[k])))
        out["response_dev"] = max(dev)
        out["hf_peak"] = max(hf)
    return out


def _vertex(f, y) -> float:
    """The largest y, refined by the parabola (in log f) through the largest point and its
    two neighbours (the table's reader uses a cubic spline: another interpolation)."""
    i = int(np.argmax(y))
    if i == 0 or i == len(y) - 1:
        return float(y[i])
    x = np.log(f[i - 1:i + 2])
    c = np.polyfit(x - x[1], y[i - 1:i + 2], 2)
    if c[0] >= 0:
        return float(y[i])
    return float(c[2] - c[1] ** 2 / (4 * c[0]))


def fit_plain(m: dict, d: dict) -> dict | None:
    """The table's own fit (evas.blocks.biquad._fit) on the plain deck's complex outputs
    (its sweep, not the table's): the second bench of the fitted rows."""
    if m.get("ac") is None:
        return None
    a = m["ac"]
    f = a["frequency"].real
    keep = f >= min(20e3, 0.02 * d["f0"]) * 0.999
    sub = {k: v[keep] for k, v in a.items()}
    try:
        return B._fit({"ac": sub}, d, d["f0"])
    except Exception:      # noqa: BLE001 - no fit: the pair reads nan and disagrees
        return None


@pairs.register(BLOCK)
def biquad_pairs(meas) -> list[pairs.Pair]:
    d = B.design()
    libs = B.write_all_libs(d, "biquad_pairs")
    corners = cs.form("short")
    todo = {}
    for c in corners:
        T = _codes_of(meas, c.name, d)
        if T is None:
            continue
        st = {"trim": T}
        if c.name == "tt":
            st["untrim"] = bb.default_codes(d)
            # the invariant rows' code steps (biquad.pass2_points, element steps left out)
            for pt in B.pass2_points(d, T):
                if pt["name"].startswith(("kb0_", "kb1_", "ka0_", "ka1_", "ka2_")):
                    st[pt["name"].replace(".", "p")] = {b: int(pt[b]) for b in bb.buses(d)}
            for end, row in (("tmin", "f0_tune_min"), ("tmax", "f0_tune_max")):
                e = _end_codes(meas, row, c.name)
                if e:
                    st[end] = e
        todo[c] = st
    from concurrent.futures import ThreadPoolExecutor
    from ..executor import cores
    # one plain deck per corner and at most CHUNK states (each state re-solves its op):
    # the tt states run as several decks side by side
    jobs = []
    for c, st in todo.items():
        names = list(st)
        for i in range(0, len(names), CHUNK):
            jobs.append((c, {n: st[n] for n in names[i:i + CHUNK]}, f"biquad_pairs_{i // CHUNK}"))
    got = {c.name: {} for c in todo}
    with ThreadPoolExecutor(max(1, min(len(jobs), cores()))) as ex:
        futs = [(c, ex.submit(run_plain, c, d, libs, st, tag)) for c, st, tag in jobs]
        for c, fut in futs:
            got[c.name].update(fut.result())
    out: list[pairs.Pair] = []

    def row(p, c):
        m = meas.get((p, c))
        return m.value if (m is not None and m.valid) else math.nan

    def add(p, c, second, tol, method, unit="", signed=False, **extra):
        r = row(p, c)
        out.append(pairs.Pair(BLOCK, p, c, r, second, tol, unit, method,
                              pairs.standard_plants(r, signed=signed, **extra)))

    meth = "plain deck of biquad_top at the reported codes (40/dec from 100 Hz), ngspice .meas"
    fmeth = "the table's fit on the plain deck's own sweep at the reported codes"
    sc = lambda k: 1e-6 if k == "f0" else 1.0
    un = lambda k: "MHz" if k == "f0" else ""
    for c in corners:
        g = got.get(c.name, {})
        tr = g.get("trim", {})
        ok = bool(tr) and "error" not in tr
        fig = figures(tr, d) if ok else {}
        fit = fit_plain(tr, d) if ok else None
        for p, k in ROW_MAP.items():
            # the BP peak is the wrong edge of an LP section's f0 reading (and the reverse)
            extra = {"edge": fig["fpk"] * 1e-6} if (k == "f0" and "fpk" in fig) else {}
            add(p, c.name, fig.get(k, math.nan) * sc(k), REL * abs(row(p, c.name)), meth, un(k), **extra)
        for p, k in FIT_MAP.items():
            add(p, c.name, (fit or {}).get(k, math.nan) * sc(k), REL * abs(row(p, c.name)), fmeth, un(k))
        for p, frac in (("response_dev", 0.05), ("hf_peak", 0.2), ("lp_rejection_10f0", 0.05)):
            # a fraction of the limit's size: 0.1 dB (response_dev), 0.2 dB (hf_peak: a peak
            # of Q 2-5 between the sweep's points), 1.7 dB (lp_rejection_10f0)
            add(p, c.name, fig.get(p, math.nan), pairs.tolerance(BLOCK, p, row(p, c.name), frac),
                meth + ", maximum refined by a parabola through its points", "dB", signed=True)
        if c.name != "tt" or not ok:
            continue
        # ---- tt only: the untrimmed state, the tuning ends, the codes
        fu = fit_plain(g.get("untrim", {}), d) if "error" not in g.get("untrim", {"error": 1}) else None
        for p, k in (("f0_untrimmed", "f0"), ("q_untrimmed", "q"), ("lp_gain_untrimmed", "g_lp")):
            add(p, c.name, (fu or {}).get(k, math.nan) * sc(k), REL * abs(row(p, c.name)),
                fmeth + " (every code 160)", un(k))
        for end, pf, pq in (("tmin", "f0_tune_min", "q_tune_min"), ("tmax", "f0_tune_max", "q_tune_max")):
            st = g.get(end, {"error": "no codes in the row's note"})
            fe = fit_plain(st, d) if "error" not in st else None
            add(pf, c.name, (fe or {}).get("f0", math.nan) * 1e-6, REL * abs(row(pf, c.name)),
                fmeth + f" (the {end} codes of the row's note)", "MHz")
            add(pq, c.name, (fe or {}).get("q", math.nan), REL * abs(row(pq, c.name)),
                fmeth + f" (the {end} codes of the row's note)")
        # ---- the invariants, from the plain deck's fits of the same code steps (written
        # again here, not imported: biquad.run's arithmetic is what is being checked)
        fits = {n: fit_plain(v, d) for n, v in g.items() if "error" not in v}
        T = todo[c]["trim"]
        ratio = lambda n, bus: todo[c][n][bus] / T[bus] if n in todo[c] else math.nan

        def rel(n, key, expect):
            f1, f0_ = fits.get(n), fits.get("trim")
            if not f1 or not f0_:
                return math.nan
            return abs(f1[key] / f0_[key] / expect - 1)
        inv = {
            "w0_kb0_scaling": max(rel(f"kb0_{v}", "f0", math.sqrt(ratio(f"kb0_{v}", "kb0"))) for v in ("0p5", "2p0")),
            "q_kb0_eq7": max(rel(f"kb0_{v}", "q", math.sqrt(ratio(f"kb0_{v}", "kb0"))) for v in ("0p5", "2p0")),
            "q_kb1_scaling": max(rel(f"kb1_{v}", "q", 1 / ratio(f"kb1_{v}", "kb1")) for v in ("0p5", "2p0")),
            "w0_kb1_unchanged": max(rel(f"kb1_{v}", "f0", 1.0) for v in ("0p5", "2p0")),
            "q_kb0_unchanged": max(rel(e, "q", 1.0) for e in ("tmin", "tmax")),
        }
        ka = [rel(f"{bus}_{v}", key, ratio(f"{bus}_{v}", bus))
              for bus, key in (("ka0", "g_lp"), ("ka1", "g_bp"), ("ka2", "g_hp"))
              if bus in T and d["gains"].get(key[2:], 0) > 0 for v in ("0p5", "2p0")]
        inv["gain_ka_scaling"] = max(ka) if ka else math.nan
        for p, v in inv.items():
            # 0.25 % absolute (5 % of the 5 % window) and at most a quarter of the row
            add(p, c.name, 100 * v, pairs.tolerance(BLOCK, p, row(p, c.name), 0.05),
                fmeth + " at the row's code steps (x0.5, x2 of the reported code)", "%")
        # the code the tester's hand law sets from the plain deck's reading at the reported
        # codes: the trim has converged when it is the reported code (within a step)
        g_ = d["gains"]
        law = {"ktr": T["ktr"] * d["f0"] / fig["f0"], "kb1": T["kb1"] * fig["q"] / d["q"]}
        for bus, key, gk in (("ka0", "g_lp", "lp"), ("ka1", "g_bp", "bp"), ("ka2", "g_hp", "hp")):
            if bus in T:
                law[bus] = T[bus] * g_[gk] / fig[key] * (law["kb1"] / T["kb1"] if bus == "ka1" else 1.0)
        # kb0 is the tuning base (k = 1): the tuning law read backwards, w0 ~ sqrt(kb0): the
        # kb0 code of the trimmed state from the tmax state's code and the two f0 readings
        tmax = g.get("tmax", {})
        if "error" not in tmax and "tmax" in todo[c]:
            ft = figures(tmax, d)["f0"]
            law["kb0"] = todo[c]["tmax"]["kb0"] * (fig["f0"] / ft) ** 2
        lmeth = "the hand law's code from the plain deck's reading at the reported codes"
        for bus in bb.buses(d):
            add(f"{bus}_code", c.name, law.get(bus, math.nan), CODE_TOL if bus != "kb0" else 0.02 * 509,
                lmeth if bus != "kb0" else "kb0 from the tmax state's code x (f0 trim / f0 tmax)^2, plain deck")
        add("kb0_trim", c.name, law["ktr"] / bb.NU, CODE_TOL / bb.NU, lmeth + " (ktr / 160)")
    return out
