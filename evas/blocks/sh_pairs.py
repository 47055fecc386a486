"""Second, independent measurements of every sh row (issue 44; evas.pairs).

Each figure of the S/H table is read again by a bench of its own and another method, at
tt, slow and fast (the short form), and the Monte Carlo row on the instances that set it,
drawn again by their seeds. The benches instantiate the product's cell as rendered by
evas.blocks.sh (render_subckt, or the same template with a bench-only stand-in for the
boost capacitor's charge) with their own sources:

  row (evas.blocks.sh)                         second (here)
  sfdr: bench_tran, reltol 1e-3, tmax 0.5 ns,  pairs_clocked (sine), reltol 1e-4, tmax
      `interp` grid T/40; held value at one       0.25 ns, no interp; held value = mean of the
      interpolated instant (0.95 T); numpy        simulator's own points over 0.75..0.97 T of
      coherent FFT (evas.spectral.coherent)       each hold phase (trapezoids); spectrum by a
                                                  least-squares fit of the fundamental (DC, cos,
                                                  sin at m/N) and a DFT of the residual
  mc_sfdr: 40 mismatch instances, reltol 1e-3, the row's worst and best instance (its
      least SFDR                                  extras seed / best_seed, else sfdr_all) drawn
                                                  again by their seeds in pairs_clocked at
                                                  reltol 1e-4, read as sfdr; the least of them
                                                  (all 40 took 149 s on 3 processes, about
                                                  220 s on 2: over the 2 min rule of issue 44)
  ron_max, ron_flatness: transient, the         pairs_static: a transient of its own reads the
      switch held on by its bootstrap, +-20 uA    boost capacitor's charge in track,
      test current, secant dV / 2 I, 13 levels    V(tp)-V(bp) (mean over 105..155 ns), at each
                                                  level; then an AC of the static track state
                                                  (that charge as a DC source across CB, clk
                                                  high, vin ideal): Ron = Re v(vout) for 1 A
                                                  into vout at 10 kHz (the slope at I = 0)
  noise: .noise on the row's static track       .noise on pairs_static's own track state (the
      (10 MOhm-fed stand-in), numpy trapezoid     DC source across CB), 100 points a decade,
      of onoise^2 over 40/decade, 1k..100 GHz     1k..100 GHz, integrated by ngspice itself
                                                  (noise2 onoise_total)
  trnoise_agreement: bench_tran with the        pairs_clocked (trnoise): the same seeded record
      seeded record sized from the row's          (sh.trn_seed, sh.noise_samples), sized from
      .noise, held at 0.95 T (interp), the        this module's .noise (its ENBW x sinc^4 on the
      quiet run's scatter removed in              100/decade sweep), no interp, held = mean over
      quadrature, against the .noise rms          0.75..0.97 T, quiet run removed in quadrature,
                                                  against this module's .noise total. The same
                                                  record: the pair checks the computation (the
                                                  density, NA, the sampling, the subtraction),
                                                  not the record's 6 % (1-sigma) scatter
  pedestal: 7 DC runs (4 periods each),         pairs_clocked (stair): one staircase of the 7
      held error at 0.95 T (interpolated,         levels (4 periods each, the level changes at
      reltol 1e-4), max - min over levels         0.75 T of a hold phase), reltol 1e-5, no
                                                  interp; held error = mean of the raw points
                                                  over 0.75..0.97 T of the last two periods of
                                                  each level, max - min over levels
  droop: |h(0.95 T) - h(0.56 T)| of those DC     the same staircase: h at 0.56 T and 0.95 T each
      runs (interpolated instants)                from a least-squares quadratic through the
                                                  raw points within +-0.005 T; the largest
                                                  change over levels and periods
  vgs_max: Python max of |Vgs|, |Vgd|, |Vds|    pairs_clocked (stress): ngspice's own `meas
      over 20 ps wrdata points, T..2T, sine       tran MAX/MIN` of every device's three terminal
      and the two DC extremes                     differences over T..2T of its own transient at
                                                  15 ps steps, the same three inputs; Python
                                                  takes the largest |MAX|, |MIN|

ngspice writes data (wrdata, `meas`, the noise totals); this module measures. At most
WORKERS ngspice processes at once, one thread each, fixed seeds, step and iteration limits by
count (evas.sim)."""
from __future__ import annotations

import math
import re
import time

import numpy as np

from .. import active, corners as cs, pairs, sim
from . import sh as S
# mean of y(t) over [a, b], trapezoids on the simulator's own points, the ends interpolated
from .eccii_pairs import period_mean as window_mean

BLOCK = "sh"
TAG = "sh_pairs"
WORKERS = 3                      # ngspice processes at once
CORNERS = ("tt", "slow", "fast")
TEDGE = 50e-12                   # clock edges (the row's benches: 50 ps)
# sine (sfdr, mc_sfdr)
SINE_OPTS = "method=gear reltol=1e-4"
SINE_TMAX = 0.25e-9
SINE_STEP_DIV = 100
HOLD_WIN = (0.75, 0.97)          # held value: mean over this part of each period (hold phase)
TRACK_WIN = (0.25, 0.47)         # the same window half a period earlier (track): the edge plant
EDGE_MATERIAL_DB = 1.0           # the swapped-edge reading is planted where it moves the figure
                                 # by more than this (slow: 0.2 dB, the figure is blind to it)
