"""Second, independent measurements of every eccii row (issue 27, item 3; evas.pairs).

Each figure of the eccii table is read again by another bench and another method, at tt,
and for the Monte Carlo rows on the mismatch instance that sets the row (its seed is in
the row's extra, evas.blocks.eccii.run_mc), drawn again by the same seed:

  row (evas.blocks.eccii)                     second (here)
  gain_err_k*, rx: +-2 uA DC step at X        AC at FAC of a 1 A current into X (iz/ix,
                   (secant of the op points)  v(x)): the small-signal slope at ix = -2, 0,
                                              +2 uA, averaged by Simpson's rule (the mean
                                              slope over the step, exact for a cubic iz(ix))
  vgain_yx: +-50 mV DC step at Y              AC of 1 V at Y, vx/vy, Simpson over vy
  rz: +-50 mV DC step at Z                    AC of 1 V at Z, 1/iz, Simpson over vz
  offset_yx: vx - vy of the op at vy = VCM    DC sweep of vy: the vy at which vx = VCM (null
                                              method), times the local slope; sign kept
  mirror_n: DC ratio of the output-mirror     DC ratio of the same devices' terminal
            device currents ([ids] of the     currents, read by 0 V ammeters put in their
            model) at ix = 0, k = 1           source leads (ammeter_cell), same op point
  supply_current: op at ix = 0                mean of the vdd current over the last period
                                              of a 1 MHz, 0.5 IA sine transient
  thd: numpy FFT of 4 resampled periods       ngspice `fourier` (last period, its own grid),
                                              THD from its harmonic table
  bw_3db: -3 dB point of the AC sweep         spectrum of the response to a 0.5 uA current
                                              step (FFT of d iz / FFT of d ix), -3 dB point
  mc_*: the same row at the worst instance    the methods above at that seed

The benches are tests/cases/eccii/pairs_ss.cir.j2 (AC and DC sweeps) and pairs_tran.cir.j2
(sine and step transients); ngspice writes data, this module measures. Four ngspice
processes (tt small-signal, Monte Carlo instances, sine, step), at most two at once, one
thread each, fixed seeds, iteration limits by count (evas.sim)."""
from __future__ import annotations

import math
import re

import numpy as np

from .. import corners as _corners
from .. import pairs, sim
from ..executor import LocalExecutor, cores
from . import Measurement
from . import eccii as E

BLOCK = "eccii"
FAC = 100.0                      # frequency of the small-signal AC benches (Hz): far below
                                 # every pole (bw >= 20 MHz, Z node |Zc| >> Rz there)
VY_SWEEP = (E.VCM - 0.01, E.VCM + 0.01, 1e-3)     # offset null sweep of vy (V)
DV_Y = DV_Z = 0.05               # the row's +-50 mV steps at Y and Z (bench_dc points)
# step transient (bw): small-signal step, ramp far faster than the response
STEP_A, STEP_TD, STEP_TR = 0.5e-6, 2e-9, 50e-12
STEP_TSTOP, STEP_TMAX, STEP_DT = 200e-9, 0.1e-9, 50e-12
STEP_NFFT = 2 ** 18              # zero padding of the step spectrum (76 kHz bins at 50 ps)
# sine transient (thd, supply): the row's stimulus (eccii.tran_analysis)
NHARM = 9

