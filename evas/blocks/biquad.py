"""Block `biquad`: the second-order universal ECCII section at transistor level.

Benches (tests/cases/biquad/): bench_rc (kit R and C alone), bench_ac (LP/BP/HP
current responses; w0/Q from a joint fit), bench_ac again in transient mode for THD.
One ngspice process per corner per pass; corners in parallel."""
from __future__ import annotations

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .. import ROOT, active, analysis, corners as cs, measure as ms, sim
from ..spec import load as load_spec
from . import Measurement, register

SPEC = ROOT / "specs" / "biquad_1mhz.yaml"
RPPD_W = 2e-6
RZ_SPEC = 35e-6           # rppd head resistance, ohm*m (resistors_mod.lib)
RSH = 260.0
WEFF_D = 0.006e-6
C_AREA = 1.5e-15          # F/um^2
C_PERIM = 40e-18          # F/um
# Every R 4 % above the hand value (Q and the gains are ratios and do not move): the kb0
# trim range (k = 0.5..2, f0 x 0.71..1.41) must cover process (untrimmed f0 0.80..1.30 MHz
# at slow/fast) and the layout, whose extraction lifts f0 by a further ~5 % (n1 routing C
# against R1, reports/biquad/pex_rows.csv): centred, fast after layout needs kb0 ~0.52.
R_CENTRE = 1.04
# ... measured again on a 500 kHz section at IA 15 uA (specs/examples/lp_500k.yaml): its
# extraction lifts f0 by 8.9-10.3 % and near kb0 = 0.5 (IB 7.5 uA) w0 falls short of
# sqrt(kb0) at fast: post-layout fast needed kb0 0.502 with R x1.10, schematic slow 2.12
# with R x1.15, so no centring fits there and evas.analysis.ia_for keeps IA at 20 uA. The
# centring rule stays written for a bias below 20 uA: +2.2 % of R per uA.
R_CENTRE_PER_UA = 0.022


def r_centre(ia: float) -> float:
    """R scale that centres the kb0 trim range over process and layout at bias IA."""
    return R_CENTRE + R_CENTRE_PER_UA * (analysis.IA - ia) * 1e6
CAP_W_MAX = 45.0          # um, widest C1/C2 plate (layout: two plates stacked per column)
VCM = 0.6
STEP = 0.02               # sensitivity perturbation
SENS_ELEMENTS = ["R1", "R2", "R3", "R5", "R7", "C1", "C2", "kb0", "kb1"]
N_CONV = 8
SNUBBER = True            # 5 kOhm + 5 pF from `in` to vss (cells/biquad/STABILITY.md)


def rppd_l(R: float, w: float = RPPD_W) -> float:
    """Drawn length for a target R (typical sheet, head resistance of both ends)."""
    return (R - 2 * RZ_SPEC / w) * (w + WEFF_D) / RSH


def cmim_l(C: float, w: float) -> float:
    wu = w * 1e6
    # C = C_AREA w l + C_PERIM 2 (w + l)  (w, l in um)
    lu = (C - 2 * C_PERIM * wu) / (C_AREA * wu + 2 * C_PERIM)
    return lu * 1e-6


def refined(spec_name: str) -> dict | None:
    """The refinement `evas size` wrote for this spec (reports/<spec>/sizing.yaml)."""
    import yaml
    f = active.reports_base() / spec_name / "sizing.yaml"
    if not f.exists():
        return None
    return (yaml.safe_load(f.read_text()) or {}).get("refined")


def design(spec=None, ia: float | None = None, use_refined: bool = True,
           compensate: bool = True) -> dict:
    """Element values and geometry from the spec (hand equations, equal R and C), with
    the pymoo refinement of `evas size` applied when it exists."""
    spec = spec or active.spec_for("biquad")
    s = spec.section
    ref = refined(spec.name) if use_refined else None
    rs = ref["r_scale"] if ref else 1.0
    csc = ref["c_scale"] if ref else 1.0
    base_ia = analysis.ia_for(s.q, spec.tuning.f0_max)
    ia = ia or (ref["ia"] if ref else base_ia)
    elements = section_elements(s.f0, s.q, s.gains.model_dump(), s.response, s.fz,
                                r_centre=r_centre(base_ia), r_scale=rs, c_scale=csc,
                                compensate=compensate, ia=base_ia)
    t = spec.tuning
    return dict(elements=elements, f0=s.f0, q=s.q, gains=s.gains.model_dump(), ia=ia,
                response=s.response, fz=s.fz, f0_min=t.f0_min, f0_max=t.f0_max,
                k_min=t.k_min, k_max=t.k_max)


def section_elements(f0: float, q: float, gains: dict, response: str = "universal",
                     fz: float | None = None, r_centre: float = R_CENTRE, r_scale: float = 1.0,
                     c_scale: float = 1.0, compensate: bool = True, hp_lead: float = 1.0,
                     ia: float = analysis.IA) -> dict:
    """On-chip elements of one ECCII section (the one used by `biquad` and by each section
    of `video4`): rppd R1..R8 and cap_cmim C1/C2 from the hand equations (equal R and C,
    evas.analysis.section_elements at the conveyor's IA), every R scaled by r_centre, then
    the phase-lead elements RC1, RC2 (and CP4 where R4 exists) sized from the EVAS ECCII's
    measured excess delay at f0 (compensate=False: the plain section). hp_lead scales the
    HP lead CP4 (R4*CP4 = hp_lead*tau; 1 in the biquad, chosen by measurement in video4)."""
    el = analysis.section_elements(f0, q, gains, response, fz, ia=ia)
    elements = {}
    for n, R in el["R"].items():
        if math.isfinite(R):
            R = R * r_centre
            elements[n] = dict(value=R * r_scale, w=RPPD_W, l_num=rppd_l(R) * r_scale)
    for n, C in el["C"].items():
        # tall, narrow plates: two MIM.g-sized plates stacked fit the conveyor row height
        # (about 170 um) beside the resistors, which keeps the section inside 0.25 mm2
        side = min(math.sqrt(C / C_AREA), CAP_W_MAX) * 1e-6
        w = round(side * 1e6, 1) * 1e-6
        elements[n] = dict(value=C * c_scale, w=w, l_num=cmim_l(C, w) * c_scale)
    # integrator phase lead against the conveyors' excess delay tau (measured by EVAS on
    # the ECCII's filter-drive bench at tt, k = 1, at the section's f0): loop kb1 (E2, E5)
    # carries 2 tau and sees the lead of C1 only, loop kb0 (E2, E3, E7) carries 3 tau and
    # sees both, so RC1*C1 = 2 tau and RC2*C2 = tau cancel both loops to first order.
    if compensate:
        from . import eccii
        tau = eccii.excess_delay("tt", 1.0, f0, ia=ia)
        for n, cn, mult in (("RC1", "C1", 2.0), ("RC2", "C2", 1.0)):
            R = mult * tau / elements[cn]["value"]
            elements[n] = dict(value=R, w=RPPD_W, l_num=rppd_l(R), tau=tau)
        # the HP path (E4 alone) keeps one conveyor delay; a cap at X4 with R4*CP4 = tau
        # leads it back, so LP, BP and HP leave with the same net phase (LP-notch depth)
        if "R4" in elements:
            C = hp_lead * tau / elements["R4"]["value"]
            w = round(math.sqrt(C / C_AREA), 1) * 1e-6
            elements["CP4"] = dict(value=C, w=w, l_num=cmim_l(C, w), tau=tau)
    return elements


def _fmt_len(x: float) -> str:
    return f"{x * 1e6:.3f}u"


def bq_context(d: dict, fixed: bool, prefix: str = "") -> dict:
    bq = {}
    for n in ["R1", "R2", "R3", "R4", "R5", "R6", "R7", "R8", "C1", "C2", "RC1", "RC2", "CP4"]:
        g = d["elements"].get(n)
        if g is None:
            bq[n] = None
            continue
        l = _fmt_len(g["l_num"]) if fixed else "{" + prefix + n.lower() + "_l}"
        bq[n] = dict(w=_fmt_len(g["w"]), l=l)
    return bq


