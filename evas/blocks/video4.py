"""Block `video4`: the fourth-order video cascade of seed 000, eq. (8), from two EVAS
sections: LP-notch (fP1, QP1, fZ1) then LP (fP2, QP2). H is recomputed from the poles
and zeros (evas.analysis.cascade_H), never taken from the paper's print.

Each section is the compensated ECCII section of block `biquad` (the same template,
tests/cases/biquad/biquad.subckt.j2, and the same element code, biquad.section_elements):
integrator phase-lead rppd RC1/RC2 and, in the LP-notch section, the HP lead cap CP4,
all sized from the EVAS conveyor's excess delay measured at the section's own f0.
Between the sections an inter-section lag (RM in series, CM to vss at the notch section's
output; one real pole at LAG_F) cancels in the 0.1-3 MHz band the rise of the conveyors'
high-frequency pairs that the trimmed pole figures leave (cells/video4/README.md).

Trims (as the biquad): kb0 sets each section's pole frequency, kb1 its Q, ka0 the LP
numerator (section 1: the notch zero fZ1 = sqrt(a0/a2); section 2: ka0 = kb0 holds the
DC gain). The ideal trim laws (w0 ~ sqrt(kb0), Q ~ sqrt(kb0)/kb1, wz ~ sqrt(ka0)) are
applied TRIM_ITER times, each from the previous run (the first from the untrimmed one);
the run after the last is the one measured. All points of a corner run in one ngspice process."""
from __future__ import annotations

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .. import ROOT, active, analysis, corners as cs, limits, measure as ms, sim
from ..spec import load as load_spec
from . import Measurement, register
from .biquad import RPPD_W, _fmt_len, cmim_l, eccii_lib, notch_min, rppd_l, section_elements

SPEC = ROOT / "specs" / "video_4th.yaml"
VCM = 0.6
N_CONV = 7 + 6
AC_CMD = "ac dec 40 100k 100meg"
AC_SAVE = ["i(vm1)", "i(vout)"]
# every R at its hand value: the untrimmed f0 of both sections then sits inside the kb0
# range at every corner (biquad moves its R 4 % up for its layout's extra routing C)
R_CENTRE = 1.0
# HP lead of the LP-notch section: R4*CP4 = HP_LEAD*tau. The biquad's full lead (1) leaves
# the notch at 21-25 dB here; the lead scan (cells/video4/README.md) put the deepest notch
# over tt/slow/fast at half of it (31-41 dB).
HP_LEAD = 0.5
# Inter-section lag (RM in series, CM to vss at the notch section's output): a real pole at
# LAG_F that takes out, over the 0.1-3 MHz band, the rise of the sections' conveyor pairs
# (about +0.6 dB per section at 3 MHz; cells/video4/README.md). First cut from the measured
# rise (0.91 dB at 3 MHz, tt: 6.2 MHz) over-corrects once the notch section is re-trimmed
# (kb1_1 rises); the scan 6/7/8/9 MHz put the smallest worst-corner deviation at 8 MHz.
# RM = R of the sections (the same DC drop as their grounded R). The pole is seen by the
# notch section's fit (its model carries one real pole), not by the LP section's.
LAG_F = 8e6
TRIM_ITER = 3               # law applications before the measured run
BAND = (1e5, 3e6)           # passband of the response_dev row
STOP_FROM = 1.3             # stopband (reported, no row): above 1.3 fZ1 to the AC sweep's end
K_RANGE = (0.5, 2.0)        # brief: k tunable from 0.5 to 2
FIN_THD = 3e6               # THD test frequency (paper: 3 MHz)
FZ1_WORKED, FP1_WORKED = 4.83e6, 3.46e6   # the worked cascade (specs/video_4th.yaml)
THD_PERIODS, THD_DIV = 2, 100
# settling before the THD record: the start-up transient of each section decays as
# exp(-pi fP t / QP), so the record starts once the slowest section's envelope is down to
# THD_RESIDUE of its start (11.5 time constants: 11 periods of 3 MHz for the notch section,
# QP1 3.42 at 3.46 MHz). Four periods (before issue 44) left 1.5 % of it in the record:
# the row read 0.43 / 0.28 / 1.06 % at tt/slow/fast, settled 0.39 / 0.32 / 0.73 %. The row
# still depends on THD_DIV at fast (0.73 / 0.81 / 0.86 % at T/100, T/200, T/400): the
# cascade holds a 61-74 MHz tone that a finer step resolves (specs/gaps.yaml, item
# video4_stability)
THD_RESIDUE = 1e-5
THD_SETTLE_MIN = 4
# THD-vs-input curve (uA peak, plus the hand-analysis limit): at tt in the short form, at
# every corner in the full form; the short form runs the hand-limit point alone at
# slow/fast (each transient point costs about 13 s)
THD_AMPS = (1, 2, 4, 5, 6, 8, 16)
TRIM_KEYS = ("kb0_1", "kb1_1", "ka0_1", "kb0_2", "kb1_2", "ka0_2")