# Tolerances: FRAC[parameter] = fraction of the row's limit window (pairs.tolerance, which
# also caps tol at 25 % of the row, so x2, a half and a swapped sign always disagree).
FRAC = {
    # window 5 %: 0.1 % (tt k1 capped at 0.06 % by 25 % of the row). AC-Simpson and the DC
    # secant read the same mean slope; their difference is numerical (< 0.01 %). A plain
    # AC slope at ix = 0 would differ by the cubic curvature, 0.04..0.06 % (measured).
    "gain_err_k0p5": 0.02, "gain_err_k1": 0.02, "gain_err_k2": 0.02,
    "mc_gain_err_k0p5": 0.02, "mc_gain_err_k1": 0.02, "mc_gain_err_k2": 0.02,
    # window 0.2: 0.002. Terminal and model currents differ by leakage only (< 1e-5); the
    # tt row's best mirror half (2.0024 against 2.0075) and the best Monte Carlo instance
    # (0.09 away) fall outside. (An incremental ratio, the slope over an ix sweep, is no
    # pair: under mismatch it reads about half the DC ratio's error, 1.947 for 1.927.)
    "mirror_n": 0.01, "mc_mirror_n": 0.01,
    # window 250 uA: 2.5 uA. A sine's mean supply equals the op to second order in ix
    # (measured 0.05 uA); the best k (0.5) reads 67 uA lower.
    "supply_current": 0.01,
    # window 20 MHz (the one-sided limit): 1 MHz, 4 % of the row. The AC row interpolates
    # 20 points a decade; the step spectrum has 76 kHz bins (agree within 1-2 %).
    "bw_3db": 0.05,
    # window 0.04: 8e-4 (a sign, x2 or half is ~1 away); Simpson-AC = secant to ~1e-6
    "vgain_yx": 0.02,
    # window 20 mV: 0.2 mV, capped at 25 % of the row (the tt offset is a few uV); the null
    # crossing and the op agree to < 0.01 uV
    "offset_yx": 0.01,
    # window 150 Ohm: 1.5 Ohm (Simpson-AC = secant to < 0.05 Ohm)
    "rx": 0.01,
    # window 1 MOhm (one-sided): 0.02 MOhm, 0.7 % of the row
    "rz": 0.02,
    # window 2 %: 0.1 % (fourier's last period on a 200-point grid against the FFT of 4
    # resampled periods agree within 0.01 %; the best k/polarity reads 0.28 % lower)
    "thd": 0.05,
}


# ---------------------------------------------------------------- measurement functions
def simpson_mean(g_lo: float, g_mid: float, g_hi: float) -> float:
    """Mean of a slope g(u) over [u0 - d, u0 + d] from its values at the ends and the middle
    (Simpson's rule): the secant (f(u0 + d) - f(u0 - d)) / 2d of f with f' = g, exact for
    a cubic f."""
    return (g_lo + 4.0 * g_mid + g_hi) / 6.0


def gain_error_pct(gain: float, k: float, sign: int) -> float:
    """Signed gain error (%) of iz/ix against the ideal sign*k (n = 2: k = IB/IA)."""
    return 100.0 * (sign * gain / (E.N_OUT * k / 2) - 1.0)


def null_offset(vy, vx, level: float) -> float:
    """Offset vx - vy at vy = level (same unit as the inputs) from a sweep of vy: the vy*
    at which vx crosses `level` (linear interpolation), times the local slope dvx/dvy
    (least squares over the sweep): vx(level) - level = slope * (level - vy*). Sign kept."""
    vy = np.asarray(vy, float)
    vx = np.asarray(vx, float)
    d = vx - level
    idx = np.nonzero(np.sign(d[:-1]) * np.sign(d[1:]) <= 0)[0]
    if idx.size == 0:
        return math.nan
    i = idx[0]
    if d[i + 1] == d[i]:
        ystar = vy[i]
    else:
        ystar = vy[i] - d[i] * (vy[i + 1] - vy[i]) / (d[i + 1] - d[i])
    slope = float(np.polyfit(vy, vx, 1)[0])
    return slope * (level - ystar)


def current_ratio(out: float, ref: float) -> float:
    """DC ratio of two terminal currents (signed: two devices of one type carry currents of
    one sign, so a swapped or wrong device shows as a negative ratio)."""
    return float(out / ref) if ref != 0 else math.nan