def eccii_lib(eccii_override: Path | None = None) -> str:
    if eccii_override is not None:
        return Path(eccii_override).read_text()
    from . import eccii
    return eccii.render_subckt()


def write_libs(d: dict, tag: str, eccii_override=None, fixed=False) -> tuple[Path, Path]:
    out = sim.BUILD / "lib" / tag
    out.mkdir(parents=True, exist_ok=True)
    e = out / "eccii.lib"
    e.write_text(eccii_lib(eccii_override))
    b = out / "biquad.lib"
    # the block's input is current-driven: the snubber keeps E1 stable (STABILITY.md)
    b.write_text(sim.render("biquad/biquad.subckt.j2", bq=bq_context(d, fixed), name="biquad",
                            snubber=SNUBBER))
    return e, b


def _elements_ctx(d):
    return {n: dict(g, l_num=_fmt_len(g["l_num"]), w=_fmt_len(g["w"])) for n, g in d["elements"].items()}


# ---------------------------------------------------------------- benches
def rc_values(corners, d) -> dict:
    """Actual R and C of the kit devices at each corner, and their change for +-STEP in l."""
    els = {n: dict(w=_fmt_len(g["w"]), l=_fmt_len(g["l_num"])) for n, g in d["elements"].items()}

    def net(c):
        return sim.render("biquad/bench_rc.cir.j2", corner=c, corner_libs=sim.lib_lines(c), elements=els)

    pts = [{}]
    for n, g in d["elements"].items():
        for sgn in (1, -1):
            pts.append({f"{n}_l": g["l_num"] * (1 + sgn * STEP)})
    save = [f"i(v{n.lower()})" for n in d["elements"]]
    res = sim.run_corners(corners, net, pts, [sim.Analysis("ac lin 1 1meg 1meg", save, "ac")], "biquad_rc")
    out = {}
    for c in corners:
        b = res[c.name]
        vals = {}

        def val(p, n):
            i = p["ac"][f"i(v{n.lower()})"][0]
            if n.startswith("R"):
                return 1.0 / abs(i.real)
            return abs(i.imag) / (2 * math.pi * 1e6)

        if b.failed:
            out[c.name] = None
            continue
        nominal = {n: val(b.points[0], n) for n in d["elements"]}
        j = 1
        dln = {}
        for n in d["elements"]:
            up, dn = val(b.points[j], n), val(b.points[j + 1], n)
            dln[n] = (math.log(up) - math.log(dn)) / (math.log(1 + STEP) - math.log(1 - STEP))
            j += 2
        out[c.name] = dict(value=nominal, dln=dln)
    return out


AC_CMD = "ac dec 15 20k 200meg"     # the worked 1 MHz section: 0.02 f0 .. 200 f0


def ac_cmd(f0: float, q: float = 0.707) -> str:
    """AC sweep of a section at f0: from 0.02 f0 (the LP fit band starts at 0.05 f0) to
    200 MHz, past the conveyors' own poles (the same sweep as AC_CMD at f0 = 1 MHz, Q <=
    1). The outputs are read without a model (evas.measure.read_section: phase -90 deg,
    BP peak and -3 dB width on a cubic through the points), which needs about 15 Q points
    a decade: at 15 a decade Q 5 reads 17 % low, at 75 within 0.1 % (synthetic, exact
    biquad; tests/test_read.py)."""
    start = min(20e3, 0.02 * f0)
    n = max(15, math.ceil(15 * q))
    return AC_CMD if (start == 20e3 and n == 15) else f"ac dec {n} {start:.6g} 200meg"


def thd_freq(f0: float) -> float:
    """THD test frequency: a decade below f0 in the LP passband (100 kHz at 1 MHz)."""
    return f0 / 10
AC_SAVE = ["i(vlp)", "i(vbp)", "i(vhp)"]


# KLU (1.6x faster per op) is off: its op does not converge at every point, and a point
# solved by the other solver lands a few 0.1 % away, which a 2 % forward difference
# (sens rows) turns into an error of 0.3. One solver for every point of a bench.
KLU = False


def _ac_net(d, libs, n_conv=N_CONV, klu=None):
    klu = KLU if klu is None else klu
    def net(c):
        return sim.render("biquad/bench_ac.cir.j2", corner=c, corner_libs=sim.lib_lines(c),
                          eccii_lib=libs[0], biquad_lib=libs[1], vcm=VCM, ia=d["ia"],
                          elements=_elements_ctx(d), n_conv=n_conv, klu=klu)
    return net


def _fit(p, d, f0_guess):
    """w0 and Q from a fit of the LP response (0.05-2 f0: the band where the lossy
    integrators' low-frequency zero and the conveyors' high-frequency poles disturb the
    LP shape least), with a common second-order parasitic factor P(s). BP and HP gains
    are then read against that fitted denominator: g_bp = |BP(f0)|/|P(f0)|,
    g_hp = |HP(3 f0)| / |s^2 (1 + s R4 CP4) / D(s)| at 3 f0 (see below)."""
    a = p["ac"]
    f = a["frequency"].real
    used = d.get("gains", {})
    # the fit runs on the LP output; a section without one (a BP- or HP-only spec) is
    # fitted on its BP, else its HP output, over the band where that shape is clearest
    prim = "lp" if used.get("lp", 1.0) > 0 else ("bp" if used.get("bp", 1.0) > 0 else "hp")
    band = {"lp": (0.05, 2.0), "bp": (0.1, 5.0), "hp": (0.3, 4.0)}[prim]
    r = ms.fit_section(f, **{prim: a[f"i(v{prim})"]}, f0_guess=f0_guess, q_guess=d["q"], band=band)
    x0 = 1j * r["f0"] / r["fp"]
    P = lambda x: 1 / (1 + x / r["qp"] + x * x)
    if prim != "lp":
        r["g_lp"] = math.nan          # no LP output: no gain to read (and no row)
    # an output the spec leaves unused carries no current: no gain to read (nan, no row)
    if prim != "bp":
        r["g_bp"] = (abs(ms.at_freq(f, a["i(vbp)"], r["f0"])) / abs(P(x0))
                     if used.get("bp", 1.0) > 0 else math.nan)
    # HP: read at 3 f0 against s^2/D alone. P(s) is fitted on the LP, whose path carries
    # three conveyors and both integrator leads (RC1, RC2); the HP path is one conveyor
    # with its own lead (CP4), so dividing it by P would bias it by the leads' difference.
    f3 = 3 * r["f0"]
    lp_, bp_, hp_ = ms._biquad_terms(np.array([f3]), r["f0"], r["q"])
    # the designed HP numerator carries the CP4 lead zero (1 + s R4 CP4): part of the ideal
    lead = 1.0
    if "CP4" in d["elements"]:
        lead = abs(1 + 2j * math.pi * f3 * d["elements"]["CP4"]["value"] * d["elements"]["R4"]["value"])
    if prim != "hp":
        r["g_hp"] = (abs(ms.at_freq(f, a["i(vhp)"], f3)) / abs(hp_[0]) / lead
                     if used.get("hp", 1.0) > 0 else math.nan)
    r["read"] = read_outputs(a, d)
    return r


