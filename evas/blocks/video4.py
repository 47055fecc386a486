"""Block `video4`: the fourth-order video cascade of seed 000, eq. (8), from two EVAS
sections: LP-notch (fP1, QP1, fZ1) then LP (fP2, QP2). H is recomputed from the poles
and zeros (evas.analysis.cascade_H), never taken from the paper's print."""
from __future__ import annotations

import math
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from .. import ROOT, analysis, corners as cs, limits, measure as ms, sim
from ..spec import load as load_spec
from . import Measurement, register
from .biquad import (RPPD_W, C_AREA, _fmt_len, bq_context, cmim_l, eccii_lib, notch_min,
                     rppd_l)

SPEC = ROOT / "specs" / "video_4th.yaml"
VCM = 0.6
N_CONV = 7 + 6
AC_CMD = "ac dec 40 100k 100meg"


def design(spec=None, ia=analysis.IA):
    spec = spec or load_spec(SPEC)
    H = analysis.cascade_H([s.model_dump() for s in spec.sections], spec.dc_gain)
    secs = []
    for s in spec.sections:
        el = analysis.section_elements(s.fp, s.qp, {"lp": 1.0}, s.response, s.fz, ia=ia)
        elements = {}
        for n, R in el["R"].items():
            if math.isfinite(R):
                elements[n] = dict(value=R, w=RPPD_W, l_num=rppd_l(R))
        for n, C in el["C"].items():
            w = round(math.sqrt(C / C_AREA), 1) * 1e-6
            elements[n] = dict(value=C, w=w, l_num=cmim_l(C, w))
        secs.append(dict(elements=elements, fp=s.fp, qp=s.qp, fz=s.fz, response=s.response,
                         coefficients=el["coefficients"]))
    return dict(sections=secs, H=H, H_printed=spec.printed_H, ia=ia, dc_gain=spec.dc_gain)


def ideal(f, d):
    """Eq. (8) with the recomputed H."""
    s = 2j * np.pi * np.asarray(f)
    s1, s2 = d["sections"]
    wp1, wz1, wp2 = 2 * np.pi * s1["fp"], 2 * np.pi * s1["fz"], 2 * np.pi * s2["fp"]
    return (d["H"] * (s ** 2 + wz1 ** 2) / (s ** 2 + wp1 / s1["qp"] * s + wp1 ** 2)
            * wp2 ** 2 / (s ** 2 + wp2 / s2["qp"] * s + wp2 ** 2))


def write_libs(d, tag, fault=None, eccii_override=None):
    out = sim.BUILD / "lib" / tag
    out.mkdir(parents=True, exist_ok=True)
    e = out / "eccii.lib"
    e.write_text(eccii_lib(fault, eccii_override))
    paths = [e]
    for i, s in enumerate(d["sections"], 1):
        p = out / f"section{i}.lib"
        bq = bq_context(s, fixed=False, prefix=f"s{i}_")
        p.write_text(sim.render("biquad/biquad.subckt.j2", bq=bq, name=f"section{i}"))
        paths.append(p)
    return paths


def _ctx(s):
    return {n: dict(g, l_num=_fmt_len(g["l_num"])) for n, g in s["elements"].items()}


def _net(d, libs):
    def net(c):
        return sim.render("video4/bench_ac.cir.j2", corner=c, corner_libs=sim.lib_lines(c),
                          eccii_lib=libs[0], s1_lib=libs[1], s2_lib=libs[2], vcm=VCM,
                          ia=d["ia"], s1=_ctx(d["sections"][0]), s2=_ctx(d["sections"][1]),
                          n_conv=N_CONV)
    return net