def design(spec=None, ia=analysis.IA, compensate: bool = True):
    spec = spec or active.spec_for("cascade")
    H = analysis.cascade_H([s.model_dump() for s in spec.sections], spec.dc_gain)
    secs = []
    for s in spec.sections:
        # each section's own output: LP (and LP + HP for the notch) or BP, unity gain; the
        # cascade's DC gain (H) is set by the notch section's HP/LP ratio and trims
        gains = {"bp": 1.0} if s.response == "bp" else {"lp": 1.0}
        elements = section_elements(s.fp, s.qp, gains, s.response, s.fz, r_centre=R_CENTRE,
                                    compensate=compensate, hp_lead=HP_LEAD)
        co = analysis.section_elements(s.fp, s.qp, gains, s.response, s.fz, ia=ia)["coefficients"]
        secs.append(dict(elements=elements, fp=s.fp, qp=s.qp, fz=s.fz, response=s.response,
                         coefficients=co, f0=s.fp, q=s.qp, gains=gains))
    lag = None
    if compensate:
        R = secs[1]["elements"]["R1"]["value"]
        C = 1 / (2 * math.pi * LAG_F * R)
        w = round(math.sqrt(C / 1.5e-15), 1) * 1e-6
        lag = dict(RM=dict(value=R, w=RPPD_W, l_num=rppd_l(R)), CM=dict(value=C, w=w, l_num=cmim_l(C, w)),
                   f=LAG_F)
    # frequency scale of the cascade against the worked one (fZ1 4.83 MHz): the passband of
    # response_dev, the THD frequency and the AC sweep's start move with it (1 for video_4th);
    # the inter-section lag stays at LAG_F: it answers the conveyors' own rise, not the filter
    fs = secs[0]["fz"] / FZ1_WORKED if secs[0].get("fz") else secs[0]["fp"] / FP1_WORKED
    d = dict(sections=secs, H=H, H_printed=spec.printed_H, ia=ia, dc_gain=spec.dc_gain, lag=lag,
             fscale=fs, band=(BAND[0] * fs, BAND[1] * fs), fin_thd=FIN_THD * fs,
             ac_cmd=AC_CMD if fs == 1.0 else f"ac dec 40 {100e3 * fs:.6g} 100meg")
    if any(x["response"] == "bp" for x in secs):
        # a band-pass cascade's passband is around its poles, not from DC: response_dev is
        # held where the ideal response is within 20 dB of its peak, and THD is read at the
        # peak (the sweep starts a decade and a half below the lowest pole)
        f = np.logspace(math.log10(min(x["fp"] for x in secs) / 30),
                        math.log10(max(x["fp"] for x in secs) * 30), 2000)
        h = np.abs(ideal(f, d))
        inband = f[h >= h.max() / 10]
        d["band"] = (float(inband[0]), float(inband[-1]))
        d["fin_thd"] = float(f[np.argmax(h)])
        d["ac_cmd"] = f"ac dec 40 {min(x['fp'] for x in secs) / 30:.6g} 100meg"
    return d


def ideal(f, d):
    """Eq. (8) with the recomputed H (LP-notch then LP), or the product of the user's
    sections: LP w^2/D, BP s w/Q /D, LP-notch H (s^2 + wz^2)/D; DC gain d["dc_gain"]
    carried by H where there is a notch, by the first LP section otherwise."""
    s = 2j * np.pi * np.asarray(f)
    secs = d["sections"]
    if [x["response"] for x in secs] == ["lpnotch", "lp"]:
        s1, s2 = secs
        wp1, wz1, wp2 = 2 * np.pi * s1["fp"], 2 * np.pi * s1["fz"], 2 * np.pi * s2["fp"]
        return (d["H"] * (s ** 2 + wz1 ** 2) / (s ** 2 + wp1 / s1["qp"] * s + wp1 ** 2)
                * wp2 ** 2 / (s ** 2 + wp2 / s2["qp"] * s + wp2 ** 2))
    h = np.ones_like(s)
    gain_done = False
    for x in secs:
        wp = 2 * np.pi * x["fp"]
        D = s ** 2 + wp / x["qp"] * s + wp ** 2
        if x["response"] == "lpnotch":
            h = h * d["H"] * (s ** 2 + (2 * np.pi * x["fz"]) ** 2) / D
            gain_done = True
        elif x["response"] == "bp":
            h = h * s * wp / x["qp"] / D
        else:
            g = 1.0 if gain_done else d["dc_gain"]
            gain_done = True
            h = h * g * wp ** 2 / D
    return h