def read_outputs(a, d) -> dict:
    """The section's figures as a user reads them at its used outputs (issue 27; evas.
    measure.read_section: LP phase -90 deg, BP peak and -3 dB width, passband gains, no
    model), plus what the fit does not show: response_dev (worst |dB| against the spec's
    ideal biquad from f0/10 to 3 f0), hf_peak (worst out-of-band level, 3 f0..100 MHz, over
    each output's passband) and lp_rejection_10f0."""
    f = a["frequency"].real
    used = d.get("gains", {})
    outs = {k: a[f"i(v{k})"] for k in ("lp", "bp", "hp") if used.get(k, 1.0) > 0}
    r = ms.read_section(f, **outs)
    f0 = d["f0"]
    band = (f >= f0 / 10) & (f <= 3 * f0)
    ideal = dict(zip(("lp", "bp", "hp"), ms._biquad_terms(f[band], f0, d["q"])))
    edges = (f0 / 10, 3 * f0)
    ideal_e = dict(zip(("lp", "bp", "hp"), ms._biquad_terms(np.array(edges), f0, d["q"])))
    dev, hf = [], []
    ref = {"lp": r["g_lp"], "bp": r["g_bp"], "hp": r["g_hp"]}
    oob = (f >= 3 * f0) & (f <= 100e6)
    for k, h in outs.items():
        g = used.get(k, 1.0)
        # the largest |deviation| and the largest out-of-band level between the sweep's
        # points too (measure.peak: on the cubic through them), not only at a point
        dv = np.abs(20 * np.log10(np.abs(h[band]) / (g * np.abs(ideal[k]))))
        at_edges = [abs(20 * math.log10(ms.mag_at(f, h, fe) / (g * abs(ie))))
                    for fe, ie in zip(edges, ideal_e[k])]
        dev.append(max(20 * math.log10(ms.peak(f[band], 10 ** (dv / 20))[1]), *at_edges))
        if math.isfinite(ref[k]) and ref[k] > 0 and oob.any():
            hf.append(float(20 * math.log10(ms.peak(f, h, lo=3 * f0, hi=100e6)[1] / ref[k])))
    r["response_dev"] = max(dev) if dev else math.nan
    r["hf_peak"] = max(hf) if hf else math.nan
    r["hf_peak_by"] = dict(zip([k for k in outs if math.isfinite(ref[k])], hf))
    r["lp_rejection_10f0"] = (20 * math.log10(r["g_lp"] / ms.mag_at(f, outs["lp"], 10 * f0))
                              if "lp" in outs and 10 * f0 <= f[-1] else math.nan)
    return r


def _supply(p):
    o = p["op"]
    return abs(o["i(vdd)"][0])


def _strip(pts):
    return [{k: v for k, v in p.items() if k != "name"} for p in pts]


def run_ac(corners, d, libs, points_fn, tag, klu=None):
    net = _ac_net(d, libs, klu=klu)
    # the op of the supply current only at point 0 (an ac solves its own op anyway)
    an = [sim.Analysis("op", ["i(vdd)"], "op", frozenset({0})), sim.Analysis(ac_cmd(d["f0"], d["q"]), AC_SAVE, "ac")]
    pts = {c.name: points_fn(c) for c in corners}
    res = sim.run_corners(corners, net, lambda c: _strip(pts[c.name]), an, tag)
    return {c.name: (pts[c.name], res[c.name]) for c in corners}


NOTCH_POINTS = 301          # the notch sweep: 0.5-2 f0 in 0.005 f0 steps


def notch_min(f, h):
    """Deepest point of a complex response: the minimum of |h| on each segment between
    grid points, with h linear in between (a grid point alone misses a sharp notch)."""
    best, fbest = abs(h[0]), f[0]
    for i in range(len(f) - 1):
        a, b = h[i], h[i + 1]
        d = b - a
        t = 0.0 if abs(d) == 0 else min(1.0, max(0.0, -((a.conjugate() * d).real) / abs(d) ** 2))
        m = abs(a + t * d)
        if m < best:
            best, fbest = m, f[i] + t * (f[i + 1] - f[i])
    return fbest, max(best, 1e-30)


def tuning_kb0(d) -> tuple[float, float]:
    """kb0 at the tuning ends (w0 ~ sqrt(kb0)): (f0_min/f0)^2 and (f0_max/f0)^2; where the
    spec's ends are the k range's own (the worked section: 0.707 and 1.41 MHz at
    kb0 = 0.5 and 2, within 1 %), the k range ends themselves."""
    lo, hi = (d["f0_min"] / d["f0"]) ** 2, (d["f0_max"] / d["f0"]) ** 2
    if abs(math.sqrt(lo / d["k_min"]) - 1) <= 0.01:
        lo = d["k_min"]
    if abs(math.sqrt(hi / d["k_max"]) - 1) <= 0.01:
        hi = d["k_max"]
    return lo, hi


def analytic():
    return analysis.sensitivities()


def write_all_libs(d: dict, tag: str, eccii_override=None, fixed=False):
    """eccii.lib, biquad.lib (core) and bias.lib, top.lib (the block) in one folder."""
    from . import biquad_bias as bb
    e, b = write_libs(d, tag, eccii_override=eccii_override, fixed=fixed)
    return (e, b) + bb.write_top_libs(d, e.parent)


def top_net(d, libs, vcm=None, ideal_vcm=False):
    """Bench of the block (bias tree, DACs, buffer, core): every point sets its own codes.
    ideal_vcm: the comparison block without its buffer, vcm held by the bench."""
    from . import biquad_bias as bb
    top = libs[2:]
    if ideal_vcm:
        top = (libs[2], bb.write_top_libs(d, Path(libs[0]).parent, vcm_buffer=False)[1])
    return bb.net_builder(d, libs[:2], top, VCM if vcm is None else vcm, _elements_ctx(d),
                          rl_l=_fmt_len(rppd_l(bb.R_LOAD)), ideal_vcm=ideal_vcm)


def vcm_rows(corners, d, libs, codes: dict, fits: dict) -> list[Measurement]:
    """vcm_coeff_shift: the largest move of f0, Q or a gain that the on-chip buffer's output
    impedance causes, in the trimmed state: the same codes on the comparison block whose
    vcm an ideal source holds at vdd/2."""
    from . import biquad_bias as bb
    cl = [c for c in corners if c.name in codes and fits.get(c.name)]
    an = [sim.Analysis(ac_cmd(d["f0"], d["q"]), AC_SAVE, "ac")]
    base, cmp_ = top_net(d, libs), top_net(d, libs, ideal_vcm=True)

    def net(c):
        # warm start from the block's own op (solved once by the trim, cached): every node
        # but the buffer's; a cold op of the block costs 30-60 s
        ns = sim.nodesets(c, base(c), "biquad_vcm")
        keep = "\n".join(l for l in ns.splitlines() if ".xvcm." not in l.lower())
        return sim.WARM_LINE.sub("* EVAS: seeded from the block's op (buffer nodes free)", cmp_(c)) + "\n" + keep

    res = sim.run_corners(cl, net, lambda c: [bb.params(codes[c.name])], an, "biquad_vcm") if cl else {}
    out = []
    for c in corners:
        fb = fits.get(c.name)
        fi, err = fit_or_none(res[c.name].points[0], d) if c.name in res else (None, "not trimmed")
        if fb is None or fi is None:
            out.append(Measurement("biquad", "vcm_coeff_shift", c.name, math.nan, "%", False, err or ""))
            continue
        sh = {"f0": fb["f0"] / fi["f0"] - 1, "Q": fb["q"] / fi["q"] - 1}
        for g in ("lp", "bp", "hp"):
            if d["gains"].get(g, 0) > 0 and math.isfinite(fb.get(f"g_{g}", math.nan)):
                sh[g.upper()] = fb[f"g_{g}"] / fi[f"g_{g}"] - 1
        k = max(sh, key=lambda x: abs(sh[x]))
        out.append(Measurement("biquad", "vcm_coeff_shift", c.name, 100 * abs(sh[k]), "%", True,
                               "buffer vs ideal vcm, same codes: " + " ".join(f"{x} {100 * v:+.2f} %" for x, v in sh.items())))
    return out