# staircase (pedestal, droop)
STAIR_OPTS = "method=gear reltol=1e-5"
STAIR_TMAX = 0.1e-9
STAIR_STEP_DIV = 200
STAIR_LEVELS = 7
STAIR_PER = 4                    # clock periods per level; the last two are read
STAIR_SETTLE = 2                 # periods before the first level's four
STAIR_CHANGE = 0.75              # the level changes at this fraction of a hold phase ...
STAIR_RAMP = 1e-9                # ... with this ramp
DROOP_AT = (0.56, 0.95)          # the row's two instants (fractions of T)
DROOP_TRACK = (0.06, 0.45)       # the same, half a period earlier (track): the edge plant
LOCAL_H = 0.005                  # half-width (fraction of T) of the local quadratic fits
# stress (vgs_max)
STRESS_STEP = 15e-12
STRESS_OPTS = "method=gear reltol=1e-4"
# static track (ron, noise)
BOOST_T = dict(t_hold=25e-9, tend=160e-9, win=(105e-9, 155e-9))
BOOST_OPTS = "method=gear reltol=1e-4"
STATIC_OPTS = "reltol=1e-5"
FAC = 1e4                        # Hz: |Z(CH + CX)| ~ 11 MOhm, 1e-5 of Ron
NOISE_SWEEP = "dec 100 1e3 1e11"
# trnoise (tt): the row's seeded record (sh.trn_seed, sh.noise_samples), sized here
TRN_OPTS = "method=gear reltol=1e-4"
TRN_STEP_DIV = 100

# Tolerances: FRAC[parameter] = fraction of the row's limit window (pairs.tolerance, which
# also caps tol at 25 % of the row, so x2 and a half always disagree). The differences
# measured (row - second, tt / slow / fast; mc at the row's worst seed) are in brackets.
FRAC = {
    # window 60 dB (one-sided): 1.5 dB. [-1.19 / -0.31 / -0.63 dB: the row's reltol 1e-3 reads
    # low; this deck at reltol 1e-5 (tmax 0.1 ns) reads within 0.02 dB of its 1e-4 value, and
    # at the row's numerics (reltol 1e-3, tmax 0.5 ns, interp) it gives the row's value to
    # 0.01 dB]. The swapped edge (the track-phase reading) is 2.15 / 0.20 / 5.42 dB from the
    # second: caught at tt and fast; at slow the figure is blind to it (below
    # EDGE_MATERIAL_DB), so it is not planted there.
    "sfdr": 0.025,
    # window 60 dB: 1.5 dB. [-0.65 dB at the row's worst seed 12362 (the row's best, seed
    # 12365, reads 70.48 dB there and 68.10 dB here). At the row's reltol 1e-3 the instances
    # scatter about +-0.7 dB around their reltol 1e-4 values (correlation 0.18 over all 40),
    # so the pair reads at 1e-4; the row's 'max' (70.48) is 3.0 dB from the second]
    "mc_sfdr": 0.025,
    # window 300 Ohm: 0.6 Ohm, 0.9 % of the tt row. [0.0013 / 0.0072 / 0.0003 Ohm. The same
    # AC with the charge fed through 10 MOhm (the noise bench's stand-in) reads 0.66 Ohm high
    # at tt: the top plate's leakage drops 4 mV of Vgs across the feed; that shows]
    "ron_max": 0.002,
    # window 1.3: 0.0026. [0.00001 / 0.00005 / 0.00001; with the 10 MOhm feed 0.0022]
    "ron_flatness": 0.002,
    # window 64 uV: 0.32 uV. [0.017 / 0.018 / 0.017 uV: ngspice's own integration of a
    # 100/decade sweep against the trapezoid of the row's 40/decade (20/decade: 0.032 uV);
    # kT/C of the drawn hold alone is 0.38 / 0.82 / -0.01 uV below the row (the switches)]
    "noise": 0.005,
    # window 2 mV: 0.01 mV (11 % of the tt row). [0.0047 / 0.0053 / -0.0012 mV: the row's
    # reltol 1e-4 against 1e-5 here (this deck at 1e-4 reads 0.0905 at tt, the row 0.0906)]
    "pedestal": 0.005,
    # window 0.3 mV: 0.006 mV (9 % of the tt row). [-0.0002 / 0.0000 / -0.0016 mV]. The figure
    # is no leakage: the held value undershoots about 70 uV at 0.57 T (after the sampling
    # edge) and recovers with a time constant of about 0.1 T, so it rises from 0.56 T to
    # 0.95 T; a line fit over 0.6..0.97 T reads 0.057 mV (tt), so the second reads the row's
    # two instants by local fits. The least over levels and periods is 1.9 / 6.9 / 0.8 % below
    # the largest: min for max is immaterial to this figure and is not planted.
    "droop": 0.02,
    # window 1.32 V: 13.2 mV. [0.00000 / 0.00003 / 0.00000 V]
    "vgs_max": 0.01,
    # window 20 %: 0.4 %. [-0.06 %: both read the same seeded record; the raw rms (the quiet
    # run's scatter not removed) reads 9.9 %, 3.7 % away]
    "trnoise_agreement": 0.02,
}