def write_libs(d, tag, eccii_override=None):
    from .biquad import bq_context
    out = sim.BUILD / "lib" / tag
    out.mkdir(parents=True, exist_ok=True)
    e = out / "eccii.lib"
    e.write_text(eccii_lib(eccii_override))
    paths = [e]
    for i, s in enumerate(d["sections"], 1):
        p = out / f"section{i}.lib"
        bq = bq_context(s, fixed=False, prefix=f"s{i}_")
        p.write_text(sim.render("biquad/biquad.subckt.j2", bq=bq, name=f"section{i}"))
        paths.append(p)
    return paths


def _ctx(s):
    return {n: dict(g, l_num=_fmt_len(g["l_num"])) for n, g in s["elements"].items()}


def _lag_ctx(d):
    lag = d.get("lag")
    return {n: dict(w=_fmt_len(lag[n]["w"]), l=_fmt_len(lag[n]["l_num"])) for n in ("RM", "CM")} if lag else None


NAMES = {"lpnotch": "LP-notch", "lp": "LP", "bp": "BP", "hp": "HP"}
# dummy loads of the outputs a section does not pass on (names of the worked bench)
_DUMMY = {(1, "zbp"): "bp1", (2, "zbp"): "hp2", (2, "zhp"): "bp2"}


def bench_sections(d) -> tuple[list[dict], list[str]]:
    """Per section: the conveyors it holds (E4/E6/E8 by its elements), their references
    (IA; IB = k IA with the trim that sets each k), the instance line with its outputs:
    section 1 drives s1o (into the lag and section 2's input `mid`), section 2 drives
    `out`; LP-notch: LP and HP both into the output, LP: LP, BP: BP; other outputs into a
    1 kOhm dummy to vcm (their conveyor is absent anyway). Returns (sections, dummies)."""
    secs, dummies = [], []
    for i, s in enumerate(d["sections"], 1):
        el = s["elements"]
        present = [k for k in range(1, 9) if k not in (4, 6, 8) or f"R{k}" in el]
        absent = [k for k in (4, 6, 8) if k not in present]
        role = {4: "ka2", 6: "ka1", 8: "ka0"}
        gain_conv = 6 if s["response"] == "bp" else 8
        ib = []
        for k in present:
            trim = {1: None, 2: f"kint_{i}", 3: f"kint_{i}", 4: None, 5: f"kb1_{i}", 7: f"kb0_{i}"}.get(
                k, f"ka0_{i}" if k == gain_conv else None)
            ib.append((k, f"{trim}*ia" if trim else "ia"))
        out = "s1o" if i == 1 else "out"
        inp = "in" if i == 1 else "mid"
        resp = s["response"]
        pins = {"zlp": out if resp in ("lp", "lpnotch") else None,
                "zbp": out if resp == "bp" else None,
                "zhp": out if resp in ("lpnotch", "hp") else None}
        for p_ in ("zlp", "zbp", "zhp"):
            if pins[p_] is None:
                pins[p_] = _DUMMY.get((i, p_), f"{p_[1:]}{i}")
                dummies.append(pins[p_])
        ia = " ".join(f"a{i}{k}" if k in present else "0" for k in range(1, 9))
        ibp = " ".join(f"b{i}{k}" if k in present else "0" for k in range(1, 9))
        x = f"XS{i} {inp} {pins['zlp']} {pins['zbp']} {pins['zhp']} vcm {ia} {ibp} vdd 0 section{i}"
        secs.append(dict(i=i, name=NAMES[resp], present=present, ib=ib, x_line=x,
                         absent_text=", ".join(f"E{k} ({role[k]})" for k in absent) or "none"))
    return secs, sorted(set(dummies))


def _net(d, libs, bench="video4/bench_ac.cir.j2", nodesets=None):
    """Deck builder per corner; nodesets: {corner name: .nodeset file} (a Monte Carlo
    corner uses its base corner's, "mc_nom")."""
    nodesets = nodesets if nodesets is not None else d.get("nodesets", {})

    def net(c):
        ns = nodesets.get(c.name) or (nodesets.get("mc_nom") if c.seed is not None or c.name.startswith("mc") else None)
        secs, dummies = bench_sections(d)
        return sim.render(bench, corner=c, corner_libs=sim.lib_lines(c), secs=secs, dummies=dummies,
                          eccii_lib=libs[0], s1_lib=libs[1], s2_lib=libs[2], vcm=VCM,
                          ia=d["ia"], s1=_ctx(d["sections"][0]), s2=_ctx(d["sections"][1]),
                          n_conv=N_CONV, nodeset=ns, lag=_lag_ctx(d))
    return net