def fit_or_none(p, d, target=None):
    """(fit, error) of one point: a point that failed to simulate, or whose data gives no
    fit (nan, empty; the LP gain too where the section has an LP output), has no fit and
    its error recorded: it becomes a failed row, never a value (and so never catches a
    planted fault)."""
    if not p.ok:
        return None, p.error or "simulation failed"
    try:
        f = _fit(p, d, target or d["f0"])
    except Exception as e:  # noqa: BLE001 - no fit from this data
        return None, f"no fit: {type(e).__name__}: {e}"
    need = ("f0", "q") + (("g_lp",) if d.get("gains", {}).get("lp", 1.0) > 0 else ())
    if not all(math.isfinite(f[k]) for k in need):
        return None, "no fit: nan in the fitted values"
    if not all(math.isfinite(f["read"][k]) for k in need):
        return None, "no reading: " + ", ".join(k for k in need if not math.isfinite(f["read"][k])) + \
            " not found at the outputs (no -90 deg phase, no BP peak or no -3 dB points in the sweep)"
    return f, None


def trim_corners(corners, d, net, tag, max_meas=None):
    """The tester's trim (biquad_bias.tester_trim) at each corner, corners in parallel:
    {corner: TrimResult}."""
    from . import biquad_bias as bb
    an = [sim.Analysis(ac_cmd(d["f0"], d["q"]), AC_SAVE, "ac")]
    step = [0]
    byname = {c.name: c for c in corners}

    def measure(codes):
        step[0] += 1
        cl = [byname[n] for n in codes]
        res = sim.run_corners(cl, net, lambda c: [bb.params(codes[c.name])], an, f"{tag}_trim{step[0]}")
        return {n: fit_or_none(res[n].points[0], d) for n in codes}

    return bb.tester_trim([c.name for c in corners], measure, d, max_meas or bb.MAX_MEAS)


def pass2_points(d, T: dict) -> list[dict]:
    """Every row's point around the trimmed codes T (code buses): the trimmed state, the
    tuning ends by the law, bare kb0/kb1/ka steps, and +2 % element/code steps."""
    from . import biquad_bias as bb
    lo, hi = (bb.code(k) for k in tuning_kb0(d))
    pts = [dict(name="trim", **T),
           dict(name="tmin", **bb.tuned(T, lo)), dict(name="tmax", **bb.tuned(T, hi))]
    for v, c in (("0.5", lo), ("2.0", hi)):
        pts.append(dict(name=f"kb0_{v}", **dict(T, kb0=c)))
    for v, f in (("0.5", 0.5), ("2.0", 2.0)):
        pts.append(dict(name=f"kb1_{v}", **dict(T, kb1=bb._clamp(T["kb1"] * f))))
    for k in ("ka0", "ka1", "ka2"):
        if k in T:
            for v, f in (("0.5", 0.5), ("2.0", 2.0)):
                pts.append(dict(name=f"{k}_{v}", **dict(T, **{k: bb._clamp(T[k] * f)})))
    for n in SENS_ELEMENTS:
        if n in d["elements"]:
            pts.append(dict(name=f"s_{n}_1", **T, **{f"{n.lower()}_l": d["elements"][n]["l_num"] * (1 + STEP)}))
        else:
            pts.append(dict(name=f"s_{n}_1", **dict(T, **{n: bb._clamp(T[n] * (1 + STEP))})))
    return pts


def _bench_point(pt: dict) -> dict:
    """A pass-2 point (code buses by name, element lengths) -> bench parameters."""
    from . import biquad_bias as bb
    out = {}
    for k, v in pt.items():
        if k == "name":
            continue
        if k in bb.NAMES:
            out[f"{k}c"] = int(v)
        else:
            out[k] = v
    return out


def thd_points(d):
    """THD test tones: f0/10 (LP passband), f0 and the top of the tuning range."""
    return [("thd", thd_freq(d["f0"])), ("thd_f0", d["f0"]), ("thd_fmax", d["f0_max"])]


THD_SETTLE = 3.0            # settling time before the coherent record, in Q/f0


def thd_run(corners, d, net, codes: dict, amp, tones, periods=1):
    """THD of the LP output current at each tone, in the trimmed state of each corner:
    THD_SETTLE Q/f0 to settle (the start-up envelope decays as exp(-pi f0 t/Q): by
    exp(-3 pi), 8e-5, whatever Q),
    at least a quarter of the tone's period, then `periods` coherent periods. The block's
    transient runs at 3-5 ns steps whatever the tone (truncation-error control of its fast
    internal nodes), so its cost follows the duration: 1.25 periods of f0/10, not 5."""
    from . import biquad_bias as bb
    out = {}

    def one(name, fin):
        t0 = max(THD_SETTLE * d["q"] / d["f0"], 0.25 / fin)
        tstop = t0 + periods / fin
        cmd = f"tran {1 / fin / 400:.4g} {tstop:.4g} 0 {1 / fin / 200:.4g}"
        an = [sim.Analysis(cmd, ["i(vlp)"], "tran")]
        cl = [c for c in corners if c.name in codes]
        res = sim.run_corners(cl, net, lambda c: [dict(bb.params(codes[c.name]), iin_amp=amp, fin=fin)],
                              an, f"biquad_{name}")
        for c in cl:
            p = res[c.name].points[0]
            if not p.ok:
                out[(name, c.name)] = (math.nan, p.error)
                continue
            t = p["tran"]["time"].real
            y = p["tran"]["i(vlp)"].real
            yy = ms.resample_uniform(t, y, t0, tstop, 512 * periods)
            out[(name, c.name)] = (ms.thd(yy, periods), "")

    for name, fin in tones:
        one(name, fin)
    return out


TUNE_MEAS = 3              # measurements per tuning end: the law's code, then up to two steps
TUNE_REACH = 0.01          # an end counts as reached 1 % beyond it (a pass within 1 % is a risk)
TUNE_AIM = 0.015           # the code step aims 1.5 % beyond the end


def tune_ends(corners, d, net, T: dict, first: dict, tag: str) -> dict:
    """The tester shows the tuning range: at each end the kb0 code from the law (80/320
    for the worked section) is measured first (`first`: {corner: {"tmin"|"tmax": (codes,
    fit or None, point)}}); while f0 is not TUNE_REACH beyond the spec's end, the kb0 code
    is scaled by (aim/f0)^2 (w0 ~ sqrt(kb0), aim TUNE_AIM beyond the end), kb1/ka0/ka1 by
    the tuning law, and measured again, at most TUNE_MEAS measurements. Returns the same
    mapping with the last measured state of each end."""
    from . import biquad_bias as bb
    state = {c: dict(v) for c, v in first.items()}
    an = [sim.Analysis(ac_cmd(d["f0"], d["q"]), AC_SAVE, "ac")]
    ends = {"tmin": (d["f0_min"], -1), "tmax": (d["f0_max"], +1)}
    for step in range(1, TUNE_MEAS):
        todo = {}
        for c, st in state.items():
            for end, (codes, fit, _) in st.items():
                if fit is None or codes is None:
                    continue              # a failed measurement stays failed (a failed row)
                target, sgn = ends[end]
                if sgn * (fit["f0"] / target - 1) >= TUNE_REACH:
                    continue
                aim = target * (1 + sgn * TUNE_AIM)
                new = bb._clamp(codes["kb0"] * (aim / fit["f0"]) ** 2)
                if new == codes["kb0"]:
                    continue
                todo.setdefault(c, []).append((end, bb.tuned(T[c], new)))
        if not todo:
            break
        cl = [c for c in corners if c.name in todo]
        res = sim.run_corners(cl, net, lambda c: [bb.params(x) for _, x in todo[c.name]], an,
                              f"{tag}_tune{step}")
        for c in cl:
            for (end, codes), pr in zip(todo[c.name], res[c.name].points):
                f, err = fit_or_none(pr, d)
                state[c.name][end] = (codes, f, err)
    return state