# ---------------------------------------------------------------- measurement functions
def held_means(t, y, T: float, n: int, t0: float, win=HOLD_WIN) -> np.ndarray:
    """The held value of periods k = 0..n-1 (starting at t0 + k T): the mean of y over
    [t0 + k T + win[0] T, t0 + k T + win[1] T]."""
    return np.array([window_mean(t, y, t0 + k * T + win[0] * T, t0 + k * T + win[1] * T)
                     for k in range(n)])


def fit_sfdr(y, m: int) -> dict:
    """SFDR (dB) of a record of N samples holding m cycles of a sine: least-squares fit of
    DC + cos + sin at m/N; the residual's DFT gives the spurs (the largest bin of 1..N/2,
    as one-sided power; the Nyquist bin counted once). {sfdr, spur_bin, amp}."""
    y = np.asarray(y, float)
    n = len(y)
    if n < 8 or not (0 < m < n / 2) or not np.all(np.isfinite(y)):
        return dict(sfdr=math.nan, spur_bin=-1, amp=math.nan)
    k = np.arange(n)
    w = 2 * np.pi * m / n
    A = np.column_stack([np.ones(n), np.cos(w * k), np.sin(w * k)])
    c, *_ = np.linalg.lstsq(A, y, rcond=None)
    r = y - A @ c
    R = np.fft.rfft(r) / n
    p = 2 * np.abs(R) ** 2
    if n % 2 == 0:
        p[-1] /= 2
    p[0] = 0.0
    ps = (c[1] ** 2 + c[2] ** 2) / 2
    b = int(np.argmax(p))
    if p[b] <= 0 or ps <= 0:
        return dict(sfdr=math.nan, spur_bin=b, amp=float(math.sqrt(2 * ps)))
    return dict(sfdr=float(10 * np.log10(ps / p[b])), spur_bin=b, amp=float(math.sqrt(2 * ps)))


def sine_sfdr(t, y, T: float, n: int, m: int, settle: int = S.SETTLE, win=HOLD_WIN) -> float:
    """SFDR of the held values (held_means over `win`) of n periods after `settle`."""
    return fit_sfdr(held_means(t, y, T, n, settle * T, win), m)["sfdr"]


def stair_levels(vmin: float, vmax: float, n: int = STAIR_LEVELS) -> list[float]:
    return [float(v) for v in np.round(np.linspace(vmin, vmax, n), 4)]


def stair_plan(levels, T: float, per: int = STAIR_PER, settle: int = STAIR_SETTLE,
               change: float = STAIR_CHANGE, ramp: float = STAIR_RAMP):
    """(PWL points [(t, v)], periods read per level [[k, ...]], periods in all): level j
    holds from period settle + per j - 1 (at `change` T) for `per` periods; its last two
    periods are read."""
    pts = [(0.0, levels[0])]
    for j in range(1, len(levels)):
        ts = (settle + per * j - 1 + change) * T
        pts += [(ts, levels[j - 1]), (ts + ramp, levels[j])]
    read = [[settle + per * j + per - 2, settle + per * j + per - 1] for j in range(len(levels))]
    return pts, read, settle + per * len(levels)


def pwl_text(pts) -> str:
    return "\n".join(f"+ {a:.9e} {b:.9g}" for a, b in pts)


def held_errors(t, y, T: float, levels, read, win=HOLD_WIN) -> np.ndarray:
    """Held error of each level (V): the mean over its read periods of the window mean
    (held_means) minus the level."""
    return np.array([np.mean([window_mean(t, y, (k + win[0]) * T, (k + win[1]) * T) for k in ks]) - lv
                     for lv, ks in zip(levels, read)])