def fit_notch(f, h, fp, qp, fz):
    """Fit H (s^2 + wz^2)/(s^2 + s wp/Q + wp^2) with a parasitic pole."""
    from scipy.optimize import least_squares
    m = (f > fp / 5) & (f < fp * 3)
    ff, y = f[m], h[m]

    def model(p):
        s = 2j * np.pi * ff
        wp, q, wz, g, wx = 2 * np.pi * math.exp(p[0]), math.exp(p[1]), 2 * np.pi * math.exp(p[2]), p[3], 2 * np.pi * math.exp(p[4])
        return g * (s ** 2 + wz ** 2) / (s ** 2 + s * wp / q + wp ** 2) / (1 + s / wx)

    def res(p):
        w = np.abs(y).clip(np.abs(y).max() * 1e-3)
        r = (model(p) - y) / w
        return np.concatenate([r.real, r.imag])

    p0 = [math.log(fp), math.log(qp), math.log(fz), abs(y[-1]) if len(y) else 0.5, math.log(50 * fp)]
    r = least_squares(res, p0)
    return dict(fp=math.exp(r.x[0]), qp=math.exp(r.x[1]), fz=math.exp(r.x[2]), g=r.x[3])


def _measure_point(p, d):
    a = p["ac"]
    f = a["frequency"].real
    h1 = a["i(vm1)"]
    hout = a["i(vout)"]
    s1, s2 = d["sections"]
    n1 = fit_notch(f, h1, s1["fp"], s1["qp"], s1["fz"])
    # section 2 alone: out / mid
    lp2 = hout / h1
    fit2 = ms.fit_section(f, lp=lp2, f0_guess=s2["fp"], q_guess=s2["qp"])
    return n1, fit2, f, hout


@register("video4")
def run(corners, form, fault=None, eccii_override=None, n_mc=None):
    d = design()
    tag = f"video4_{fault or 'ok'}"
    libs = write_libs(d, tag, fault, eccii_override)
    net = _net(d, libs)
    an = [sim.Analysis("op", ["i(vdd)"], "op"), sim.Analysis(AC_CMD, ["i(vm1)", "i(vout)"], "ac")]
    s1, s2 = d["sections"]
    out = []
    M = lambda p, c, v, u="", ok=True, note="": out.append(Measurement("video4", p, c, v, u, ok, note))
    # pass 1: untrimmed; pass 2: each section's w0 trimmed by its integrator pair (keeps Q)
    r1 = sim.run_corners(corners, net, [{}], an, tag + "_p1")
    trims = {}
    for c in corners:
        p = r1[c.name].points[0]
        if not p.ok:
            trims[c.name] = None
            continue
        n1, f2, _, _ = _measure_point(p, d)
        # kb1 trims Q after the w0 trim (Q of section 1 is high and sensitive to excess phase)
        trims[c.name] = dict(kint_1=s1["fp"] / n1["fp"], kint_2=s2["fp"] / f2["f0"],
                             kb1_1=n1["qp"] / s1["qp"], kb1_2=f2["q"] / s2["qp"])

    amps = [x * 1e-6 for x in (1, 2, 3, 4, 6, 8)]
    i_max = hand_imax(d)

    def p2(c):
        t = trims[c.name] or {}
        return [dict(t)]

    def thd_pts(c):
        t = trims[c.name] or {}
        return [dict(t, iin_amp=a) for a in amps + [i_max]]

    fin = 3e6
    periods = 6
    tstop = (periods + 2) / fin
    tran = [sim.Analysis(f"tran {1 / fin / 200:.4g} {tstop:.4g} 0 {1 / fin / 200:.4g}", ["i(vout)"], "tran")]
    with ThreadPoolExecutor(2) as ex:
        fa = ex.submit(sim.run_corners, corners, net, p2, an, tag + "_p2")
        ft = ex.submit(sim.run_corners, corners, net, thd_pts, tran, tag + "_thd")
        r2, rt = fa.result(), ft.result()
    for c in corners:
        p = r2[c.name].points[0]
        if trims[c.name] is None or not p.ok:
            for name, u in (("fp1", "MHz"), ("qp1", ""), ("fz1", "MHz"), ("fp2", "MHz"), ("qp2", ""),
                            ("dc_gain", ""), ("response_dev", "dB"), ("notch_depth", "dB"),
                            ("supply_current", "uA")):
                M(name, c.name, math.nan, u, False, p.error)
        else:
            n1, f2, f, hout = _measure_point(p, d)
            M("fp1", c.name, n1["fp"] / 1e6, "MHz", note=f"trims {trims[c.name]}")
            M("qp1", c.name, n1["qp"], "")
            M("fz1", c.name, n1["fz"] / 1e6, "MHz")
            M("fp2", c.name, f2["f0"] / 1e6, "MHz")
            M("qp2", c.name, f2["q"], "")
            M("dc_gain", c.name, abs(hout[0]), "", note=f"H = {d['H']:.4f} recomputed (printed {d['H_printed']})")
            band = f <= 3e6
            dev = np.max(np.abs(20 * np.log10(np.abs(hout[band]) / np.abs(ideal(f[band], d)))))
            M("response_dev", c.name, float(dev), "dB")
            win = (f > 0.7 * s1["fz"]) & (f < 1.3 * s1["fz"])
            fzm, nmin = notch_min(f[win], hout[win])
            M("notch_depth", c.name, 20 * math.log10(abs(hout[0]) / nmin), "dB", note=f"at {fzm / 1e6:.3f} MHz")
            M("supply_current", c.name, abs(p["op"]["i(vdd)"][0]) * 1e6, "uA")
        # THD curve and THD at the hand-analysis largest input
        curve = []
        for pt in rt[c.name].points:
            if not pt.ok:
                curve.append(math.nan)
                continue
            t = pt["tran"]["time"].real
            y = pt["tran"]["i(vout)"].real
            yy = ms.resample_uniform(t, y, 2 / fin, tstop, 256 * periods)
            curve.append(ms.thd(yy, periods))
        thd_max = curve[-1]
        cross = next((2 * a * 1e6 for a, t in zip(amps, curve[:-1]) if t > 2.0), math.nan)
        M("thd", c.name, thd_max, "%", not math.isnan(thd_max),
          f"at {2 * i_max * 1e6:.2f} uApp, 3 MHz; THD crosses 2 % at {cross:.1f} uApp" )
        out[-1].extra = {"amps_pp_uA": [2 * a * 1e6 for a in amps], "thd_pct": curve[:-1]}
    out += monte_carlo(d, net, trims.get("tt") or {}, n_mc)
    return out