@register("biquad")
def run(corners, form, eccii_override=None, n_mc=None):
    """The block (bias tree, coded DACs, core section) at each corner: the tester's trim
    finds the codes from the response alone, then every row is measured in that one
    trimmed state (biquad_bias: hand analysis of the codes and the trim)."""
    from . import biquad_bias as bb
    # the phase-lead elements are sized from the EVAS ECCII's measured delay; a foreign
    # conveyor (eccii_override, e.g. the ideal test-bench one) gets the plain section
    d = design(compensate=eccii_override is None)
    # a foreign conveyor's run writes its libraries under a tag of its own (as video4's):
    # under the plain one it would rewrite build/lib/biquad_ok/ beneath a check that runs
    # beside it
    tag = "biquad_ok" + ("_override" if eccii_override is not None else "") + active.build_tag()
    libs = write_all_libs(d, tag, eccii_override=eccii_override)
    net = top_net(d, libs)
    target = d["f0"]
    out: list[Measurement] = []
    M = lambda p, c, v, u="", ok=True, note="": out.append(Measurement("biquad", p, c, v, u, ok, note))
    # the benches that need no trimmed state (the Monte Carlo, each instance trimmed on its
    # own; the DACs' linearity) start at once beside the rest, and the layout with its
    # extraction (single-threaded) as soon as the trims are known: on 2 cores no core
    # waits for the last corner of a phase or for the extraction. Their rows keep their
    # place in the table; the same decks run as one after another.
    bg = ThreadPoolExecutor(3)
    f_mc = bg.submit(monte_carlo, d, libs, n_mc, eccii_override)
    f_dnl = bg.submit(dnl_rows, corners, d, libs) if eccii_override is None else None
    try:
        return _run_rows(corners, d, libs, net, tag, target, out, M, eccii_override,
                         bg, f_mc, f_dnl)
    finally:
        bg.shutdown(wait=True, cancel_futures=True)