def local_value(t, y, tc: float, h: float) -> float:
    """y at tc from a least-squares quadratic through the points within tc +- h (at least
    three points; the nearest three when fewer lie inside)."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    m = np.nonzero(np.abs(t - tc) <= h)[0]
    if m.size < 3:
        m = np.argsort(np.abs(t - tc))[:3]
    c = np.polyfit(t[m] - tc, y[m], 2)
    return float(c[-1])


def droops(t, y, T: float, read, at=DROOP_AT, h: float = LOCAL_H) -> np.ndarray:
    """|h(at[1] T) - h(at[0] T)| of every read period (local_value, half-width h T):
    shape (levels, periods)."""
    return np.array([[abs(local_value(t, y, (k + at[1]) * T, h * T) - local_value(t, y, (k + at[0]) * T, h * T))
                      for k in ks] for ks in read])


_MEAS = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s+at\s*=", re.M)


def parse_meas(text: str) -> dict:
    """{name: value} of ngspice `meas` lines ('name = value at= time')."""
    return {m.group(1).lower(): float(m.group(2)) for m in _MEAS.finditer(text)}


def point_log(log: str, i: int) -> str:
    m = re.search(rf"EVAS_BEGIN {i}\n(.*?)EVAS_END {i}\n", log, re.S)
    return m.group(1) if m else ""


def stress_keys(devs) -> list[tuple[str, str, str, tuple[str, str]]]:
    """(key, device, label, (node a, node b)) of every terminal difference of every MOS."""
    out = []
    for name, d, g, s, _b in devs:
        for lab, a, o in (("gs", g, s), ("gd", g, d), ("ds", d, s)):
            out.append((f"{name.lower()}_{lab}", name, lab, (a, o)))
    return out


def stress_summary(runs: list[dict], keys) -> dict:
    """From the `meas` MAX/MIN of every terminal difference (one dict per run, names
    <key>_hi / <key>_lo): worst = the largest |MAX|, |MIN| over runs, devices and terminals
    (and its 'device:label'); min_over_time = the largest over terminals of the least |v|
    over time (0 where the difference changes sign); min_over_devices = the least over
    devices of each device's worst. nan when a run misses a key."""
    nan = math.nan
    worst, who, least_t = 0.0, "", 0.0
    dev_worst: dict[str, float] = {}
    for vals in runs:
        for k, dev, lab, _ in keys:
            hi, lo = vals.get(k + "_hi"), vals.get(k + "_lo")
            if hi is None or lo is None or not (math.isfinite(hi) and math.isfinite(lo)):
                return dict(worst=nan, who="", min_over_time=nan, min_over_devices=nan)
            w = max(abs(hi), abs(lo))
            least = 0.0 if lo <= 0.0 <= hi else min(abs(hi), abs(lo))
            if w > worst:
                worst, who = w, f"{dev}:{lab}"
            least_t = max(least_t, least)
            dev_worst[dev] = max(dev_worst.get(dev, 0.0), w)
    if not runs:
        return dict(worst=nan, who="", min_over_time=nan, min_over_devices=nan)
    return dict(worst=worst, who=who, min_over_time=least_t, min_over_devices=min(dev_worst.values()))


_NOISE_TOTAL = re.compile(r"^\s*onoise_total\s*=\s*([-+0-9.eE]+)", re.M)


def parse_noise_total(text: str) -> float:
    """ngspice's integrated output noise (V rms) printed as 'onoise_total = ...'."""
    m = _NOISE_TOTAL.search(text)
    return float(m.group(1)) if m else math.nan


def ron_from_ac(z) -> float:
    """Ron (Ohm) from the AC voltage of vout for 1 A into it (vin an AC ground)."""
    z = np.asarray(z).ravel()
    return float(np.real(z[0])) if z.size else math.nan


def ron_figures(rons) -> tuple[float, float, float]:
    """(max, max/min, min/max) of Ron over the levels; nan if any is missing or <= 0."""
    a = np.asarray(rons, float)
    if a.size == 0 or not np.all(np.isfinite(a)) or np.any(a <= 0):
        return math.nan, math.nan, math.nan
    return float(a.max()), float(a.max() / a.min()), float(a.min() / a.max())


# ---------------------------------------------------------------- benches
class _Setup:
    def __init__(self):
        self.spec = active.spec_for("sh")
        self.sz = S.size_sh(self.spec)["sz"]
        self.fs = self.spec.sample_rate
        self.T = 1 / self.fs
        self.vcm = 0.5 * (self.spec.input_min + self.spec.input_max)
        self.amp = 0.5 * (self.spec.input_max - self.spec.input_min)
        self.cell = S.render_subckt(self.sz)
        # the static track state: the cell with a DC source across CB (its charge in track)
        self.static_cell = sim.render("sh/sh.subckt.j2", sz=self.sz,
                                      bench_insert="* BENCH-ONLY (pairs): CB's charge in track, a DC source\n"
                                                   "VSTB tp bp {vstb}\n")
        self.devs = S._devices(self.sz)

    def clocked(self, c, mode, **kw):
        ctx = dict(corner=c, corner_libs=sim.lib_lines(c), cell=self.cell, mode=mode, fs=self.fs,
                   fin=1e6, amp=0.0, vcm=self.vcm, tedge=TEDGE, rs=self.spec.source_impedance)
        ctx.update(kw)
        return sim.render("sh/pairs_clocked.cir.j2", **ctx)

    def static(self, c, mode, options, cell=None):
        return sim.render("sh/pairs_static.cir.j2", corner=c, corner_libs=sim.lib_lines(c),
                          cell=cell or self.static_cell, mode=mode, vin=self.vcm, vstb=1.0,
                          tedge=TEDGE, t_hold=BOOST_T["t_hold"], fac=FAC,
                          rs=self.spec.source_impedance, options=options)


def _tran_data(pt, tstop):
    return S.tran_data(pt, tstop)