def period_mean(t, y, t0: float, t1: float) -> float:
    """Mean of y(t) over [t0, t1] (trapezoids on the simulator's own time points, the ends
    interpolated)."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    m = (t > t0) & (t < t1)
    tt = np.concatenate([[t0], t[m], [t1]])
    yy = np.concatenate([[np.interp(t0, t, y)], y[m], [np.interp(t1, t, y)]])
    return float(np.trapezoid(yy, tt) / (t1 - t0))


_FOUR_HEAD = re.compile(r"Fourier analysis for (\S+):\s*\n\s*No\. Harmonics:\s*(\d+),\s*THD:\s*(\S+)\s*%")
_FOUR_ROW = re.compile(r"^\s*(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def parse_fourier(text: str) -> list[dict]:
    """The tables ngspice's `fourier` prints, in order: [{vector, thd_printed (%),
    freq (Hz), mag}] with one entry per harmonic (0 = DC)."""
    out = []
    heads = list(_FOUR_HEAD.finditer(text))
    for j, h in enumerate(heads):
        seg = text[h.end(): heads[j + 1].start() if j + 1 < len(heads) else len(text)]
        rows = []
        for line in seg.splitlines():
            m = _FOUR_ROW.match(line)
            if m:
                rows.append((int(m.group(1)), float(m.group(2)), float(m.group(3))))
            elif rows and line.strip() == "":
                break
        rows.sort()
        out.append(dict(vector=h.group(1).lower(), thd_printed=float(h.group(3)),
                        freq=np.array([r[1] for r in rows]), mag=np.array([r[2] for r in rows])))
    return out


def fourier_thd(mag, nharm: int = NHARM) -> float:
    """THD (%) from a harmonic magnitude table (index = harmonic number): harmonics
    2..nharm over the fundamental."""
    mag = np.abs(np.asarray(mag, float))
    if len(mag) < nharm + 1 or mag[1] <= 0:
        return math.nan
    return float(100.0 * math.sqrt(float(np.sum(mag[2:nharm + 1] ** 2))) / mag[1])


def step_response(t, y, t0: float, tr: float, amp: float, dt: float = STEP_DT,
                  nfft: int = STEP_NFFT) -> tuple[np.ndarray, np.ndarray]:
    """Frequency response H(f) of a linear system from its response y(t) to a ramped step
    of the input (0 -> amp from t0, ramp tr): FFT of the sampled derivative of y over that
    of the input (zero padded: the derivatives vanish once the step has settled)."""
    t = np.asarray(t, float)
    tu = np.arange(0.0, t[-1], dt)
    yu = np.interp(tu, t, np.asarray(y, float))
    xu = amp * np.clip((tu - t0) / tr, 0.0, 1.0)
    Y = np.fft.rfft(np.diff(yu), nfft)
    X = np.fft.rfft(np.diff(xu), nfft)
    return np.fft.rfftfreq(nfft, dt), Y / X


def db_point(f, h, db: float = -3.0103) -> float:
    """First frequency at which |h| falls `db` below |h(f[0])| (linear interpolation in
    dB between the bins)."""
    a = 20 * np.log10(np.abs(np.asarray(h)) / abs(h[0]))
    below = np.nonzero(a < db)[0]
    if below.size == 0 or below[0] == 0:
        return math.nan
    i = below[0]
    return float(f[i - 1] + (db - a[i - 1]) * (f[i] - f[i - 1]) / (a[i] - a[i - 1]))


def step_bw(t, y, t0: float = STEP_TD, tr: float = STEP_TR, amp: float = STEP_A,
            db: float = -3.0103) -> float:
    """-3 dB frequency (Hz) of y/x from a step response (step_response, db_point)."""
    f, h = step_response(t, y, t0, tr, amp)
    return db_point(f, h, db)


# ---------------------------------------------------------------- benches
# the output mirrors of each polarity: (output device, its reference), as eccii.measure_dc
MIRRORS = {p: {"pmos": ("mpo", "mpla" if p == "p" else "mplb"), "nmos": ("mno", "mne")} for p in "pn"}
AMMETERS = ("mpo", "mpla", "mplb", "mne", "mno")


def ammeter_cell() -> str:
    """The cell as eccii renders it, with a 0 V source `VAM<device>` in the source lead of
    each output-mirror device (its branch current is the device's source current). Only
    voltage sources are added: the mismatch draws (one per MOS instance, in order) stay."""
    out = []
    for line in E.render_subckt().splitlines():
        t = line.split()
        if t and t[0].lower() in {"x" + a for a in AMMETERS}:
            dev = t[0][1:].lower()
            out.append(f"VAM{dev} {t[3]} am_{dev} 0")
            t[3] = f"am_{dev}"
            line = " ".join(t)
        out.append(line)
    return "\n".join(out) + "\n"


def _am(p: str, dev: str) -> str:
    return f"i(v.x{p}.vam{dev})"


def _triple(base: dict, src: str, mid: float, step: float) -> list[dict]:
    """Three points of one circuit state: the source `src` (both polarities) at its deck
    value `mid`, then altered to mid - step and mid + step (no reset: one draw)."""
    alt = lambda v: {f"{src}p": f"dc={v:.12g}", f"{src}n": f"dc={v:.12g}"}
    return [dict(base), dict(base, _alter=alt(mid - step)), dict(base, _alter=alt(mid + step))]


def _ac(idx) -> sim.Analysis:
    return sim.Analysis(f"ac lin 1 {FAC:g} {FAC:g}", ["i(vzp)", "i(vzn)", "v(xp)", "v(xn)"],
                        "ac", frozenset(idx))


def _sweeps(idx, offset=True) -> list[sim.Analysis]:
    """At the points idx (ix = 0, k = 1): the op with the ammeter currents of the output
    mirrors, and a DC sweep of vy of each polarity."""
    an = [sim.Analysis("op", [_am(p, d) for p in "pn" for m in ("pmos", "nmos") for d in MIRRORS[p][m]],
                       "mir", frozenset(idx))]
    if offset:
        for p in "pn":
            an.append(sim.Analysis(f"dc VY{p} {VY_SWEEP[0]:.6g} {VY_SWEEP[1]:.6g} {VY_SWEEP[2]:g}",
                                   [f"v(x{p})"], "off" + p, frozenset(idx)))
    return an


def ss_plan_tt() -> tuple[list[dict], list[sim.Analysis], dict]:
    """Points, analyses and an index {what: first point} of the tt small-signal deck."""
    pts, at = [], {}
    for k in E.KS:
        at[("x", k)] = len(pts)
        pts += _triple(dict(ib=k * E.IA, acx=1), "ix", 0.0, E.DELTA)
    at["y"] = len(pts)
    pts += _triple(dict(ib=E.IA, acy=1), "vy", E.VCM, DV_Y)
    at["z"] = len(pts)
    pts += _triple(dict(ib=E.IA, acz=1), "vz", E.VCM, DV_Z)
    at["sweep"] = len(pts)
    pts.append(dict(ib=E.IA))
    return pts, [_ac(range(at["sweep"])), *_sweeps([at["sweep"]])], at


def ss_plan_mc(seed_of: dict) -> tuple[list[dict], list[sim.Analysis], list[int], dict]:
    """The Monte Carlo instances that set the mc rows, each drawn again by its seed:
    seed_of = {k: seed (gain rows), 'mirror': seed}."""
    pts, seeds, at = [], [], {}
    for k, s in seed_of.items():
        if k == "mirror":
            continue
        at[("x", k)] = len(pts)
        pts += _triple(dict(ib=k * E.IA, acx=1), "ix", 0.0, E.DELTA)
        seeds += [s] * 3
    at["sweep"] = len(pts)
    pts.append(dict(ib=E.IA))
    seeds.append(seed_of["mirror"])
    return pts, [_ac(range(at["sweep"])), *_sweeps([at["sweep"]], offset=False)], seeds, at


def _ac_re(res, i: int, vec: str) -> float:
    p = res.points[i]
    if not p.ok:
        return math.nan
    return float(np.real(np.asarray(p["ac"][vec])[0]))


def gains(res, at: dict, k: float) -> dict:
    """{pol: mean iz/ix over the +-2 uA step} by Simpson on the AC slopes (1 A into X)."""
    i = at[("x", k)]
    out = {}
    for p in "pn":
        g = [-_ac_re(res, i + j, f"i(vz{p})") for j in range(3)]   # mid, lo, hi
        out[p] = simpson_mean(g[1], g[0], g[2])
    return out


def gain_errors(res, at: dict, k: float) -> dict:
    g = gains(res, at, k)
    return {p: gain_error_pct(g[p], k, 1 if p == "p" else -1) for p in "pn"}


def mirror_ratios(res, i: int) -> dict:
    """{n_<pmos|nmos>_<pol>: DC ratio of the ammeter currents} at point i."""
    p_ = res.points[i]
    out = {}
    for p in "pn":
        for m, (o, r) in MIRRORS[p].items():
            if not p_.ok:
                out[f"n_{m}_{p}"] = math.nan
                continue
            d = p_["mir"]
            out[f"n_{m}_{p}"] = current_ratio(float(np.real(d[_am(p, o)][0])), float(np.real(d[_am(p, r)][0])))
    return out


def measure_ss_tt(res, at) -> dict:
    """Second values of the DC-step rows at tt: {parameter: (value, detail)}."""
    out = {}
    for k in E.KS:
        name = E.GAIN_FIGURES[k]
        e = gain_errors(res, at, k)
        out[name] = (max(abs(e["p"]), abs(e["n"])), e)
    iy, iz, ix1 = at["y"], at["z"], at[("x", 1.0)]
    rx = {p: simpson_mean(*[_ac_re(res, ix1 + j, f"v(x{p})") for j in (1, 0, 2)]) for p in "pn"}
    out["rx"] = (max(abs(v) for v in rx.values()), rx)
    vg = {p: simpson_mean(*[_ac_re(res, iy + j, f"v(x{p})") for j in (1, 0, 2)]) for p in "pn"}
    out["vgain_yx"] = (max(vg.values(), key=lambda g: abs(g - 1)), vg)
    gz = {p: simpson_mean(*[abs(_ac_re(res, iz + j, f"i(vz{p})")) for j in (1, 0, 2)]) for p in "pn"}
    rz = {p: 1e-6 / g for p, g in gz.items()}
    out["rz"] = (min(rz.values()), rz)
    sw = res.points[at["sweep"]]
    off = {p: (null_offset(sw["off" + p]["v-sweep"], sw["off" + p][f"v(x{p})"], E.VCM) * 1e3
               if sw.ok else math.nan) for p in "pn"}
    out["offset_yx"] = (max(off.values(), key=abs), off)
    ns = mirror_ratios(res, at["sweep"])
    out["mirror_n"] = (max(ns.values(), key=lambda v: abs(v - E.N_OUT)), ns)
    return out


def measure_ss_mc(res, at, ks) -> dict:
    out = {}
    for k in ks:
        e = gain_errors(res, at, k)
        out["mc_" + E.GAIN_FIGURES[k]] = (max(abs(e["p"]), abs(e["n"])), e)
    ns = mirror_ratios(res, at["sweep"])
    out["mc_mirror_n"] = (max(ns.values(), key=lambda v: abs(v - E.N_OUT)), ns)
    return out


def sine_analysis() -> sim.Analysis:
    T = 1 / E.FSIG
    return sim.Analysis(f"tran {T / 400:g} {E.NPER * T:g} 0 {T / 400:g}\nfourier {E.FSIG:g} i(vzp) i(vzn)",
                        ["i(vzp)", "i(vzn)", "i(vddp)", "i(vddn)"], "tran")


def step_analysis() -> sim.Analysis:
    return sim.Analysis(f"tran {STEP_TMAX:g} {STEP_TSTOP:g} 0 {STEP_TMAX:g}", ["i(vzp)", "i(vzn)"], "tran")


def _point_log(log: str, i: int) -> str:
    m = re.search(rf"EVAS_BEGIN {i}\n(.*?)EVAS_END {i}\n", log, re.S)
    return m.group(1) if m else ""


def measure_sine(res) -> dict:
    """thd (ngspice fourier) and supply (mean over the last period), per k and polarity."""
    thd, sup = {}, {}
    T = 1 / E.FSIG
    for j, k in enumerate(E.KS):
        p_ = res.points[j]
        tabs = {t["vector"]: t for t in parse_fourier(_point_log(res.log, j))} if p_.ok else {}
        for p in "pn":
            t = tabs.get(f"i(vz{p})")
            thd[f"thd_{p}_k{k:g}"] = fourier_thd(t["mag"]) if t else math.nan
            if p_.ok:
                d = p_["tran"]
                tend = float(d["time"][-1])
                sup[f"i_{p}_k{k:g}"] = -period_mean(d["time"], d[f"i(vdd{p})"], tend - T, tend) * 1e6
            else:
                sup[f"i_{p}_k{k:g}"] = math.nan
    return dict(thd=thd, supply=sup)


def measure_step(res) -> dict:
    """{f'bw_{pol}_k{k}': -3 dB (MHz)} and the -6 dB points (the wrong-edge plant)."""
    bw, bw6 = {}, {}
    for j, k in enumerate(E.KS):
        p_ = res.points[j]
        for p in "pn":
            key = f"bw_{p}_k{k:g}"
            if not p_.ok:
                bw[key] = bw6[key] = math.nan
                continue
            d = p_["tran"]
            y = -np.asarray(d[f"i(vz{p})"], float)
            f, h = step_response(d["time"], y - y[0], STEP_TD, STEP_TR, STEP_A)
            bw[key] = db_point(f, h) / 1e6
            bw6[key] = db_point(f, h, -6.0206) / 1e6
    return dict(bw=bw, bw6=bw6)


def _worst(d: dict, key=lambda v: v) -> tuple[str, float]:
    vals = {k: v for k, v in d.items() if isinstance(v, float) and math.isfinite(v)}
    if len(vals) != len(d) or not vals:
        return "", math.nan
    k = max(vals, key=lambda q: key(vals[q]))
    return k, vals[k]


def run_benches(mc_seeds: dict | None, tag: str = "eccii_pairs") -> dict:
    """Run the second benches (at most two ngspice processes at once) and measure."""
    tt = _corners.get("tt")
    jobs = []
    pts, an, at = ss_plan_tt()
    jobs.append(("ss", lambda: sim.run_batch(tt, sim.render("eccii/pairs_ss.cir.j2", **E.ctx(tt, fac=FAC, cell=ammeter_cell())),
                                             pts, an, tag + "_ss")))
    jobs.append(("sine", lambda: sim.run_batch(tt, sim.render("eccii/pairs_tran.cir.j2", **E.ctx(tt, mode="sine")),
                                               [dict(ib=k * E.IA) for k in E.KS], [sine_analysis()], tag + "_sine")))
    step_ctx = dict(mode="step", astep=STEP_A, tdel=STEP_TD, trise=STEP_TR)
    jobs.append(("step", lambda: sim.run_batch(tt, sim.render("eccii/pairs_tran.cir.j2", **E.ctx(tt, **step_ctx)),
                                               [dict(ib=k * E.IA) for k in E.KS], [step_analysis()], tag + "_step")))
    if mc_seeds:
        mc = _corners.mc_corner()
        mpts, man, mseeds, mat = ss_plan_mc(mc_seeds)
        jobs.append(("mc", lambda: sim.run_batch(mc, sim.render("eccii/pairs_ss.cir.j2", **E.ctx(mc, fac=FAC, cell=ammeter_cell())),
                                                 mpts, man, tag + "_mc", seeds=mseeds)))
    # the two transients first (longest), one per worker
    order = {"sine": 0, "step": 1, "ss": 2, "mc": 3}
    jobs.sort(key=lambda j: order[j[0]])
    got = dict(LocalExecutor(max(1, min(2, cores()))).map(lambda j: (j[0], j[1]()), jobs))
    out = dict(ss=measure_ss_tt(got["ss"], at), sine=measure_sine(got["sine"]), step=measure_step(got["step"]))
    if mc_seeds:
        out["mc"] = measure_ss_mc(got["mc"], mat, [k for k in mc_seeds if k != "mirror"])
    return out


# ---------------------------------------------------------------- the pairs
METHODS = {
    "gain": f"AC {FAC:g} Hz iz/ix (1 A into X) at ix = 0, +-2 uA, Simpson mean (pairs_ss)",
    "rx": f"AC {FAC:g} Hz v(x) for 1 A into X at ix = 0, +-2 uA, Simpson mean (pairs_ss)",
    "vgain_yx": f"AC {FAC:g} Hz vx/vy at vy = VCM, +-50 mV, Simpson mean (pairs_ss)",
    "rz": f"AC {FAC:g} Hz 1/iz for 1 V at Z at vz = VCM, +-50 mV, Simpson mean (pairs_ss)",
    "offset_yx": "DC sweep of vy: vy where vx = VCM, times dvx/dvy (pairs_ss)",
    "mirror_n": "DC ratio of output-mirror terminal currents, 0 V ammeters in the source leads, op at ix = 0 (pairs_ss)",
    "supply_current": "mean vdd current over the last period of the 1 MHz 0.5 IA sine transient (pairs_tran)",
    "thd": "ngspice fourier of iz over the last period, THD of harmonics 2..9 (pairs_tran)",
    "bw_3db": "spectrum of the 0.5 uA step response (FFT d iz / FFT d ix), -3 dB point (pairs_tran)",
}


def _pair(param, corner, row, second, unit, method, signed=False, **extra):
    tol = pairs.tolerance(BLOCK, param, row, FRAC[param])
    return pairs.Pair(BLOCK, param, corner, float(row), float(second), float(tol), unit, method,
                      pairs.standard_plants(row, signed=signed, **extra))


@pairs.register("eccii")
def eccii_pairs(meas) -> list[pairs.Pair]:
    """One pair per eccii row of specs/limits.yaml (tt rows at tt, mc rows on the
    instance that sets them)."""
    def m(par, corner="tt"):
        # a row the check did not deliver reads nan: its pair then disagrees (never a pass)
        return meas.get((par, corner)) or Measurement(BLOCK, par, corner, math.nan, E.UNITS[par], False,
                                                      "not measured", {})

    seeds = {}
    for k, fig in E.GAIN_FIGURES.items():
        s = (m("mc_" + fig, "mc").extra or {}).get("seed")
        if s is not None:
            seeds[k] = int(s)
    smir = (m("mc_mirror_n", "mc").extra or {}).get("seed")
    mc_seeds = dict(seeds, mirror=int(smir)) if smir is not None and len(seeds) == len(E.KS) else None
    got = run_benches(mc_seeds)
    ss, sine, step = got["ss"], got["sine"], got["step"]
    out = []

    for k, fig in E.GAIN_FIGURES.items():
        r = m(fig)
        ex = r.extra or {}
        plants = {}
        if "gain_n" in ex:      # the ECCII- sign not applied: |iz/ix / k - 1| of the n half
            plants["pol_sign"] = abs(100.0 * (ex["gain_n"] / (E.N_OUT * k / 2) - 1.0))
        out.append(_pair(fig, "tt", r.value, ss[fig][0], "%", METHODS["gain"] + f", k = {k:g}", **plants))

    r = m("mirror_n")
    plants = {"best_for_worst": min(r.extra.values(), key=lambda v: abs(v - E.N_OUT))} if r.extra else {}
    out.append(_pair("mirror_n", "tt", r.value, ss["mirror_n"][0], "", METHODS["mirror_n"] + ", k = 1", **plants))

    r = m("supply_current")
    sup = sine["supply"]
    _, s_sec = _worst(sup)
    out.append(_pair("supply_current", "tt", r.value, s_sec, "uA", METHODS["supply_current"] + ", worst of k, polarity",
                     signed=True, min_for_max=min(sup.values())))

    r = m("bw_3db")
    bw = step["bw"]
    wkey, b_sec = _worst(bw, key=lambda v: -v)
    rex = r.extra or {}
    plants = {}
    if rex:
        plants["max_for_min"] = max(rex.values())
    if wkey:
        plants["edge_6db"] = step["bw6"][wkey]
    out.append(_pair("bw_3db", "tt", r.value, b_sec, "MHz", METHODS["bw_3db"] + ", worst of k, polarity", **plants))

    r = m("vgain_yx")
    out.append(_pair("vgain_yx", "tt", r.value, ss["vgain_yx"][0], "", METHODS["vgain_yx"], signed=True))

    r = m("offset_yx")
    out.append(_pair("offset_yx", "tt", r.value, ss["offset_yx"][0], "mV", METHODS["offset_yx"], signed=True))

    r = m("rx")
    out.append(_pair("rx", "tt", r.value, ss["rx"][0], "Ohm", METHODS["rx"] + ", k = 1"))

    r = m("rz")
    out.append(_pair("rz", "tt", r.value, ss["rz"][0], "MOhm", METHODS["rz"] + ", k = 1"))

    r = m("thd")
    thd = sine["thd"]
    _, t_sec = _worst(thd)
    plants = {"min_for_max": min(r.extra.values())} if r.extra else {}
    out.append(_pair("thd", "tt", r.value, t_sec, "%", METHODS["thd"] + ", worst of k, polarity", **plants))

    # Monte Carlo rows: the instance that sets the row (worst seed), drawn again
    mc = got.get("mc", {})
    for k, fig in E.GAIN_FIGURES.items():
        par = "mc_" + fig
        r = m(par, "mc")
        ex = r.extra or {}
        sec = mc.get(par, (math.nan,))[0]
        plants = {p: ex[q] for p, q in (("min_for_max", "best"), ("mean_for_max", "mean")) if q in ex}
        out.append(_pair(par, "mc", r.value, sec, "%",
                         METHODS["gain"] + f", k = {k:g}, mismatch seed {ex.get('seed', '?')}", **plants))
    r = m("mc_mirror_n", "mc")
    ex = r.extra or {}
    plants = {p: ex[q] for p, q in (("best_for_worst", "best"), ("mean_for_worst", "mean")) if q in ex}
    out.append(_pair("mc_mirror_n", "mc", r.value, mc.get("mc_mirror_n", (math.nan,))[0], "",
                     METHODS["mirror_n"] + f", k = 1, mismatch seed {ex.get('seed', '?')}", **plants))
    return out