def _run_rows(corners, d, libs, net, tag, target, out, M, eccii_override, bg, f_mc, f_dnl):
    from . import biquad_bias as bb
    with ThreadPoolExecutor(2) as ex:
        f_rc = ex.submit(rc_values, corners, d)
        f_tr = ex.submit(trim_corners, corners, d, net, tag)
        rc, trims = f_rc.result(), f_tr.result()
    T = {c.name: trims[c.name].codes for c in corners if trims[c.name].codes}
    f_lay = bg.submit(_layout_rows, corners, d, eccii_override, trims)

    has_lp = d["gains"].get("lp", 0) > 0
    has_notch = has_lp and d["gains"].get("hp", 0) > 0
    amp = analysis.LINEAR_FRACTION * d["ia"]
    an = [sim.Analysis("op", ["i(vdd)"], "op", frozenset({0})), sim.Analysis(ac_cmd(target, d["q"]), AC_SAVE, "ac")]
    if has_notch:
        # the notch read on its own dense sweep (0.5 % steps over 0.5-2 f0) in the trimmed
        # state: on the 15-a-decade sweep a deep zero falls between points (issue 27: the
        # transient pair read 38.9 dB where that sweep read 35.7)
        an.append(sim.Analysis(f"ac lin {NOTCH_POINTS} {0.5 * target:.6g} {2 * target:.6g}",
                               ["i(vlp)", "i(vhp)"], "acn", frozenset({0})))
    pts = {n: pass2_points(d, t) for n, t in T.items()}
    live = [c for c in corners if c.name in T]
    with ThreadPoolExecutor(2) as ex:
        f_p2 = ex.submit(sim.run_corners, live, net, lambda c: [_bench_point(p) for p in pts[c.name]],
                         an, tag + "_p2") if live else None
        # THD is read on the LP output: a section without one has no THD row
        f_thd = ex.submit(thd_run, live, d, net, T, amp, thd_points(d)) if has_lp and live else None
        res2 = f_p2.result() if f_p2 else {}
        thd = f_thd.result() if f_thd else {}

    # every pass-2 point fitted once: {corner: {name: ((fit, error), point result)}}
    fits2 = {c.name: {pt["name"]: (fit_or_none(pr, d), pr)
                      for pt, pr in zip(pts[c.name], res2[c.name].points)} for c in live}
    # the tuning ends: the law's codes (pass 2), then the tester's code steps
    first = {c.name: {pt["name"]: ({b: pt[b] for b in bb.buses(d)}, *fits2[c.name][pt["name"]][0])
                      for pt in pts[c.name] if pt["name"] in ("tmin", "tmax")}
             for c in live}
    tuned_ends = tune_ends(live, d, net, T, first, tag)

    ana = analytic()
    curves = {}
    nom_fits = {}             # the trimmed state's fit per corner (vcm_rows compares with it)
    nan = math.nan
    for c in corners:
        tr = trims[c.name]
        un = tr.untrimmed
        M("f0_untrimmed", c.name, un["f0"] / 1e6 if un else nan, "MHz", un is not None,
          "all codes at k = 1" if un else tr.error)
        M("q_untrimmed", c.name, un["q"] if un else nan, "", un is not None)
        t_ok = c.name in T
        M("kb0_trim", c.name, T[c.name]["ktr"] / bb.NU if t_ok else nan, "", t_ok and tr.ok, tr.note())
        for bus in bb.buses(d):
            M(f"{bus}_code", c.name, T[c.name][bus] if t_ok else nan, "", t_ok and tr.ok,
              f"k = {T[c.name][bus] / bb.NU:.4f}" if t_ok else tr.error)
        fits = {name: (fe[0], pr) for name, (fe, pr) in fits2.get(c.name, {}).items()}
        get = lambda k: fits.get(k, (None, None))[0]
        nom = nom_fits[c.name] = get("trim")
        nom_pr = fits.get("trim", (None, None))[1]
        ok = nom is not None
        if ok:
            a = nom_pr["ac"]
            curves[c.name] = (a["frequency"].real, {"LP": a["i(vlp)"], "BP": a["i(vbp)"], "HP": a["i(vhp)"]})
        note = tr.note()
        M("f0", c.name, nom["f0"] / 1e6 if ok else nan, "MHz", ok, note)
        M("q", c.name, nom["q"] if ok else nan, "", ok, "trimmed state")
        # ---- as read at the pins (issue 27): the figures the trim sets, and what the fit hid
        rd = nom["read"] if ok else {}
        fitnote = (f"fit: f0 {nom['f0'] / 1e6:.4f} MHz, Q {nom['q']:.4f} (parasitic pair "
                   f"{nom['fp'] / 1e6:.2f} MHz, Q {nom['qp']:.2f})") if ok else note
        for name, key, sc, unit, how in (
                ("f0_read", "f0", 1e-6, "MHz", "LP phase -90 deg" if has_lp else "BP peak"),
                ("q_read", "q", 1.0, "", "BP peak / -3 dB width" if d["gains"].get("bp", 0) > 0
                 else "|LP(f0)| / |LP(DC)|"),
                ("lp_gain_read", "g_lp", 1.0, "", "|LP| at 0.02 f0"),
                ("bp_gain_read", "g_bp", 1.0, "", "|BP| at its peak"),
                ("hp_gain_read", "g_hp", 1.0, "", "|HP(3 f0)| / ideal |s^2/D|")):
            v = rd.get(key, nan) * sc
            M(name, c.name, v, unit, ok and math.isfinite(v),
              f"{how}; {fitnote}" + (f"; BP peak at {rd['f_bp_peak'] / 1e6:.4f} MHz" if key == "f0" and "f_bp_peak" in rd else ""))
        v = rd.get("response_dev", nan)
        M("response_dev", c.name, v, "dB", ok and math.isfinite(v), "used outputs against the spec's ideal biquad, f0/10..3 f0")
        v = rd.get("hf_peak", nan)
        M("hf_peak", c.name, v, "dB", ok and math.isfinite(v),
          "3 f0..100 MHz over passband: " + " ".join(f"{k.upper()} {x:+.1f}" for k, x in rd.get("hf_peak_by", {}).items()))
        v = rd.get("lp_rejection_10f0", nan)
        M("lp_rejection_10f0", c.name, v, "dB", ok and math.isfinite(v), "|LP(0.02 f0)| / |LP(10 f0)|")
        tl = {k: get(k) for k in ("tmin", "tmax")}

        def point(name):
            """The pass-2 point (codes and element lengths) of that name, or None."""
            return next((p for p in pts[c.name] if p["name"] == name), None) if t_ok else None

        for end, fp, qp in (("tmin", "f0_tune_min", "q_tune_min"), ("tmax", "f0_tune_max", "q_tune_max")):
            codes_e, fe, err_e = tuned_ends.get(c.name, {}).get(end, (None, None, tr.error or "not trimmed"))
            why = ("codes " + " ".join(f"{b}={codes_e[b]}" for b in bb.buses(d))) if fe else (err_e or "no fit")
            M(fp, c.name, fe["f0"] / 1e6 if fe else nan, "MHz", fe is not None, why)
            M(qp, c.name, fe["q"] if fe else nan, "", fe is not None, why)
        M("lp_gain_untrimmed", c.name, un["g_lp"] if un and has_lp else nan, "", un is not None and has_lp,
          "all codes at k = 1 (the tester's first measurement)" if un else tr.error)
        # ---- invariants, in the trimmed state (k = code / NU)
        k = {b: v / bb.NU for b, v in T[c.name].items()} if t_ok else {}
        rcv = rc.get(c.name)
        if ok and rcv:
            R = rcv["value"]["R1"]
            Cc = rcv["value"]["C1"]
            # w0 = t sqrt(kb0) / (R C) with equal R and C (t = kint2 = kint3)
            w0_rc = k["ktr"] * math.sqrt(k["kb0"]) / (R * Cc)
            M("w0_equal_rc", c.name, 100 * abs(2 * math.pi * nom["f0"] / w0_rc - 1), "%", True,
              f"R={R:.1f} C={Cc * 1e12:.3f}p t={k['ktr']:.4f}")
            q_ratio = rcv["value"]["R5"] / R * math.sqrt(k["kb0"]) / k["kb1"]
            M("q_r5_over_r", c.name, 100 * abs(nom["q"] / q_ratio - 1), "%", True,
              f"R5/R={rcv['value']['R5'] / R:.4f} kb1={k['kb1']:.4f}")
        else:
            M("w0_equal_rc", c.name, nan, "%", False)
            M("q_r5_over_r", c.name, nan, "%", False)

        def ratio(name, bus):
            p = point(name)
            return p[bus] / T[c.name][bus] if p else nan

        def scal(prefix, key, expect, bus):
            errs = []
            for v in ("0.5", "2.0"):
                f = get(f"{prefix}_{v}")
                if f is None or not ok:
                    return nan
                errs.append(abs((f[key] / nom[key]) / expect(ratio(f"{prefix}_{v}", bus)) - 1))
            return 100 * max(errs)

        for name, prefix, key, expect, bus in [
                ("w0_kb0_scaling", "kb0", "f0", lambda v: math.sqrt(v), "kb0"),
                ("q_kb0_unchanged", "t", "q", lambda v: 1.0, "kb0"),
                ("q_kb0_eq7", "kb0", "q", lambda v: math.sqrt(v), "kb0"),
                ("q_kb1_scaling", "kb1", "q", lambda v: 1 / v, "kb1"),
                ("w0_kb1_unchanged", "kb1", "f0", lambda v: 1.0, "kb1")]:
            if prefix == "t":
                errs = [abs(tl[x]["q"] / nom["q"] - 1) if (tl[x] and ok) else nan for x in ("tmin", "tmax")]
                v = 100 * max(errs)
            else:
                v = scal(prefix, key, expect, bus)
            M(name, c.name, v, "%", not math.isnan(v))
        # gains, in the trimmed state
        for g in ("lp", "bp", "hp"):
            M(f"{g}_gain", c.name, nom[f"g_{g}"] if ok else nan, "", ok)
        errs = []
        for kk, g in (("ka0", "g_lp"), ("ka1", "g_bp"), ("ka2", "g_hp")):
            if not d["gains"].get(g[2:], 0) > 0 or kk not in T.get(c.name, {}):
                continue          # an output the spec leaves unused has no gain to scale
            for v in ("0.5", "2.0"):
                f = get(f"{kk}_{v}")
                errs.append(abs(f[g] / nom[g] / ratio(f"{kk}_{v}", kk) - 1) if (f and ok) else nan)
        M("gain_ka_scaling", c.name, 100 * max(errs) if errs else nan, "%",
          bool(errs) and not any(math.isnan(e) for e in errs))
        # sensitivities by finite perturbation around the trimmed state
        worst, detail = 0.0, {}
        for n in SENS_ELEMENTS:
            fu, fd = get(f"s_{n}_1"), nom
            if fu is None or fd is None or not rcv:
                worst = nan
                break
            if n in d["elements"]:
                dlnx = rcv["dln"][n] * math.log(1 + STEP)
            else:
                dlnx = math.log(ratio(f"s_{n}_1", n))
            for p, key in (("w0", "f0"), ("Q", "q")):
                smeas = (math.log(fu[key]) - math.log(fd[key])) / dlnx
                detail[f"S_{p}_{n}"] = smeas
                worst = max(worst, abs(smeas - ana[p][n]))
        M("sens_max_err", c.name, worst, "", not math.isnan(worst),
          " ".join(f"{k}={v:+.3f}" for k, v in detail.items()))
        out[-1].extra = detail
        # notch: LP + HP at w0 vs DC
        if ok and has_notch:
            a = nom_pr["ac"]
            dc = abs(a["i(vlp)"][0] + a["i(vhp)"][0])
            an_ = nom_pr["acn"]
            fz, nmin = notch_min(an_["frequency"].real, an_["i(vlp)"] + an_["i(vhp)"])
            M("notch_depth", c.name, 20 * math.log10(dc / nmin), "dB", True, f"notch at {fz / 1e6:.3f} MHz")
        elif has_notch:
            M("notch_depth", c.name, nan, "dB", False)
        M("supply_current", c.name, _supply(nom_pr) * 1e6 if ok else nan, "uA", ok,
          "whole block: core, bias tree, DACs (trimmed state)")
        for name, fin in (thd_points(d) if has_lp else []):
            t, err = thd.get((name, c.name), (nan, tr.error or "not trimmed"))
            M(name, c.name, t, "%", not math.isnan(t),
              err or f"LP out, {amp * 1e6:.1f} uA peak at {fin / 1e3:g} kHz, trimmed state")
    if curves and eccii_override is None:
        from .. import plots
        fi = np.logspace(math.log10(0.03 * d["f0"]), 8, 300)
        lp, bp, hp = ms._biquad_terms(fi, d["f0"], d["q"])
        plots.bode_section(active.reports_dir("biquad") / "bode.png", curves,
                           {"f": fi, "LP": lp, "BP": bp, "HP": hp},
                           f"ECCII section, {d['f0'] / 1e6:g} MHz Q = {d['q']:g}: transistor level "
                           "(trimmed) vs ideal",
                           "tests/cases/biquad/bench_top.cir.j2 at " + ", ".join(curves))
    # ---- the common-mode buffer's effect, in the trimmed state
    out += vcm_rows(corners, d, libs, T, nom_fits)
    # ---- noise, dynamic range and power per pole, in the trimmed state
    sup = {m.corner: m.value for m in out if m.parameter == "supply_current" and m.valid}
    out += noise_rows(corners, d, net, T, sup)
    # ---- DAC linearity (the DACs and bias tree do not depend on the conveyor: not re-run
    # for a foreign conveyor)
    if f_dnl is not None:
        out += f_dnl.result()
    # ---- area (the drawn layout's bounding box) and post-layout rows
    out += f_lay.result()
    # ---- Monte Carlo at the floor, each instance trimmed by the tester's procedure
    out += f_mc.result()
    return out