def sine_job(St: _Setup, c, n: int, m: int, seeds=None, tag=TAG + "_sine") -> list[dict]:
    """One coherent sine per seed (or one nominal run): [{sfdr, sfdr_track, seed, error}].
    A failed run is tried once more at 0.6 x the maximum step."""
    net = St.clocked(c, "sine", fin=m / n * St.fs, amp=St.amp, options=SINE_OPTS)
    tstop = (n + S.SETTLE) * St.T
    out = []
    for s in (seeds or [None]):
        rec = dict(seed=s, sfdr=math.nan, sfdr_track=math.nan, error="")
        for tmax in (SINE_TMAX, 0.6 * SINE_TMAX):
            an = [sim.Analysis(f"tran {St.T / SINE_STEP_DIV:.6g} {tstop:.6g} 0 {tmax:.6g}", S.OUT_SAVE, "tr")]
            r = sim.run_batch(c, net, [{}], an, tag, seeds=None if s is None else [s])
            d = _tran_data(r.points[0], tstop)
            if d is None:
                rec["error"] = r.points[0].error or "sine run failed"
                continue
            y = S.vdiff(d)
            rec.update(sfdr=sine_sfdr(d["time"], y, St.T, n, m),
                       sfdr_track=sine_sfdr(d["time"], y, St.T, n, m, win=TRACK_WIN),
                       error="" if tmax == SINE_TMAX else f"run again at tmax {tmax:.3g} s")
            break
        out.append(rec)
    return out


def stair_job(St: _Setup, c) -> dict:
    levels = stair_levels(St.spec.input_min, St.spec.input_max)
    pts, read, nper = stair_plan(levels, St.T)
    net = St.clocked(c, "stair", stair_pwl=pwl_text(pts), per_level=STAIR_PER, options=STAIR_OPTS)
    tstop = nper * St.T
    an = [sim.Analysis(f"tran {St.T / STAIR_STEP_DIV:.6g} {tstop:.6g} 0 {STAIR_TMAX:.6g}", S.OUT_SAVE, "tr")]
    r = sim.run_batch(c, net, [{}], an, TAG + "_stair")
    d = _tran_data(r.points[0], tstop)
    if d is None:
        return dict(error=r.points[0].error or "staircase run failed")
    t, y = d["time"], S.vdiff(d)
    e = held_errors(t, y, St.T, levels, read)
    e_tr = held_errors(t, y, St.T, levels, read, win=TRACK_WIN)
    dr = droops(t, y, St.T, read)
    dr_tr = droops(t, y, St.T, read, at=DROOP_TRACK)
    return dict(pedestal=float(np.ptp(e)) * 1e3, pedestal_track=float(np.ptp(e_tr)) * 1e3,
                errors_mV=(e * 1e3).tolist(), droop=float(dr.max()) * 1e3,
                droop_least=float(dr.min()) * 1e3, droop_track=float(dr_tr.max()) * 1e3, levels=levels)


def stress_analysis(St: _Setup, keys) -> sim.Analysis:
    T = St.T

    def node(n):
        if n == "vss":
            return None
        return n if n in S.PINS else f"xhold.{n}"
    lines = [f"tran {STRESS_STEP:.6g} {2 * T:.6g} 0 {STRESS_STEP:.6g}"]
    for k, _dev, _lab, (a, o) in keys:
        A, O = node(a), node(o)
        if A is None:
            expr = "0*v(vout)" if O is None else f"-v({O})"
        else:
            expr = f"v({A})" + ("" if O is None else f"-v({O})")
        lines += [f"let {k} = {expr}",
                  f"meas tran {k}_hi MAX {k} from={T:.6g} to={2 * T:.6g}",
                  f"meas tran {k}_lo MIN {k} from={T:.6g} to={2 * T:.6g}"]
    return sim.Analysis("\n".join(lines), ["v(vout)"], "tr")


def stress_job(St: _Setup, c) -> dict:
    keys = stress_keys(St.devs)
    net = St.clocked(c, "stress", fin=S.M_FFT / S.N_FFT * St.fs, amp=St.amp, options=STRESS_OPTS)
    pts = [{"amp": St.amp, "vcm": St.vcm}, {"amp": 0.0, "vcm": St.spec.input_max},
           {"amp": 0.0, "vcm": St.spec.input_min}]
    r = sim.run_batch(c, net, pts, [stress_analysis(St, keys)], TAG + "_stress")
    bad = [p for p in r.points if not p.ok]
    if bad:
        return dict(error=bad[0].error or "stress run failed")
    runs = [parse_meas(point_log(r.log, i)) for i in range(len(pts))]
    return stress_summary(runs, keys)


def trnoise_sizing(f, onoise, inoise, tot: float, nt: float = S.TRN_NT) -> dict:
    """The white source that stands for the .noise: its low-frequency density e_n
    (V/rtHz) such that its output rms through |H|^2 = (onoise/inoise)^2, with the sinc^4
    roll-off of samples linearly interpolated every nt, equals tot; and the samples' rms
    NA = e_n / sqrt(2 nt) (one-sided PSD 2 NA^2 nt)."""
    f = np.asarray(f, float)
    h2 = (np.asarray(onoise, float) / np.asarray(inoise, float)) ** 2
    enbw = float(np.trapezoid(h2 * np.sinc(f * nt) ** 4, f))
    e_n = tot / math.sqrt(enbw) if enbw > 0 else math.nan
    return dict(enbw_trn=enbw, e_n=e_n, na=e_n / math.sqrt(2 * nt))