def hand_imax(d) -> float:
    """Largest input peak: every conveyor's ix within 0.5 IA; the notch section's
    internal nodes peak about QP1 times the input."""
    qpk = max(max(s["qp"], 1.0) for s in d["sections"])
    return analysis.LINEAR_FRACTION * d["ia"] / qpk


def monte_carlo(d, net, trim, n=None):
    mc = cs.monte_carlo()
    n = n or mc["n_ci"]
    c = cs.mc_corner()
    seeds = [mc["seed"] + i for i in range(n)]
    an = [sim.Analysis(AC_CMD, ["i(vm1)", "i(vout)"], "ac")]
    jobs = max(1, min(4, n // 10))
    chunks = [seeds[i::jobs] for i in range(jobs)]
    with ThreadPoolExecutor(jobs) as ex:
        parts = list(ex.map(lambda ch: sim.run_batch(c, net(c), [dict(trim)] * len(ch), an,
                                                     "video4_mc", seeds=ch), chunks))
    rows = {r.parameter: r for r in limits.rows_for("video4")}
    good = total = 0
    for b in parts:
        for p in b.points:
            total += 1
            if not p.ok:
                continue
            n1, f2, f, hout = _measure_point(p, d)
            good += all([rows["fp1"].passes(n1["fp"] / 1e6), rows["qp1"].passes(n1["qp"]),
                         rows["fz1"].passes(n1["fz"] / 1e6), rows["fp2"].passes(f2["f0"] / 1e6),
                         rows["qp2"].passes(f2["q"]), rows["dc_gain"].passes(abs(hout[0]))])
    y = 100.0 * good / total if total else math.nan
    return [Measurement("video4", "mc_yield", "mc", y, "%", total > 0, f"{good}/{total} runs in spec")]