def op_snapshot(corners, d, libs, tag) -> dict:
    """One plain operating point per corner (gmin/source stepping, the slow part), written
    as a .nodeset file that seeds every later op of that corner. Cached in build/cache by
    the hash of the deck and of the included libraries. Returns {corner name: path}; a corner whose op failed is absent."""
    import hashlib
    net = _net(d, libs, nodesets={})
    out, todo = {}, []
    libtext = "".join(Path(x).read_text() for x in libs)
    for c in corners:
        deck = net(c)
        key = hashlib.sha1((deck + libtext).encode()).hexdigest()[:12]
        path = sim.BUILD / "cache" / f"video4_nodeset_{c.name}_{key}.inc"
        if path.exists():
            out[c.name] = path
        else:
            todo.append((c, path))
    if not todo:
        return out
    raws = {c.name: p.with_suffix(".raw") for c, p in todo}
    for r in raws.values():
        r.parent.mkdir(parents=True, exist_ok=True)      # ngspice's `write` makes no folder

    def one(c):
        # ngspice writes the whole op (ascii raw) itself; Python turns it into .nodeset lines.
        # A cold op: source stepping first (sim.COLD_OP), the standard way where that fails
        b = None
        for first in sim.COLD_TRIES:
            an = [sim.Analysis("\n".join(["set filetype=ascii", *([first] if first else []), "op",
                                          f"write {raws[c.name]}"]), ["i(vdd)"], "op")]
            b = sim.run_batch(c, net(c), [{}], an, tag + "_opsnap")
            if b.points[0].ok and raws[c.name].exists():
                break
        return b

    from ..executor import LocalExecutor
    ex = LocalExecutor(len(todo))
    for (c, path), b in zip(todo, ex.map(one, [c for c, _ in todo])):
        raw = raws[c.name]
        if not b.points[0].ok or not raw.exists():
            continue
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(_nodesets(raw.read_text()))
        raw.unlink()
        out[c.name] = path
    return out


def _nodesets(raw: str) -> str:
    """.nodeset lines for every circuit node of an ascii op raw file (device-internal
    OSDI nodes, n.*#*, are not settable and are left out)."""
    lines = raw.splitlines()
    nvar = int(next(l for l in lines if l.startswith("No. Variables")).split(":")[1])
    i = lines.index("Variables:")
    names = [lines[i + 1 + k].split()[1] for k in range(nvar)]
    j = lines.index("Values:")
    vals = [float(l.split()[-1]) for l in lines[j + 1:] if l.strip()]
    return "".join(f".nodeset {n}={v:.9g}\n" for n, v in zip(names, vals)
                   if n.startswith("v(") and "#" not in n and not n.startswith("v(n."))


def fit_notch(f, h, fp, qp, fz):
    """Fit g (s^2 + wz^2)/(s^2 + s wp/Q + wp^2) / (1 + s/wx) (one parasitic pole) over
    fp/5..3 fp. Bounded (fp, fz within 3x, Q within 10x of target, wx above fp) and started
    from three wx guesses (3, 10, 50 fp), the lowest cost kept: a single start at 50 fp
    ran off to a wrong minimum on the untrimmed slow response once the inter-section lag
    put a real pole at 2.3 fp."""
    from scipy.optimize import least_squares
    m = (f > fp / 5) & (f < fp * 3)
    ff, y = f[m], h[m]

    def model(p):
        s = 2j * np.pi * ff
        wp, q, wz, g, wx = (2 * np.pi * math.exp(p[0]), math.exp(p[1]), 2 * np.pi * math.exp(p[2]),
                            p[3], 2 * np.pi * math.exp(p[4]))
        return g * (s ** 2 + wz ** 2) / (s ** 2 + s * wp / q + wp ** 2) / (1 + s / wx)

    def res(p):
        w = np.abs(y).clip(np.abs(y).max() * 1e-3)
        r = (model(p) - y) / w
        return np.concatenate([r.real, r.imag])

    lb = [math.log(fp / 3), math.log(qp / 10), math.log(fz / 3), -10.0, math.log(fp)]
    ub = [math.log(fp * 3), math.log(qp * 10), math.log(fz * 3), 10.0, math.log(1000 * fp)]
    best = None
    for wx0 in (3, 10, 50):
        p0 = [math.log(fp), math.log(qp), math.log(fz), abs(y[-1]) if len(y) else 0.5, math.log(wx0 * fp)]
        r = least_squares(res, p0, bounds=(lb, ub))
        if best is None or r.cost < best.cost:
            best = r
    x = best.x
    return dict(fp=math.exp(x[0]), qp=math.exp(x[1]), fz=math.exp(x[2]), g=x[3], fx=math.exp(x[4]))