def trnoise_agreement(y_noise, y_quiet, tot: float) -> dict:
    """|rms / tot - 1| (%) of held samples: the rms of the samples with the noise source,
    the scatter of the same run without it removed in quadrature."""
    raw = float(np.std(np.asarray(y_noise, float), ddof=1))
    quiet = float(np.std(np.asarray(y_quiet, float), ddof=1))
    rms = math.sqrt(max(raw ** 2 - quiet ** 2, 0.0))
    return dict(agreement=100 * abs(rms - tot) / tot, raw_agreement=100 * abs(raw - tot) / tot,
                rms=rms, raw=raw, quiet=quiet)


def trnoise_job(St: _Setup, c, nz: dict) -> dict:
    """Held samples of a DC input with the row's seeded noise record in series, sized from
    this module's own .noise (nz: f, onoise, inoise, tot), and of the same deck with the
    samples zero; two ngspice runs one after the other."""
    sz = trnoise_sizing(nz["f"], nz["onoise"], nz["inoise"], nz["tot"])
    T = St.T
    tstop = (S.N_TRN + S.SETTLE) * T
    seed = S.trn_seed()
    g = S.noise_samples(seed, int(tstop / S.TRN_NT) + 2)
    ys = []
    for scale in (sz["na"], 0.0):
        net = St.clocked(c, "trnoise", trn_pwl=S.pwl_text(g * scale, S.TRN_NT), trn_nt=f"{S.TRN_NT:.6g}",
                         trn_seed=seed, trn_na=f"{scale:.4g}", options=TRN_OPTS)
        an = [sim.Analysis(f"tran {T / TRN_STEP_DIV:.6g} {tstop:.6g} 0 {S.TRN_NT:.6g}", S.OUT_SAVE, "tr")]
        r = sim.run_batch(c, net, [{}], an, TAG + "_trnoise")
        d = _tran_data(r.points[0], tstop)
        if d is None:
            return dict(error=r.points[0].error or "trnoise run failed")
        ys.append(held_means(d["time"], S.vdiff(d), T, S.N_TRN, S.SETTLE * T))
    return dict(trnoise_agreement(ys[0], ys[1], nz["tot"]), seed=seed, **sz)


def static_job(St: _Setup, c, trnoise: bool = False) -> dict:
    """The boost capacitor's charge in track at each level (transient), then the AC Ron at
    each level and the .noise at the common mode, in that static state; with trnoise, the
    trnoise record sized from that .noise (trnoise_job)."""
    sp = St.spec
    vins = [float(v) for v in np.round(np.arange(sp.input_min, sp.input_max + 1e-9, 0.05), 4)]
    net = St.static(c, "boost", BOOST_OPTS, cell=St.cell)
    an = [sim.Analysis(f"tran 0.5n {BOOST_T['tend']:.6g} 0 0.2n", ["v(xhold.tp)", "v(xhold.bp)"], "tr")]
    r = sim.run_batch(c, net, [{"vin": v} for v in vins], an, TAG + "_boost")
    boost = []
    for p in r.points:
        d = _tran_data(p, BOOST_T["tend"])
        if d is None:
            return dict(error=p.error or "boost run failed")
        t = d["time"]
        boost.append(window_mean(t, d["v(xhold.tp)"] - d["v(xhold.bp)"], *BOOST_T["win"]))
    net = St.static(c, "ac", STATIC_OPTS)
    an = [sim.Analysis(f"ac lin 1 {FAC:g} {FAC:g}", ["v(vout)"], "ac")]
    r = sim.run_batch(c, net, [{"vin": v, "vstb": b} for v, b in zip(vins, boost)], an, TAG + "_ac")
    rons = [ron_from_ac(p["ac"]["v(vout)"]) if p.ok else math.nan for p in r.points]
    rmax, flat, inv = ron_figures(rons)
    i0 = int(np.argmin([abs(v - St.vcm) for v in vins]))
    net = St.static(c, "noise", STATIC_OPTS)
    an = [sim.Analysis(f"noise v(vout,voutb) vsrc {NOISE_SWEEP}\nsetplot noise2\nprint onoise_total",
                       ["noise1.onoise_spectrum", "noise1.inoise_spectrum"], "nz")]
    r = sim.run_batch(c, net, [{"vin": St.vcm, "vstb": boost[i0]}], an, TAG + "_noise")
    tot = parse_noise_total(point_log(r.log, 0)) if r.points[0].ok else math.nan
    out = dict(vin=vins, boost=boost, ron=rons, ron_max=rmax, ron_flatness=flat,
               ron_flatness_inverse=inv, ron_min=float(np.min(rons)) if np.all(np.isfinite(rons)) else math.nan,
               noise=tot * 1e6, boost_vcm=boost[i0])
    if trnoise:
        if not (r.points[0].ok and math.isfinite(tot)):
            out["trn"] = dict(error=r.points[0].error or "no .noise total")
        else:
            d = r.points[0]["nz"]
            out["trn"] = trnoise_job(St, c, dict(f=d["frequency"], onoise=d["noise1.onoise_spectrum"],
                                                 inoise=d["noise1.inoise_spectrum"], tot=tot))
    return out