def _layout_rows(corners, d, eccii_override, trims) -> list[Measurement]:
    """The area row (the drawn layout's bounding box) and, for EVAS's own conveyor, the
    post-layout rows: the same trim and fits on the extracted core inside the block."""
    rows = [Measurement("biquad", *area_row(d, eccii_override))]
    if eccii_override is None:
        rows += post_layout_rows(corners, sch=trims)
    return rows


def area_row(d, eccii_override=None) -> tuple:
    """The `area` row: measured from the drawn layout, or failed. A foreign conveyor has
    no layout of its own, so its area is not measured (failed row); the device estimate
    is only named in the note, never reported as a value."""
    if eccii_override is None:
        return layout_area(d)
    return ("area", "tt", math.nan, "mm2", False,
            f"not measured: the layout generator draws EVAS's own conveyor only (conveyor "
            f"override); device estimate {area_estimate(d):.4f} mm2 is not a measurement")


def layout_area(d) -> tuple:
    """(parameter, corner, value, unit, ok, note) of the `area` row: the bounding box of the
    drawn block (cells/biquad/layout.py: the core with its bias tree and coded DACs, the
    same drawing `make block-signoff` checks; the common-mode buffer is not drawn yet, so
    the value is a lower bound), with the core's own box in the note; the device-area
    estimate only when the layout cannot be drawn (then the row fails)."""
    from .. import signoff
    try:
        core = signoff.draw("biquad", signoff_dir() / "biquad.gds")
        top = signoff.draw("biquad", signoff_dir() / "block" / "biquad_top.gds", whole=True)
        a_core = signoff.layout_area_mm2(core, "biquad")
        return ("area", "tt", signoff.layout_area_mm2(top, "biquad_top"), "mm2", True,
                f"block bounding box (core {a_core:.4f} mm2 + bias tree + 7 DACs; the vcm buffer "
                "is not drawn yet: a lower bound), cells/biquad/layout.py")
    except Exception as e:       # noqa: BLE001 - recorded as a failed row
        return ("area", "tt", math.nan, "mm2", False,
                f"layout not drawn ({type(e).__name__}: {e}); device estimate "
                f"{area_estimate(d):.4f} mm2 is not a measurement")


PEX_ROWS = ("f0_pex", "q_pex", "lp_gain_pex")


def signoff_dir() -> Path:
    """build/signoff/biquad/ for the worked section, build/signoff/biquad_<spec>/ for a
    user's sized section."""
    return sim.BUILD / "signoff" / ("biquad" + active.build_tag())


def cdl_path() -> Path:
    """The LVS schematic: committed (cells/biquad/biquad.cdl) for the worked section, in
    the build folder for a user's sized section (cells/biquad/plan.py writes both)."""
    if active.user_spec() is None:
        return ROOT / "cells" / "biquad" / "biquad.cdl"
    return signoff_dir() / "biquad.cdl"


def post_module():
    """cells/biquad/post.py (the post-layout bench), loaded as a module."""
    import importlib.util
    spec = importlib.util.spec_from_file_location("biquad_post", ROOT / "cells" / "biquad" / "post.py")
    post = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(post)
    return post


def post_layout_rows(corners, sch=None) -> list[Measurement]:
    """f0_pex / q_pex / lp_gain_pex from the extracted layout (klayout.db R/C extraction of
    the GDS that layout_area() drew; klayout-pex does not finish on the whole section), via
    cells/biquad/post.py. An extraction whose pins or devices do not match the schematic
    gives failed rows."""
    from .. import signoff
    gds = signoff_dir() / "biquad.gds"
    names = [c.name for c in corners]
    bad = lambda why: [Measurement("biquad", p, n, math.nan, "MHz" if p == "f0_pex" else "", False, why)
                       for p in PEX_ROWS for n in names]
    try:
        r = signoff.pex(gds, cdl_path(), "biquad", signoff_dir() / "pex_check", engine="kdb")
    except Exception as e:       # noqa: BLE001
        return bad(f"extraction failed: {type(e).__name__}: {e}")
    if not r.netlist or not r.ok:
        return bad("extraction: " + r.summary())
    post = post_module()
    rows = post.pex_rows(r.netlist, tuple(names), sch=sch)
    post.write_csv(rows)
    for m in rows:
        if m.extra.get("rails"):        # a code at a rail is a failed trim: the row fails
            m.sim_ok = False
    return [m for m in rows if m.parameter in PEX_ROWS]


def area_estimate(d) -> float:
    a = 0.0
    for n, g in d["elements"].items():
        if n.startswith("C"):
            a += (g["w"] * 1e6 + 2) * (g["l_num"] * 1e6 + 2)
        else:
            a += (g["w"] * 1e6 + 1) * (g["l_num"] * 1e6 + 2)
    try:
        from . import eccii
        a += N_CONV * eccii.area_um2()
    except (ImportError, AttributeError):
        a += N_CONV * 4000.0
    return 2 * a * 1e-6


MC_FIGURES = {"f0": ("f0", "MHz"), "q": ("q", ""), "lp_gain": ("lp_gain", ""),
              "bp_gain": ("bp_gain", ""), "hp_gain": ("hp_gain", ""), "kb0_trim": ("kb0_trim", ""),
              **{f"{b}_code": (f"{b}_code", "") for b in ("ktr", "kb1", "ka0", "ka1", "ka2")},
              # as read at the pins (issue 27): the figures the trim sets
              **{n: (n, u) for n, u in (("f0_read", "MHz"), ("q_read", ""), ("lp_gain_read", ""),
                                        ("bp_gain_read", ""), ("hp_gain_read", ""))}}
_MC_SETUP = {}


def _mc_setup():
    """Design and libraries of the block for the MC. `monte_carlo()` sets the active setup
    (override included); `make yield` uses the plain design."""
    if "active" not in _MC_SETUP:
        d = design()
        _MC_SETUP["active"] = (d, write_all_libs(d, "biquad_mc" + active.build_tag()))
    return _MC_SETUP["active"]


def mc_figures(seeds):
    """Each mismatch instance (1.08 V, tt models) trimmed on its own by the tester's
    procedure (biquad_bias.tester_trim: measure, set the codes from the response, measure
    again), every figure then read in its trimmed state; the codes are figures too. A
    failed measurement or a code at a rail fails the instance."""
    from . import biquad_bias as bb
    d, libs = _mc_setup()
    c = cs.mc_corner()
    net = top_net(d, libs)(c)
    an = [sim.Analysis(ac_cmd(d["f0"], d["q"]), AC_SAVE, "ac")]
    step = [0]

    def measure(codes):
        step[0] += 1
        ss = list(codes)
        b = sim.run_batch(c, net, [bb.params(codes[s]) for s in ss], an, f"biquad_mc_trim{step[0]}", seeds=ss)
        return {s: fit_or_none(p, d) for s, p in zip(ss, b.points)}

    tr = bb.tester_trim(list(seeds), measure, d)
    recs = []
    for s in seeds:
        r = tr[s]
        if not r.codes:
            recs.append(dict(seed=s, ok=False, sim_failed=True, error=r.error))
            continue
        f = r.fit
        rec = dict(seed=s, ok=r.ok, f0=f["f0"] / 1e6, q=f["q"], lp_gain=f["g_lp"], bp_gain=f["g_bp"],
                   hp_gain=f["g_hp"], kb0_trim=r.codes["ktr"] / bb.NU, measurements=r.measurements,
                   f0_read=f["read"]["f0"] / 1e6, q_read=f["read"]["q"], lp_gain_read=f["read"]["g_lp"],
                   bp_gain_read=f["read"]["g_bp"], hp_gain_read=f["read"]["g_hp"],
                   settled=r.settled, f0_untrimmed=r.untrimmed["f0"] / 1e6 if r.untrimmed else math.nan,
                   **{f"{b}_code": v for b, v in r.codes.items()})
        if r.error:
            rec["error"] = r.error
        recs.append(rec)
    return recs