def measure_point(p, d) -> dict:
    """fp1, qp1, fz1 (notch fit of the section-1 output), fp2, qp2 (fit of out/mid),
    dc_gain, response deviation from eq. (8) over 0-3 MHz, notch depth."""
    a = p["ac"]
    f = a["frequency"].real
    h1, hout = a["i(vm1)"], a["i(vout)"]
    s1, s2 = d["sections"]
    nan = math.nan
    if s1["response"] == "lpnotch":
        n1 = fit_notch(f, h1, s1["fp"], s1["qp"], s1["fz"])
    else:           # an LP or BP first section: its own output's shape
        r1 = ms.fit_section(f, **{s1["response"]: h1}, f0_guess=s1["fp"], q_guess=s1["qp"])
        n1 = dict(fp=r1["f0"], qp=r1["q"], fz=nan, g=r1[f"g_{s1['response']}"])
    f2 = ms.fit_section(f, **{s2["response"]: hout / h1}, f0_guess=s2["fp"], q_guess=s2["qp"])
    band = (f >= d["band"][0]) & (f <= d["band"][1])
    dev = np.max(np.abs(20 * np.log10(np.abs(hout[band]) / np.abs(ideal(f[band], d)))))
    has_bp = any(x["response"] == "bp" for x in d["sections"])
    dc = float(abs(hout[0])) if not has_bp else nan       # a BP section has no DC gain
    notch_depth, notch_at = nan, nan
    if s1["response"] == "lpnotch":
        win = (f > 0.7 * s1["fz"]) & (f < 1.3 * s1["fz"])
        fzm, nmin = notch_min(f[win], hout[win])
        notch_depth, notch_at = 20 * math.log10(abs(hout[0]) / nmin), fzm / 1e6
    edge = s1["fz"] if s1["response"] == "lpnotch" else max(x["fp"] for x in d["sections"])
    sb = f > STOP_FROM * edge
    ref = abs(hout[0]) if not has_bp else float(np.max(np.abs(hout)))
    stop = 20 * math.log10(float(np.max(np.abs(hout[sb]))) / ref)
    # a band-pass cascade's gain: |out| over the ideal at the ideal's peak (fin_thd)
    peak = (float(abs(ms.at_freq(f, hout, d["fin_thd"])) / abs(ideal(np.array([d["fin_thd"]]), d)[0]))
            if has_bp else nan)
    return dict(fp1=n1["fp"] / 1e6, qp1=n1["qp"], fz1=n1["fz"] / 1e6, fp2=f2["f0"] / 1e6,
                qp2=f2["q"], dc_gain=dc, response_dev=float(dev), gain_at_peak=peak,
                notch_depth=notch_depth, notch_at=notch_at,
                stopband_max=stop, stopband_at=float(f[sb][np.argmax(np.abs(hout[sb]))]) / 1e6,
                f=f, hout=hout)


def law_trim(t: dict, m: dict, d: dict) -> dict:
    """One application of the ideal trim laws to a point m measured at trims t:
    w0 ~ sqrt(kb0); Q ~ sqrt(kb0)/kb1; wz1^2 = a0/a2 ~ ka0_1; DC gain of section 1 =
    a0/b0 ~ ka0_1/kb0_1 and of section 2 ~ ka0_2/kb0_2 (ka0_2 takes the cascade's
    DC-gain error)."""
    s1, s2 = d["sections"]
    n = dict(t)
    for i, s, fp, qp in ((1, s1, m["fp1"], m["qp1"]), (2, s2, m["fp2"], m["qp2"])):
        r0 = (s["fp"] / 1e6 / fp) ** 2
        n[f"kb0_{i}"] = t[f"kb0_{i}"] * r0
        n[f"kb1_{i}"] = t[f"kb1_{i}"] * math.sqrt(r0) * qp / s["qp"]
    if [x["response"] for x in (s1, s2)] == ["lpnotch", "lp"]:
        n["ka0_1"] = t["ka0_1"] * (s1["fz"] / 1e6 / m["fz1"]) ** 2
        dc1 = (n["ka0_1"] / t["ka0_1"]) / (n["kb0_1"] / t["kb0_1"])
        n["ka0_2"] = t["ka0_2"] * (n["kb0_2"] / t["kb0_2"]) * d["dc_gain"] / (m["dc_gain"] * dc1)
        return n
    # the user's sections: an LP section's gain a0/b0 ~ ka0/kb0 and a BP section's a1/b1
    # ~ ka1/kb1 follow their kb trims; a notch section's zero wz^2 ~ ka0; an all-LP
    # cascade's measured DC gain error goes into the last section's ka0
    for i, s in ((1, s1), (2, s2)):
        if s["response"] == "lpnotch":
            n[f"ka0_{i}"] = t[f"ka0_{i}"] * (s["fz"] / 1e6 / m[f"fz{i}"]) ** 2
        else:
            kb = "kb1" if s["response"] == "bp" else "kb0"
            n[f"ka0_{i}"] = t[f"ka0_{i}"] * n[f"{kb}_{i}"] / t[f"{kb}_{i}"]
    if math.isfinite(m.get("gain_at_peak", math.nan)) and m["gain_at_peak"] > 0:
        n["ka0_2"] /= m["gain_at_peak"]          # the BP cascade's gain error, last section
    elif s2["response"] == "lp" and math.isfinite(m["dc_gain"]) and m["dc_gain"] > 0:
        g1 = (n["ka0_1"] / t["ka0_1"]) / (n["kb0_1"] / t["kb0_1"]) if s1["response"] != "bp" else 1.0
        n["ka0_2"] *= d["dc_gain"] / (m["dc_gain"] * g1)
    return n