def mc_worst_best(meas) -> tuple[int | None, int | None, float | None]:
    """(worst seed, best seed, best SFDR) of the mc_sfdr row, as the row keeps them in its
    extras (seed, best_seed, best: evas.mcstat's reduction); (None, None, None) for a row
    without them (its pair then fails: no instance to draw)."""
    m = meas.get(("mc_sfdr", "mc"))
    ex = (m.extra or {}) if m is not None and m.valid else {}
    get = lambda k, f: None if ex.get(k) is None else f(ex[k])
    return get("seed", int), get("best_seed", int), get("best", float)


def run_benches(meas, corners=CORNERS) -> dict:
    """Every second bench, at most WORKERS ngspice processes at once:
    {(bench, corner): readings or {"error": ...}}."""
    t0 = time.perf_counter()
    St = _Setup()
    worst, best_seed, _ = mc_worst_best(meas)
    draw = [s for s in dict.fromkeys((worst, best_seed)) if s is not None]
    jobs = {}
    # the longest chain first: tt's static state, its .noise and the two trnoise records
    jobs[("static", "tt")] = lambda: static_job(St, cs.get("tt"), trnoise=True)
    for cn in corners:
        c = cs.get(cn)
        jobs[("sine", cn)] = lambda c=c: sine_job(St, c, S.N_FFT, S.M_FFT)[0]
    mc = cs.mc_corner()
    for s in draw:
        jobs[("mc", s)] = lambda s=s: sine_job(St, mc, S.N_MC, S.M_MC, seeds=[s], tag=TAG + "_mc")[0]
    for cn in corners:
        c = cs.get(cn)
        jobs[("stair", cn)] = lambda c=c: stair_job(St, c)
        if cn != "tt":
            jobs[("static", cn)] = lambda c=c: static_job(St, c)
        jobs[("stress", cn)] = lambda c=c: stress_job(St, c)

    got = pairs.run_jobs(jobs, WORKERS)
    got["mc_draw"] = draw
    got["wall"] = time.perf_counter() - t0
    return got


# ---------------------------------------------------------------- the pairs
UNITS = {"sfdr": "dB", "mc_sfdr": "dB", "ron_max": "Ohm", "ron_flatness": "", "noise": "uV",
         "pedestal": "mV", "droop": "mV", "vgs_max": "V", "trnoise_agreement": "%"}


def _row(meas, p, corner) -> float:
    m = meas.get((p, corner))
    return float(m.value) if (m is not None and m.valid) else math.nan


def _pair(p, corner, row, second, method, signed=False, **extra) -> pairs.Pair:
    tol = pairs.tolerance(BLOCK, p, row, FRAC[p]) if math.isfinite(row) else math.nan
    plants = pairs.standard_plants(row, signed=signed,
                                   **{k: v for k, v in extra.items() if v is not None})
    return pairs.Pair(BLOCK, p, corner, row, float(second), float(tol), UNITS[p], method, plants)


@pairs.register("sh")
def sh_pairs(meas) -> list[pairs.Pair]:
    """One pair per sh row of specs/limits.yaml and corner of the short form (mc_sfdr on
    the Monte Carlo, trnoise_agreement at tt)."""
    return make_pairs(meas, run_benches(meas))