def monte_carlo(d, libs, n=None, eccii_override=None):
    from .. import yieldmc
    from ..executor import LocalExecutor
    n = n or cs.monte_carlo()["n_ci"]
    _MC_SETUP["active"] = (d, libs)
    try:
        res = yieldmc.run("biquad", n, chunk=max(5, n // 4), executor=LocalExecutor(4), resume=False,
                          tag="check")
    finally:
        _MC_SETUP.pop("active", None)
    return [Measurement("biquad", "mc_yield", "mc", res["yield_pct"], "%", True,
                        f"{res['passed']}/{res['n']} runs in spec after each run's own trim, "
                        f"95 % CI {res['ci95'][0]:.0f}-{res['ci95'][1]:.0f} %", void=res["void"])]


def dnl_rows(corners, d, libs) -> list[Measurement]:
    """DNL of the coded DACs (all alike) at each corner and in the 40 fixed-seed mismatch
    instances at 1.08 V, every code from the bit currents (all bits off, each bit alone):
    each bit is its own source under its own cascode into a fixed output voltage, so code
    currents add (a sweep of all 512 codes gave 0.0002/0.0001/0.0002 LSB at tt/slow/fast,
    the bit sums 0.011/0.006/0.015: superposition overstates it, never hides it; the sweep
    costs 150 s per corner, cells/biquad/README.md)."""
    from . import biquad_bias as bb
    net = bb.dac_net(d, libs)
    an = [sim.Analysis("op", ["i(vout)"], "op")]
    bits = [0] + [2 ** j for j in range(bb.NB)]
    res = sim.run_corners(corners, net, [dict(code=k) for k in bits + [2 ** bb.NB - 1]], an, "biquad_dac")
    out = []
    for c in corners:
        b = res[c.name]
        if b.failed:
            out.append(Measurement("biquad", "dac_dnl", c.name, math.nan, "LSB", False,
                                   f"{len(b.failed)} codes failed: {b.failed[0].error}"))
            continue
        cur = [p["op"]["i(vout)"][0].real for p in b.points]
        dn = bb.bit_dnl(cur[1:-1], cur[0])
        full = cur[-1]
        sum_bits = cur[0] + sum(x - cur[0] for x in cur[1:-1])
        out.append(Measurement("biquad", "dac_dnl", c.name, dn, "LSB", True,
                               f"LSB {(full - cur[0]) / (2 ** bb.NB - 1) * 1e9:.1f} nA, full scale "
                               f"{full * 1e6:.2f} uA (sum of the bits {sum_bits * 1e6:.2f} uA)"))
    mc = cs.mc_corner()
    nmc = cs.monte_carlo()["n_ci"]
    seeds = [cs.monte_carlo()["seed"] + i for i in range(nmc)]
    # per instance one draw (setseed + reset at code 0), then each bit alone by `alter` of
    # the bit sources: the same instance in ten states, without drawing it ten times
    pts, sd = [], []
    for s in seeds:
        pts.append(dict(code=0))
        sd.append(s)
        for j in range(bb.NB):
            pts.append(dict(code=0, _alter={f"vb{i}": f"dc={mc.vdd if i == j else 0}" for i in range(bb.NB)}))
            sd.append(s)
    b = sim.run_batch(mc, net(mc), pts, an, "biquad_dac_mc", seeds=sd)
    out.append(mc_dnl_row(b.points, seeds, mc))
    return out


def mc_dnl_row(points, seeds, mc) -> Measurement:
    """mc_dac_dnl from the batch's points (per seed: code 0, then each bit alone): the
    worst instance by the row's own limit (evas.mcstat: the greatest DNL under its upper
    limit), void unless the instances differ and the draw probe reads the kit's mismatch."""
    from . import biquad_bias as bb
    from .. import mcstat
    per = bb.NB + 1
    vals, bad = [], 0
    for i, s in enumerate(seeds):
        ps = points[i * per:(i + 1) * per]
        if len(ps) < per or not all(p.ok for p in ps):
            bad += 1
            vals.append(math.nan)
            continue
        cur = [p["op"]["i(vout)"][0].real for p in ps]
        vals.append(bb.bit_dnl(cur[1:], cur[0]))
    text = (f"worst of {len(seeds)} mismatch instances at 1.08 V, every code from the bit currents"
            + (f"; {bad} instances failed" if bad else ""))
    if bad:
        return Measurement("biquad", "mc_dac_dnl", "mc", math.nan, "LSB", False, text)
    w = mcstat.judge_row("biquad", "mc_dac_dnl", vals, mc, seeds)
    # the instance that sets it (its pair re-draws it) and the best one
    return Measurement("biquad", "mc_dac_dnl", "mc", w["value"], "LSB", True, text,
                       {"seed": seeds[w["index"]], "best": w["best"], "best_seed": seeds[w["best_index"]],
                        "draw_probe": w["probe"]}, void=w["void"])


NOISE_F = (1e3, 100e6)      # noise sweep
R_BAND = 10.0               # LP noise integrated from 1 kHz to R_BAND x f0


def noise_rows(corners, d, net, codes: dict, supply: dict) -> list[Measurement]:
    """Dynamic range of the LP output in the trimmed state: the hand-analysis largest input
    (0.5 IA peak, whose THD the thd rows hold below 1 %) over the output noise current
    (`.noise` across its load, divided by the load's own value read from an AC point of the
    same run) integrated from 1 kHz to 10 f0; power per pole from the supply current."""
    from . import biquad_bias as bb
    out = []
    has_lp = d["gains"].get("lp", 0) > 0
    cl = [c for c in corners if c.name in codes]
    an = [sim.Analysis("ac lin 1 1k 1k", ["i(vlp)", "v(llp)", "v(vcm)"], "ac1"),
          sim.Analysis(f"noise v(llp,vcm) iin dec 20 {NOISE_F[0]:g} {NOISE_F[1]:g}",
                       ["noise1.onoise_spectrum", "noise1.inoise_spectrum"], "nz")]
    res = sim.run_corners(cl, net, lambda c: [bb.params(codes[c.name])], an, "biquad_noise") if (cl and has_lp) else {}
    amp = analysis.LINEAR_FRACTION * d["ia"]
    for c in corners:
        i_sup = supply.get(c.name, math.nan)
        out.append(Measurement("biquad", "power_per_pole", c.name, i_sup * 1e-6 * c.vdd * 1e3 / 2, "mW",
                               math.isfinite(i_sup), f"{i_sup:.0f} uA x {c.vdd} V / 2 poles"))
        if not has_lp:
            continue
        p = res[c.name].points[0] if c.name in res else None
        if p is None or not p.ok:
            err = p.error if p is not None else "not trimmed"
            out.append(Measurement("biquad", "dr_lp", c.name, math.nan, "dB", False, err))
            continue
        a = p["ac1"]
        rl = abs((a["v(llp)"][0] - a["v(vcm)"][0]) / a["i(vlp)"][0])
        g = abs(a["i(vlp)"][0])
        nz = p["nz"]
        f = nz["frequency"].real
        on = np.abs(nz["noise1.onoise_spectrum"]) / rl
        m = (f >= NOISE_F[0]) & (f <= R_BAND * d["f0"])
        tot = math.sqrt(np.trapezoid(on[m] ** 2, f[m]))
        spot = float(np.interp(d["f0"] / 10, f, on))
        sig = amp * g / math.sqrt(2)
        lo = float(np.interp(NOISE_F[0], f, on))
        out.append(Measurement("biquad", "dr_lp", c.name, 20 * math.log10(sig / tot), "dB", True,
                               f"{amp * 1e6:.1f} uA peak input (LP gain {g:.3f}) over {tot * 1e9:.1f} nA rms "
                               f"output noise, 1 kHz..{R_BAND * d['f0'] / 1e6:g} MHz ({lo * 1e12:.0f} pA/rtHz "
                               f"at 1 kHz, {spot * 1e12:.1f} at f0/10; load {rl:.0f} Ohm)"))
    return out