def trim_loop(corners, net, d, tag):
    """Untrimmed run, then TRIM_ITER applications of the trim laws (fitted fP, QP, fZ1 and
    the DC gain to their targets), then the measured run: one ngspice run per step,
    corners in parallel. Returns {corner: (trims, PointResult of the last run)}; trims
    None where a run failed."""
    trims = {c.name: {k: 1.0 for k in TRIM_KEYS} for c in corners}
    last = {}
    for it in range(TRIM_ITER + 1):
        an = [sim.Analysis(d["ac_cmd"], AC_SAVE, "ac")]
        if it == TRIM_ITER:     # supply current of the trimmed cascade
            an.insert(0, sim.Analysis("op", ["i(vdd)"], "op"))
        live = [c for c in corners if trims[c.name] is not None]
        if not live:
            break
        r = sim.run_corners(live, net, lambda c: [dict(trims[c.name])], an, f"{tag}_it{it}")
        for c in live:
            p = r[c.name].points[0]
            last[c.name] = p
            if not p.ok:
                trims[c.name] = None
            elif it < TRIM_ITER:
                trims[c.name] = law_trim(trims[c.name], measure_point(p, d), d)
    return {c.name: (trims[c.name], last.get(c.name)) for c in corners}


def thd_settle(d, fin: float) -> int:
    """Whole periods of the tone before the THD record: the slowest section's start-up
    envelope, time constant QP / (pi fP), down to THD_RESIDUE (at least THD_SETTLE_MIN)."""
    tau = max(s["qp"] / (math.pi * s["fp"]) for s in d["sections"])
    return max(THD_SETTLE_MIN, math.ceil(math.log(1 / THD_RESIDUE) * tau * fin))


def thd_curve(corners, d, libs, trims, tag, amps_of):
    """THD (%) of the output at FIN_THD versus input peak current, trimmed cascade.
    amps_of(corner) -> list of input peaks (A). Transient: thd_settle periods to settle
    (the sections' start-up transients down to THD_RESIDUE), THD over the next
    THD_PERIODS, time step T/THD_DIV (the 9th harmonic gets 11 steps per period)."""
    fin = d["fin_thd"]
    settle = thd_settle(d, fin)
    tstop = (settle + THD_PERIODS) / fin
    tran = [sim.Analysis(f"tran {1 / fin / THD_DIV:.4g} {tstop:.4g} 0 {1 / fin / THD_DIV:.4g}",
                         ["i(vout)"], "tran")]
    live = [c for c in corners if trims.get(c.name)]
    r = sim.run_corners(live, _net(d, libs, "video4/bench_tran.cir.j2"),
                        lambda c: [dict(trims[c.name], iin_amp=a, fin=fin) for a in amps_of(c)], tran, tag)
    out = {}
    for c in corners:
        amps = amps_of(c)
        if c.name not in r:
            out[c.name] = (amps, [math.nan] * len(amps))
            continue
        curve = []
        for pt in r[c.name].points:
            if not pt.ok:
                curve.append(math.nan)
                continue
            t = pt["tran"]["time"].real
            y = pt["tran"]["i(vout)"].real
            yy = ms.resample_uniform(t, y, settle / fin, tstop, 256 * THD_PERIODS)
            curve.append(ms.thd(yy, THD_PERIODS))
        out[c.name] = (amps, curve)
    return out


def crossing(amps, curve, level=2.0):
    """Input (uApp) where the THD curve first crosses `level` % (log-log interpolation)."""
    for i in range(1, len(curve)):
        a0, a1, t0, t1 = amps[i - 1], amps[i], curve[i - 1], curve[i]
        if any(map(math.isnan, (t0, t1))):
            continue
        if t0 <= level < t1:
            x = math.log(a0) + (math.log(level) - math.log(t0)) * (math.log(a1) - math.log(a0)) / (
                math.log(t1) - math.log(t0))
            return 2 * math.exp(x) * 1e6
    return math.nan


def hand_imax(d) -> float:
    """Largest input peak: every conveyor's ix within 0.5 IA; the notch section's
    internal nodes peak about QP1 times the input."""
    qpk = max(max(s["qp"], 1.0) for s in d["sections"])
    return analysis.LINEAR_FRACTION * d["ia"] / qpk


def _trims_ok(t):
    return t is not None and all(K_RANGE[0] <= t[k] <= K_RANGE[1] for k in TRIM_KEYS)


def _fmt_trims(t):
    return " ".join(f"{k}={v:.3f}" for k, v in t.items()) if t else "none"


ROWS = ("fp1", "qp1", "fz1", "fp2", "qp2", "dc_gain", "response_dev", "notch_depth")
UNITS = dict(fp1="MHz", qp1="", fz1="MHz", fp2="MHz", qp2="", dc_gain="", response_dev="dB",
             notch_depth="dB", supply_current="uA", thd="%")