def make_pairs(meas, got: dict, corners=CORNERS) -> list[pairs.Pair]:
    nan = math.nan
    out = []
    g = lambda key: got.get(key) or {"error": "not run"}

    for cn in corners:
        r = _row(meas, "sfdr", cn)
        s = g(("sine", cn))
        sec, edge = s.get("sfdr", nan), s.get("sfdr_track", nan)
        material = math.isfinite(edge) and abs(edge - sec) > EDGE_MATERIAL_DB
        out.append(_pair("sfdr", cn, r, sec,
                         f"pairs_clocked sine N={S.N_FFT} M={S.M_FFT}, {SINE_OPTS}, tmax {SINE_TMAX * 1e9:g} ns, raw points: "
                         f"held = mean over {HOLD_WIN[0]:g}..{HOLD_WIN[1]:g} T, least-squares sine fit + DFT of the "
                         f"residual; swapped edge (track {TRACK_WIN[0]:g}..{TRACK_WIN[1]:g} T) {edge:.2f} dB"
                         + ("" if material else f" (within {EDGE_MATERIAL_DB:g} dB: the figure is blind to it here, not planted)")
                         + (f"; {s['error']}" if s.get("error") else ""),
                         edge=edge if material else None))

    worst, best_seed, best = mc_worst_best(meas)
    r = _row(meas, "mc_sfdr", "mc")
    draw = got.get("mc_draw") or []
    reads = {s: g(("mc", s)).get("sfdr", nan) for s in draw}
    sec = min(reads.values()) if reads and all(math.isfinite(v) for v in reads.values()) else nan
    roles = {worst: "the row's worst", best_seed: "the row's best"}
    txt = ", ".join(f"seed {s} ({roles.get(s, '')}) {v:.2f} dB" for s, v in reads.items()) or "no instance drawn"
    out.append(_pair("mc_sfdr", "mc", r, sec,
                     f"pairs_clocked sine N={S.N_MC} M={S.M_MC} on {cs.mc_corner().name} (mismatch, "
                     f"{cs.mc_corner().vdd:g} V), {SINE_OPTS}, held mean {HOLD_WIN[0]:g}..{HOLD_WIN[1]:g} T, sine fit; "
                     f"the row's worst and best instance drawn again by seed (all 40 exceed 2 min on 2 processes): "
                     f"{txt}; least taken", max=best))

    for cn in corners:
        st = g(("static", cn))
        m_txt = (f"pairs_static: CB's charge in track from a transient of its own (V(tp)-V(bp), mean "
                 f"{BOOST_T['win'][0] * 1e9:g}..{BOOST_T['win'][1] * 1e9:g} ns, {st.get('boost_vcm', nan):.4f} V at "
                 f"vcm), as a DC source across CB; Ron = Re v(vout) for 1 A AC into vout at {FAC:g} Hz, "
                 f"vin ideal, {len(st.get('vin', []))} levels")
        if st.get("error"):
            m_txt += f"; {st['error']}"
        out.append(_pair("ron_max", cn, _row(meas, "ron_max", cn), st.get("ron_max", nan), m_txt,
                         min_for_max=st.get("ron_min")))
        out.append(_pair("ron_flatness", cn, _row(meas, "ron_flatness", cn), st.get("ron_flatness", nan),
                         m_txt + "; max/min", min_over_max=st.get("ron_flatness_inverse")))
        nrow = meas.get(("noise", cn))
        ktc = (nrow.extra or {}).get("ktc_uV", nan) if nrow is not None else nan
        out.append(_pair("noise", cn, _row(meas, "noise", cn), st.get("noise", nan),
                         f"pairs_static .noise v(vout,voutb) {NOISE_SWEEP} in that track state at vcm (the source "
                         f"resistance in series), integrated by ngspice (onoise_total); kT/C of the drawn hold "
                         f"{ktc:.1f} uV" + (f"; {st['error']}" if st.get("error") else "")))

    for cn in corners:
        sa = g(("stair", cn))
        base = (f"pairs_clocked staircase of {STAIR_LEVELS} levels x {STAIR_PER} periods, {STAIR_OPTS}, "
                f"tmax {STAIR_TMAX * 1e9:g} ns, raw points, last two periods of each level"
                + (f"; {sa['error']}" if sa.get("error") else ""))
        r = _row(meas, "pedestal", cn)
        out.append(_pair("pedestal", cn, r, sa.get("pedestal", nan),
                         base + f": held error = mean over {HOLD_WIN[0]:g}..{HOLD_WIN[1]:g} T - level, max - min",
                         sign=-r if math.isfinite(r) else None, edge=sa.get("pedestal_track")))
        out.append(_pair("droop", cn, _row(meas, "droop", cn), sa.get("droop", nan),
                         base + f": |h({DROOP_AT[1]:g} T) - h({DROOP_AT[0]:g} T)|, each h a least-squares quadratic "
                         f"over +-{LOCAL_H:g} T; largest (least {sa.get('droop_least', nan):.4f} mV)",
                         edge=sa.get("droop_track")))

    tn = g(("static", "tt")).get("trn") or {"error": "not run"}
    out.append(_pair(
        "trnoise_agreement", "tt", _row(meas, "trnoise_agreement", "tt"), tn.get("agreement", nan),
        f"pairs_clocked trnoise: the row's seeded record (numpy PCG64 seed {tn.get('seed', '?')}, {S.N_TRN} held "
        f"samples) sized from pairs_static's own .noise ({NOISE_SWEEP}, ngspice total; ENBW x sinc^4 "
        f"{tn.get('enbw_trn', nan) / 1e9:.3f} GHz: e_n {tn.get('e_n', nan) * 1e9:.3f} nV/rtHz, NA "
        f"{tn.get('na', nan) * 1e6:.1f} uV), {TRN_OPTS}, no interp, held = mean over "
        f"{HOLD_WIN[0]:g}..{HOLD_WIN[1]:g} T; rms {tn.get('rms', nan) * 1e6:.1f} uV (raw {tn.get('raw', nan) * 1e6:.1f}, "
        f"quiet run {tn.get('quiet', nan) * 1e6:.1f}) against {g(('static', 'tt')).get('noise', nan):.1f} uV; the same "
        f"record as the row's, so the pair checks the computation, not the record's 6 % scatter"
        + (f"; {tn['error']}" if tn.get("error") else ""),
        quiet_not_removed=tn.get("raw_agreement")))

    for cn in corners:
        ss = g(("stress", cn))
        out.append(_pair("vgs_max", cn, _row(meas, "vgs_max", cn), ss.get("worst", nan),
                         f"pairs_clocked sine and the two DC extremes, tran step {STRESS_STEP * 1e12:g} ps, ngspice "
                         f"meas tran MAX/MIN of every device's Vgs, Vgd, Vds over T..2T; worst {ss.get('who', '')}"
                         + (f"; {ss['error']}" if ss.get("error") else ""),
                         min_over_time=ss.get("min_over_time"), min_over_devices=ss.get("min_over_devices")))
    return out