@register("video4")
def run(corners, form, eccii_override=None, n_mc=None):
    # the phase-lead elements are sized from the EVAS ECCII's measured delay; a foreign
    # conveyor (eccii_override, e.g. the ideal test-bench one) gets the plain sections
    d = design(compensate=eccii_override is None)
    # a foreign conveyor gets its own folders (libraries and op cache never shared)
    tag = "video4_ok" + ("_override" if eccii_override is not None else "") + active.build_tag()
    libs = write_libs(d, tag, eccii_override)
    base = mc_base()
    d["nodesets"] = op_snapshot(list(corners) + [base], d, libs, tag)
    net = _net(d, libs)
    out = []
    M = lambda p, c, v, ok=True, note="": out.append(Measurement("video4", p, c, v, UNITS[p], ok, note))
    # the MC base corner (nominal models at 1.08 V) is trimmed with the corners: its trims
    # are the fixed trims of every Monte Carlo instance
    res = trim_loop(list(corners) + [base], net, d, tag)
    trims = {k: v[0] for k, v in res.items()}
    i_max = hand_imax(d)
    curve_amps = sorted(set([a * 1e-6 for a in THD_AMPS] + [i_max]))
    # the THD-vs-input curve (the 2 % crossing against the paper's 120 uApp) is
    # characterization: the full form (`make corners BLOCK=video4`) draws it at every
    # corner; the short form (CI, `evas size`) measures the row's point only
    amps_of = lambda c: curve_amps if form == "full" else [i_max]
    with ThreadPoolExecutor(2) as ex:
        f_thd = ex.submit(thd_curve, corners, d, libs, trims, tag + "_thd", amps_of)
        f_mc = ex.submit(monte_carlo, d, libs, trims[base.name], n_mc, tag)
        curves, mc_rows = f_thd.result(), f_mc.result()
    responses = {}
    for c in corners:
        t, p = res[c.name]
        if t is None or p is None or not p.ok:
            for name in ROWS + ("supply_current",):
                M(name, c.name, math.nan, False, p.error if p is not None else "no run")
        else:
            m = measure_point(p, d)
            responses[c.name] = (m["f"], m["hout"])
            inrange = _trims_ok(t)
            note = f"trims {_fmt_trims(t)}" + ("" if inrange else " (a trim outside k = 0.5..2)")
            M("fp1", c.name, m["fp1"], inrange, note)
            out[-1].extra = {"trims": dict(t)}      # full precision (its pair reads them)
            M("qp1", c.name, m["qp1"], inrange)
            M("fz1", c.name, m["fz1"], inrange)
            M("fp2", c.name, m["fp2"], inrange)
            M("qp2", c.name, m["qp2"], inrange)
            M("dc_gain", c.name, m["dc_gain"], inrange,
              f"H = {d['H']:.4f} recomputed from the poles and zeros"
              + (f" (printed H = {d['H_printed']:g})" if d.get("H_printed") is not None else ""))
            M("response_dev", c.name, m["response_dev"], inrange,
              f"max |out/eq. (8)| over {d['band'][0] / 1e6:g}-{d['band'][1] / 1e6:g} MHz")
            M("notch_depth", c.name, m["notch_depth"], inrange,
              f"at {m['notch_at']:.3f} MHz; stopband max {m['stopband_max']:.1f} dB re DC at "
              f"{m['stopband_at']:.0f} MHz (above {STOP_FROM} fZ1, no row)")
            M("supply_current", c.name, abs(p["op"]["i(vdd)"][0]) * 1e6, True, "trimmed, whole cascade")
        amps, curve = curves[c.name]
        k = amps.index(i_max)
        cross = crossing(amps, curve)
        M("thd", c.name, curve[k], not math.isnan(curve[k]),
          f"at {2 * i_max * 1e6:.2f} uApp (hand limit), {d['fin_thd'] / 1e6:g} MHz"
          + (f"; THD crosses 2 % at {cross:.1f} uApp" if len(amps) > 1 else ""))
        out[-1].extra = {"amps_pp_uA": [2 * a * 1e6 for a in amps], "thd_pct": curve, "cross_uApp": cross}
    out += mc_rows
    if eccii_override is None and responses:
        plot(d, responses, curves, i_max)
    return out


def plot(d, responses, curves, i_max):
    from .. import plots
    rep = active.reports_dir("video4")
    plots.cascade_response(rep / "response.png", responses, ideal, d,
                           f"video4: trimmed transistor level vs eq. (8), H = {d['H']:.4f} recomputed"
                           + (f" (printed {d['H_printed']:g})" if d.get("H_printed") is not None else ""),
                           "tests/cases/video4/bench_ac.cir.j2 at " + ", ".join(responses))
    if all(len(am) < 2 for am, _ in curves.values()):
        return          # no curve measured (short form): the last full form's curve stays
    plots.thd_vs_input(rep / "thd.png", {c: ([2 * a * 1e6 for a in am], cu) for c, (am, cu) in curves.items()},
                       f"video4 output THD at {d['fin_thd'] / 1e6:g} MHz vs input, 1.2 V "
                       f"(tests/cases/video4/bench_tran.cir.j2)\nhand limit {2 * i_max * 1e6:.1f} uApp (dotted), 2 % (dashed)",
                       vline=2 * i_max * 1e6, hline=2.0)
    lines = ["corner,input_uApp,thd_pct"]
    for c, (am, cu) in curves.items():
        lines += [f"{c},{2 * a * 1e6:.3f},{t:.4f}" for a, t in zip(am, cu)]
    (rep / "thd_curve.csv").write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------- Monte Carlo
MC_FIGURES = {r: (r, UNITS[r]) for r in ("fp1", "qp1", "fz1", "fp2", "qp2", "dc_gain")}
_MC = {}


def mc_base():
    return cs.mc_corner().with_(name="mc_nom", mos="mos_tt", res="res_typ", cap="cap_typ")


def _mc_setup():
    """(design, libs, fixed trims) of the Monte Carlo: trims of the base corner."""
    if "active" not in _MC:
        d = design()
        tag = "video4_mc" + active.build_tag()
        libs = write_libs(d, tag)
        d["nodesets"] = op_snapshot([mc_base()], d, libs, tag)
        r = trim_loop([mc_base()], _net(d, libs), d, tag + "nom")
        if not r["mc_nom"][0]:
            raise RuntimeError("video4 MC base corner could not be trimmed (no default trims are assumed)")
        _MC["active"] = (d, libs, r["mc_nom"][0])
    return _MC["active"]


MC_TRIM_ITER = 2            # law applications per instance, from the base corner's trims


def mc_figures(seeds):
    """Each mismatch instance is trimmed as a chip would be: it starts from the base
    corner's trims, gets MC_TRIM_ITER applications of the trim laws from its own response
    (one batch per step, every instance of the chunk in it; an instance is the same at
    every step: same seed, same draws, checked), and is measured at its own trims. An
    instance that needs a trim outside k = 0.5..2 fails."""
    d, libs, trim = _mc_setup()
    c = cs.mc_corner()
    net = _net(d, libs)(c)
    seeds = list(seeds)
    trims = {s: dict(trim) for s in seeds}
    recs = {}
    for it in range(MC_TRIM_ITER + 1):
        live = [s for s in seeds if s not in recs]
        if not live:
            break
        b = sim.run_batch(c, net, [trims[s] for s in live], [sim.Analysis(d["ac_cmd"], AC_SAVE, "ac")],
                          f"video4_mc_it{it}", seeds=live)
        for s, p in zip(live, b.points):
            if not p.ok:
                recs[s] = dict(seed=s, ok=False, sim_failed=True, error=p.error)
                continue
            m = measure_point(p, d)
            if it < MC_TRIM_ITER:
                trims[s] = law_trim(trims[s], m, d)
                continue
            ok = _trims_ok(trims[s])
            recs[s] = dict(seed=s, ok=ok, **{k: m[k] for k in MC_FIGURES},
                           response_dev=m["response_dev"], notch_depth=m["notch_depth"],
                           trims=trims[s], **({} if ok else {"error": "trim outside k = 0.5..2"}))
    return [recs[s] for s in seeds]


def monte_carlo(d, libs, trim, n=None, tag="video4_ok"):
    from .. import yieldmc
    from ..executor import LocalExecutor
    n = n or cs.monte_carlo()["n_ci"]
    if trim is None:
        return [Measurement("video4", "mc_yield", "mc", math.nan, "%", False, "base corner not trimmed")]
    _MC["active"] = (d, libs, trim)
    try:
        res = yieldmc.run("video4", n, chunk=max(1, -(-n // 4)), executor=LocalExecutor(4),
                          resume=False, tag="check" + tag.removeprefix("video4_ok"))
    finally:
        _MC.pop("active", None)
    fails = {}
    for r in res["records"]:
        if not yieldmc.judge("video4", r):
            for k in MC_FIGURES:
                row = active.table().get(("video4", k))
                if row is not None and (not r.get("ok") or not row.passes(r.get(k, math.nan))):
                    fails[k] = fails.get(k, 0) + 1
    note = (f"{res['passed']}/{res['n']} runs in spec, each trimmed from the base trims ({_fmt_trims(trim)}), "
            f"95 % CI {res['ci95'][0]:.0f}-{res['ci95'][1]:.0f} %"
            + (f"; out of spec: {fails}" if fails else ""))
    m = Measurement("video4", "mc_yield", "mc", res["yield_pct"], "%", True, note, void=res["void"])
    m.extra = {"records": res["records"]}
    return [m]
