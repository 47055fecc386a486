"""Block `sh`: bootstrapped NMOS sample-and-hold, 20 MS/s, 1 pF cap_cmim hold.

Sizing from the spec (size_sh), transistor-level benches in tests/cases/sh/, measured
in Python from ngspice wrdata output:

  bench_dc     Ron vs input (0.3..0.9 V) with the switch held on by its own bootstrap
               (transient: one hold phase charges CB, then track; +/- test current)
               -> ron_max, ron_flatness; also the CB voltage in track (for the noise bench)
  bench_noise  .noise in static track (CB charge state from bench_dc) -> noise (uV rms,
               integrated 1 kHz..100 GHz) and the noise bandwidth used to size trnoise
  bench_tran   coherent sine (N=256, M=127 near Nyquist, 100 Ohm source) -> sfdr, thd,
               sndr; DC levels -> pedestal, droop; short fine-step runs -> vgs_max;
               trnoise run (tt) -> trnoise_agreement; 40-seed mismatch MC at 1.08 V
               (N=64, M=31) -> mc_sfdr.

A point that does not simulate gives value=nan and sim_ok=False (never a pass)."""
from __future__ import annotations

import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ..executor import cores
from .. import ROOT, active, corners as cs, sim, spec as specmod, spectral
from . import Measurement, register

SPEC_FILE = ROOT / "specs" / "sh_20msps.yaml"
REPORT_DIR = ROOT / "reports" / "sh"
K_B = 1.380649e-23

# process constants for the first cut (sg13_lv_nmos, L = 0.13 um), checked by bench_dc:
KPN_EFF = 240e-6        # A/V^2, effective mu*Cox in deep triode incl. series resistance
VTH_MAX = 0.50          # V, switch Vth at the top of the input range (body effect, Vsb 0.9 V)
COX = 15e-15            # F/um^2, gate capacitance density (tox ~ 2.3 nm)
COV = 0.35e-15          # F/um, overlap + fringe per edge
C_CMIM = 1.5e-15        # F/um^2
RON_SWING = 0.17        # body-effect Ron swing over the input range (max/min - 1), hand value
SFDR_MARGIN = 8.0       # dB of design margin on the distortion budget
BOOST_EFF = 0.90        # target V(CB on gate) / VDD: CB >= 9 x the gate-node parasitic
KICK_MAX = 0.04         # V, hold-island kick bound (bottom-plate switch MBP stays off)
CLAMP_W = 4             # um, width of each of the three diode-connected clamp NMOS (L 0.5 um)
DEC_RATIO = 3.0         # vddi decoupling cap / CB
# issue 56, measured over the range (1-40 MS/s, 0.5-4 pF) at the slow and fast corners:
W_SW_MIN_UM = 8         # um, narrowest switch: below it the fixed devices on the gate node
                        # (MI, MZ1, MP3, MP4, MT) outweigh the switch and Ron flattens less
                        # (ron_flatness at slow 1.402 at 1 MS/s 0.5 pF with 2 um, 1.333 at
                        # 1 MS/s 4 pF with 4 um, limit 1.3; 1.277 with 8 um)
MD_MIN_UM = 2           # um, floor of the gate-discharge pair MD/MT (see size_sh)
C_MD_EXTRA = 13e-15     # F per um of MD/MT above the former 1 um floor, in CB's sizing
# kit fact (cornerCAP.lib): cap_cmim area capacitance x0.9 at cap_bcs, x1.1 at cap_wcs
CAP_SCALE = {"cap_typ": 1.0, "cap_bcs": 0.9, "cap_wcs": 1.1}
NOISE_C_MARGIN = 1.10   # hold C above the bare kT/C need at the worst corner: the switches
                        # and clock add to kT/C, measured at slow +1.0 % rms (1 pF, 20 MS/s:
                        # 67.7 uV against 67.0) and +3.0 % rms (2 pF, 10 MS/s: 44.9 against
                        # 43.6); x1.10 in C (5 % rms) keeps the row 2 % out of the 1 % risk band
# issue 56: that noise of the rest of the circuit adds as a fixed voltage, not as a share of
# kT/C, so from about 2 pF (limit near 45 uV) the 10 % above no longer covers it. Measured
# at slow over the range (.noise, drawn hold, 1-40 MS/s, 0.5-4 pF, 100 and 200 Ohm): the
# rms beyond the drawn hold's kT/C is 0-12.4 uV (12.37 at 1 MS/s 1 pF 100 Ohm), and with
# the 10 % alone 3 pF read 37.10 uV against 37 and 4 pF 32.51 against 32 at 1 MS/s.
NOISE_V_EXTRA = 12.5e-6  # V rms, the largest measured extra noise, rounded up
NOISE_X_MARGIN = 1.03    # on the kT/C share of the budget that is left beside it

# record lengths
N_FFT, M_FFT = 256, 127         # tt/slow/fast: fin = 127/256 fs = 9.92 MHz
N_MC, M_MC = 64, 31             # Monte Carlo: fin = 31/64 fs = 9.69 MHz (argued in README)
N_TRN = 128                     # trnoise record (rms of 128 samples: +/- 6 % 1-sigma)
TRN_NT = 199e-12                # trnoise spacing; its sinc^4 roll-off is included in the
                                # sizing. Not a divisor of the clock edges (coincident
                                # breakpoints make ngspice abort with timestep too small)
MC_SEEDS = None                 # filled from specs/corners.yaml (seed .. seed+n_ci-1)


def noise_limit(spec) -> float:
    """The sh.noise row's limit for this spec (V rms): the table's rule, the brief's kT/C of
    the spec's hold capacitor at 27 C (1 pF: 64 uV), held at every corner."""
    from .. import speclimits
    rows, _ = speclimits.rows_for(spec)
    row = next(r for r in rows if r.parameter == "noise")
    return row.max * 1e-6


def hold_cap_for_noise(spec, v_lim: float) -> tuple[float, str]:
    """(drawn hold capacitance, worst corner): kT/C <= v_lim at every corner of the full
    form (specs/corners.yaml), each corner's temperature and cap_cmim scale (cap_wcs is 1.1 x: the hot slow
    corner, 85 C, needs C_nom >= kB T / (1.1 v_lim^2)), times NOISE_C_MARGIN; never below the
    spec's own hold capacitance. Nor below the need with the rest of the circuit's noise,
    NOISE_V_EXTRA, taken out of the budget first (kT/C <= v_lim^2 - V_EXTRA^2, with
    NOISE_X_MARGIN): that one sets the hold from about 2 pF up (issue 56)."""
    need, need_x, worst = 0.0, 0.0, "tt"
    room = v_lim ** 2 - NOISE_V_EXTRA ** 2      # > 0: the range's 4 pF gives 32 uV
    for c in cs.form("full"):
        cn = K_B * (c.temp + 273.15) / (CAP_SCALE[c.cap] * v_lim ** 2)
        if cn > need:
            need, worst = cn, c.name
        need_x = max(need_x, K_B * (c.temp + 273.15) / (CAP_SCALE[c.cap] * room))
    return max(spec.hold_cap, need * NOISE_C_MARGIN, need_x * NOISE_X_MARGIN), worst


def size_sh(spec=None) -> dict:
    """Device sizes from the S/H spec. Returns dict(sz=template sizes, why=derivation).
    The switch, bootstrap and clock are sized for the spec's hold capacitance; the hold
    capacitor itself is drawn for the noise row (hold_cap_for_noise)."""
    spec = spec or active.spec_for("sh")
    fs, C, Rs = spec.sample_rate, spec.hold_cap, spec.source_impedance
    vdd_min = spec.supply.vdd_floor
    T = 1.0 / fs
    nbits = math.ceil((spec.sfdr - 1.76) / 6.02) + 1            # 11 b for 60 dB
    tau_max = 0.45 * T / (nbits * math.log(2))                   # settle in 0.45 T
    ron_settle = tau_max / C - Rs
    # distortion: held error from a signal-dependent Ron at fin ~ fs/2,
    # HD ~ 0.5 * w * C * dRon with dRon = RON_SWING * Ron
    w_in = 2 * math.pi * 0.5 * fs
    hd = 10 ** (-(spec.sfdr + SFDR_MARGIN) / 20)
    ron_dist = hd / (0.5 * w_in * C * RON_SWING)
    ron = min(ron_settle, ron_dist)
    # switch width at the supply floor, worst (top) input
    l_sw = 0.13e-6
    vov = BOOST_EFF * vdd_min - VTH_MAX
    w_sw_ron = math.ceil(l_sw * 1e6 / (KPN_EFF * ron * vov) / 2) * 2     # even um (ng=4)
    w_sw_um = max(W_SW_MIN_UM, w_sw_ron)
    # gate-node parasitic: switch gate + MI/MZ1 gates + MP3 gate + MP8/MT junctions
    c_gate = w_sw_um * l_sw * 1e6 * COX + 2 * w_sw_um * COV
    c_par = 1.6 * c_gate + 20e-15
    w_drv = max(2, round(w_sw_um / 4))       # MP8, MBP: slew in < 0.5 ns
    # MD/MT at their 2 um floor (w_drv 2-3) drain more of CB than the 1 um the 20 fF
    # allowance held, while MP8 lifts the gate at the start of track (V(CB) at slow 0.937
    # -> 0.896 V at 5 MS/s 2 pF, ron_flatness 1.275 -> 1.318): C_MD_EXTRA per um of the
    # extra width restores it (1.277)
    w_md_um = max(MD_MIN_UM, w_drv // 2)
    c_par += C_MD_EXTRA * (w_md_um - max(1, w_drv // 2))
    cb = BOOST_EFF / (1 - BOOST_EFF) * c_par
    cb_side = math.ceil(math.sqrt(cb / C_CMIM) * 2) / 2                  # um, 0.5 um grid
    v_lim = noise_limit(spec)
    c_hold, c_worst = hold_cap_for_noise(spec, v_lim)
    ch_side = math.ceil(math.sqrt(c_hold / C_CMIM) * 10) / 10            # 0.1 um grid, up
    um = 1e-6
    # bottom-plate sampling: MBP (w_drv) opens first and sets the sampling instant; MS's gate
    # then falls with the capacitor floating as one island (vout, voutb). The overlap charge
    # it pulls off the island, q_ov = W COV (vin_max + VTH_MAX), moves the island by
    # q_ov / CX: CX holds that kick to KICK_MAX so MBP never conducts (voutb > -KICK_MAX)
    q_ov = w_sw_um * COV * (spec.input_max + VTH_MAX)
    cx_side = math.ceil(math.sqrt(q_ov / KICK_MAX / C_CMIM) * 2) / 2
    # CC (from the gate-discharge phase to vout) returns the constant part of that charge:
    # CC vdd_floor = W COV (vin_max + BOOST_EFF vdd_floor), rounded up (over-cancelled:
    # voutb sits at or above ground in hold)
    cc = w_sw_um * COV * (spec.input_max + BOOST_EFF * vdd_min) / vdd_min
    cc_side = math.ceil(math.sqrt(cc / C_CMIM) * 2) / 2
    # CC's driver (phi1bd) runs on vddi, and its rising edge meets vddi dipped by the top
    # plate's recharge (about 0.1 V at tt, 40 mV lower still at rest than vdd): one more
    # 0.5 um grid step of length restores the compensation measured with a vdd-driven CC
    # (tt hold-island kick -36.6 mV, 3 x 3 um would give -42 mV, over KICK_MAX)
    cc_len = cc_side + 0.5
    # internal supply vddi (every device of the cell; reliability, issue 18 item 4): the fast
    # corner's supply is the lv rating (1.32 V) itself and the nodes held at a rail are kicked
    # 20-50 mV past it, so the cell's swings are kept VDD_MARGIN inside the rails there. The
    # clamp (three diode-connected NMOS, CLAMP_W / 0.5 um) conducts about 20 uA at 1.26 V
    # (ff, -40 C) and about 4 uA at 1.06 V (ss, 85 C): through the rppd XRV (1 x 6 um,
    # 1.4-1.7 kOhm) with the cell's own load (about 16 uA), vddi sits 40-60 mV below vdd
    # at 1.32 V and the load drop (20-30 mV) below it at 1.08 V. The decoupling cap is
    # DEC_RATIO x CB: it carries the top plate's recharge at the start of hold
    # (CB dV(CB), 0.1-0.2 pC) and the clock edges, and R C_dec (about 4 ns) is short
    # against the half period, so CB ends each hold charged to the quiet vddi.
    c_dec_side = math.ceil(math.sqrt(DEC_RATIO * cb_side ** 2) * 2) / 2
    sz = dict(w_sw=w_sw_um * um, l_sw=l_sw, ng_sw=4,
              r_w=1 * um, r_l=6 * um, c_dec=float(f"{c_dec_side:g}e-6"), w_cl=CLAMP_W * um, l_cl=0.5 * um,
              # XPU: weak always-on pull-up of x1 (0.15/4 um, a few uA): x1 sits a few mV
              # above ground while the external clock (at vdd's level) is high
              w_pu=0.15 * um, l_pu=4 * um,
              cb_w=cb_side * um, cb_l=cb_side * um, ch_w=float(f"{ch_side:g}e-6"), ch_l=float(f"{ch_side:g}e-6"),
              # MI2 (phi1) supplies bp while the gate still rises at the start of track
              # (1 um: bp stays above -20 mV once MB1 lets go)
              w_mp8=w_drv * um, w_mi=1 * um, w_mi2=1 * um, mz3_src="bp",
              # MZ3 (gate phi1) 1 um: its overlap to bp couples the fall of bp at the start
              # of hold into phi1 (phi1 went 40 mV below ground with 4 um); MZ1 keeps 4 um
              w_mp3=2 * um, w_mp4=0.5 * um, l_mp4=0.13 * um, w_mz3=1 * um, w_mz1=4 * um,
              # MD/MT: the gate falls after the sample, so no speed is needed; a small MD
              # couples less into g when it switches. At least 2 um: MD/MT hold g at
              # ground while the top plate falls to vddi at the start of hold, and with
              # 1 um (w_drv 2, switches up to 12 um) g went to -38 mV at fast, so the
              # gate-to-top-plate pair (MP3 gd, MP4 gs, MP8 ds) read 1.3210-1.3216 V over
              # the 1.32 V rating at 2:4, 5:2, 10:1 and 20:0.5 MS/s:pF (issue 56); with
              # 2 um g stays above -24 mV and the pair at or below 1.3064 V over the range
              w_md=w_md_um * um, md_gate="phi1bd",
              # MB1 holds bp while the gate takes its charge from CB (dip I R below 20 mV)
              w_mb1=3 * w_drv * um, mb1_gate="phi1bd", l_dly=0.13 * um,
              # MBP carries the hold capacitor's recharge current at the start of track:
              # voutb dips by dV Rbp / (Rs + Ron + Rbp) below ground with phi1 at vdd on its
              # gate (|Vgd| = vdd + dip). 3 w_drv: the dip 86 -> 31 mV at fast (wider still
              # costs SFDR: 16 um lost 3-5 dB)
              w_bp=3 * w_drv * um, cx_w=cx_side * um, cx_l=cx_side * um,
              cc_w=cc_side * um, cc_l=cc_len * um,
              wn_log=0.5 * um, wp_log=1 * um, wn_buf=2 * um, wp_buf=4 * um,
              # edge control (cap_cmim squares to vss): the Miller kick of an edge through
              # Cgd (~0.5 fF for the 0.5/1 um inverter) is Cgd dV / C(node): x1 gets 96 fF
              # (the ideal clk edge kicks it ~7 mV), phi1/phi1b/phi1d 24 fF each (slower
              # edges into the next stage). phi1d stays light: a slower phi1bd lengthens
              # the overlap of MD with the gate lift and lowers V(CB) (7 um cost 0.15 V)
              c_x1=8 * um, c_buf=4 * um, c_dly=4 * um)
    why = dict(nbits=nbits, tau_max_s=tau_max, ron_settle_ohm=ron_settle,
               ron_distortion_ohm=ron_dist, ron_target_ohm=ron, vov_floor_V=vov,
               w_sw_um=w_sw_um, w_sw_ron_um=w_sw_ron, c_gate_F=c_gate, c_par_F=c_par, cb_F=cb_side ** 2 * C_CMIM,
               cb_ratio=cb_side ** 2 * C_CMIM / c_par, ch_F=ch_side ** 2 * C_CMIM,
               q_ov_C=q_ov, cx_F=cx_side ** 2 * C_CMIM, cc_F=cc_side * cc_len * C_CMIM,
               c_dec_F=c_dec_side ** 2 * C_CMIM,
               noise_limit_uV=v_lim * 1e6, hold_cap_need_F=c_hold, noise_worst_corner=c_worst,
               fs=fs, C=C, Rs=Rs, vin_min=spec.input_min, vin_max=spec.input_max)
    return dict(sz=sz, why=why)


# ----------------------------------------------------------------------------- helpers

def _ctx(c, sz, **kw):
    return dict(corner=c, corner_libs=sim.lib_lines(c), sz=sz, static_boost=None, **kw)


def render_subckt(sz) -> str:
    """The S/H block's subckt `sh` at sizes sz (only transistors and kit devices)."""
    return sim.render("sh/sh.subckt.j2", sz=sz)


def _devices(sz) -> list[tuple[str, str, str, str, str]]:
    """(name, d, g, s, b) of every MOS in the rendered subckt."""
    txt = render_subckt(sz)
    out = []
    for line in txt.splitlines():
        f = line.split()
        if f and f[0].upper().startswith("X") and len(f) > 5 and f[5].startswith("sg13_lv"):
            out.append((f[0], f[1], f[2], f[3], f[4]))
    return out


PINS = {"vin": "v(vin)", "vout": "v(vout)", "voutb": "v(voutb)", "clk": "v(clk)", "vdd": "v(vdd)", "vss": None}


def _vec(node):
    return PINS[node] if node in PINS else f"v(xsh.{node})"


def stress(data: dict, devs, mask=None) -> tuple[float, str]:
    """Worst |Vgs|, |Vgd|, |Vds| over time and devices -> (value, 'device:which').
    mask: optional boolean array selecting the time points considered."""
    def v(n):
        k = _vec(n)
        x = np.zeros_like(data["time"]) if k is None else data[k]
        return x if mask is None else x[mask]
    worst, who = 0.0, ""
    for name, d, g, s, b in devs:
        for lab, a, other in (("gs", g, s), ("gd", g, d), ("ds", d, s)):
            x = float(np.max(np.abs(v(a) - v(other))))
            if x > worst:
                worst, who = x, f"{name}:{lab}"
    return worst, who


def tran_data(pt, tstop, name="tr"):
    """The transient data of a point, or None if the point failed or the run stopped
    before tstop (ngspice writes the partial vectors of an aborted transient).

    A run that reached tstop may end one output step short of it: with `interp` ngspice
    writes the points k·tstep, and at tstop/tstep a whole number the last one can fall to
    rounding (40 MS/s: 2640 points ending at 1.649375 of 1.65 us; issue 43 read that as
    a stopped run, and all 40 MC instances of the 40 MS/s S/H as failed). So the end is
    held to within one step of the written grid, its last interval."""
    if not pt.ok or name not in pt.data:
        return None
    d = pt.data[name]
    t = d["time"]
    step = float(t[-1] - t[-2]) if len(t) >= 2 else 0.0
    if len(t) < 2 or t[-1] < tstop * (1 - 1e-6) - 1.001 * step:
        pt.ok = False
        pt.error = pt.error or f"transient stopped at {d['time'][-1]:.4g} s of {tstop:.4g} s"
        return None
    return d


OUT_SAVE = ["v(vout)", "v(voutb)"]


def vdiff(d):
    """The held voltage: across the hold capacitor, v(vout) - v(voutb) (bottom-plate
    sampling: voutb floats in hold)."""
    return d["v(vout)"] - d["v(voutb)"]


def held(t, v, T, n, t0, frac=0.95):
    """Held value at t0 + k T + frac T for k = 0..n-1 (interpolated output grid)."""
    tk = t0 + np.arange(n) * T + frac * T
    return np.interp(tk, t, v)


def _tran_cmd(T, n_per, tmax, step_div=40):
    return f"tran {T / step_div:.6g} {n_per * T:.6g} 0 {tmax:.6g}"


SETTLE = 2   # clock periods discarded at the start of every transient


def sine_points(c, fs, n, m, spec):
    vcm = 0.5 * (spec.input_min + spec.input_max)
    amp = 0.5 * (spec.input_max - spec.input_min)
    return dict(fs=fs, fin=m / n * fs, amp=amp, vcm=vcm)


def run_sine(corners, sz, spec, n, m, tag, seeds=None,
             tmax=0.5e-9, jobs=None, retry: int = 2):
    """Coherent sine -> {corner: (coherent-dict or None, PointResult list)}.
    A point whose transient aborts (ngspice 'timestep too small', seen where a clock edge
    meets a time-step boundary) is run again with a 0.6x maximum step, at most `retry`
    times (0.3 and 0.18 ns; the 2 pF, 10 MS/s example at fast converged only at 0.18 ns);
    if that fails too it stays a failed point (value None)."""
    fs = spec.sample_rate
    T = 1 / fs
    p = sine_points(None, fs, n, m, spec)

    def net(c):
        return sim.render("sh/bench_tran.cir.j2", **_ctx(c, sz, tedge=50e-12,
                          trnoise=None, rs=spec.source_impedance,
                          options="method=gear reltol=1e-3 interp", **p))
    an = [sim.Analysis(_tran_cmd(T, n + SETTLE, tmax), OUT_SAVE, "tr")]
    pts = [{}] if seeds is None else [{} for _ in seeds]
    out = {}
    if seeds is None:
        res = sim.run_corners(corners, net, pts, an, tag=tag, jobs=jobs)
    else:   # one corner, seeds split over up to four processes (the cores there are)
        c = corners[0]
        nj = max(1, min(4, cores(), len(seeds)))
        size = -(-len(seeds) // nj)
        chunks = [seeds[i:i + size] for i in range(0, len(seeds), size)]
        with ThreadPoolExecutor(max_workers=len(chunks)) as ex:
            parts = list(ex.map(lambda s: sim.run_batch(c, net(c), [{} for _ in s], an,
                                                        tag=tag, seeds=s), chunks))
        res = {c.name: parts}
    for name, r in res.items():
        rs = r if isinstance(r, list) else [r]
        vals = []
        for br in rs:
            for pt in br.points:
                d = tran_data(pt, (n + SETTLE) * T)
                if d is None:
                    vals.append((None, pt))
                    continue
                y = held(d["time"], vdiff(d), T, n, SETTLE * T)
                vals.append((spectral.coherent(y, m), pt))
        out[name] = vals
    if retry:
        for c in corners:
            bad = [i for i, (r, _) in enumerate(out.get(c.name, [])) if r is None]
            if not bad:
                continue
            again = run_sine([c], sz, spec, n, m, tag + "_retry",
                             None if seeds is None else [seeds[i] for i in bad],
                             tmax * 0.6, jobs, retry=retry - 1)[c.name]
            for i, v in zip(bad, again):
                if v[0] is not None and not v[1].error:
                    v[1].error = f"retried with tmax {tmax * 0.6:.3g} s"
                out[c.name][i] = v
    return out


# ----------------------------------------------------------------------------- runner

def _m(param, c, val, unit, ok=True, note="", **extra):
    if not ok or val is None or (isinstance(val, float) and math.isnan(val)):
        return Measurement("sh", param, c, float("nan"), unit, False, note, extra)
    return Measurement("sh", param, c, float(val), unit, True, note, extra)


def run_all(corners, mc=True, trnoise=True, plot=True, n_mc=None,
            sz=None) -> list[Measurement]:
    spec = active.spec_for("sh")
    sz = sz or size_sh(spec)["sz"]
    fs = spec.sample_rate
    T = 1 / fs
    Rs = spec.source_impedance
    vcm = 0.5 * (spec.input_min + spec.input_max)
    out: list[Measurement] = []
    devs = _devices(sz)

    # ---- bench_dc: Ron vs input; bench_noise: .noise in static track ----
    rows, boost = run_ron(corners, sz, spec)
    out += rows
    rows, noise_res = run_noise(corners, sz, spec, boost)
    out += rows

    # ---- bench_tran: coherent sine ----
    sine = run_sine(corners, sz, spec, N_FFT, M_FFT, "sh_tran")
    for c in corners:
        (res, p), = sine[c.name]
        if res is None or not math.isfinite(res["sfdr"]):
            out.append(_m("sfdr", c.name, None, "dB", False, p.error))
            continue
        note = (f"N={N_FFT} M={M_FFT} fin={M_FFT / N_FFT * fs / 1e6:.3f} MHz; THD {res['thd']:.1f} dB "
                f"({res['thd_pct']:.3f} %), SNDR {res['sndr']:.1f} dB, spur bin {res['spur_bin']}")
        out.append(_m("sfdr", c.name, res["sfdr"], "dB", True, note, thd_db=res["thd"],
                      sndr_db=res["sndr"], thd_pct=res["thd_pct"]))
        if plot and c.name == "tt":
            _plot(res, fs, N_FFT, M_FFT, c.name)

    # ---- bench_tran: DC levels (pedestal, droop) and fine-step runs (device stress) ----
    levels = list(np.round(np.linspace(spec.input_min, spec.input_max, 7), 4))
    n_lv = 4

    def net_lv(c):
        return sim.render("sh/bench_tran.cir.j2", **_ctx(c, sz, tedge=50e-12, trnoise=None,
                          rs=Rs, options="method=gear reltol=1e-4 interp",
                          fs=fs, fin=M_FFT / N_FFT * fs, amp=0.0, vcm=vcm))
    an_lv = [sim.Analysis(_tran_cmd(T, n_lv, 0.1e-9, 200), OUT_SAVE, "tr")]
    res_lv = sim.run_corners(corners, net_lv, [{"vcm": v} for v in levels], an_lv, tag="sh_levels")
    for c in corners:
        r = res_lv[c.name]
        for p in r.points:
            tran_data(p, n_lv * T)
        if not all(p.ok for p in r.points):
            bad = next(p for p in r.points if not p.ok)
            out.append(_m("pedestal", c.name, None, "mV", False, bad.error))
            out.append(_m("droop", c.name, None, "mV", False, bad.error))
            continue
        errs, droops = [], []
        for p, v in zip(r.points, levels):
            d = p["tr"]
            t0 = (n_lv - 2) * T
            h_end = held(d["time"], vdiff(d), T, 2, t0, 0.95)
            h_beg = held(d["time"], vdiff(d), T, 2, t0, 0.56)
            errs.append(float(np.mean(h_end)) - v)
            droops.append(float(np.max(np.abs(h_end - h_beg))))
        errs = np.array(errs)
        lin = np.polyfit(levels, errs, 1)
        resid = errs - np.polyval(lin, levels)
        note = (f"gain part {lin[0] * 1e3:.2f} mV/V, residual after a line "
                f"{(resid.max() - resid.min()) * 1e3:.2f} mV p-p; ") + "held error (mV) vs vin: " + " ".join(f"{v:.2f}:{e * 1e3:.2f}" for v, e in zip(levels, errs))
        out.append(_m("pedestal", c.name, (errs.max() - errs.min()) * 1e3, "mV", True,
                      note + f"; mean {errs.mean() * 1e3:.2f} mV", errors_mV=(errs * 1e3).tolist()))
        out.append(_m("droop", c.name, max(droops) * 1e3, "mV", True,
                      f"hold 0.56T->0.95T, worst over {len(levels)} levels"))

    # device stress: sine at full amplitude and the DC extremes, 10 ps steps. The raw
    # worst |Vgs|/|Vgd|/|Vds| of every device, as the oxide sees it, at every corner
    # (the fast corner's 1.32 V supply included: nothing is subtracted).
    vdd_of = {c.name: c.vdd for c in corners}
    for c, (val, who, err) in run_stress(corners, sz, spec).items():
        note = err or f"raw worst {val:.3f} V at vdd {vdd_of[c]:.2f} V, transient {who}"
        out.append(_m("vgs_max", c, val, "V", err == "", note, raw_V=val))

    # ---- trnoise vs .noise (tt) ----
    if trnoise:
        tt = [c for c in corners if c.name == "tt"]
        if tt and "tt" in noise_res:
            out.append(_trnoise(tt[0], sz, spec, noise_res["tt"]))
        elif tt:
            out.append(_m("trnoise_agreement", "tt", None, "%", False, "no .noise result"))

    # ---- Monte Carlo: mismatch at 1.08 V, 40 fixed seeds ----
    if mc:
        out.append(run_mc(sz, spec, n_mc))
    return out


def run_ron(corners, sz, spec, vins=None) -> tuple[list[Measurement], dict]:
    """bench_dc: Ron against the input (rows ron_max, ron_flatness) and the bootstrap's
    held gate-to-source voltage at mid input per corner, which the noise bench holds."""
    vcm = 0.5 * (spec.input_min + spec.input_max)
    out: list[Measurement] = []
    if vins is None:
        vins = list(np.round(np.arange(spec.input_min, spec.input_max + 1e-9, 0.05), 4))
    itest, t_hold, t1, t2, tend = 20e-6, 25e-9, 60e-9, 110e-9, 160e-9

    def net_dc(c):
        return sim.render("sh/bench_dc.cir.j2", **_ctx(c, sz, vin=vcm, itest=itest,
                          t_hold=t_hold, tedge=50e-12, t1=t1, t2=t2))
    an_dc = [sim.Analysis(f"tran 0.5n {tend:.6g} 0 0.2n",
                          ["v(vin)", "v(vout)", "v(xsh.tp)", "v(xsh.bp)"], "tr")]
    res_dc = sim.run_corners(corners, net_dc, [{"vin": v} for v in vins], an_dc, tag="sh_dc")
    boost = {}
    for c in corners:
        r = res_dc[c.name]
        rons = []
        for p in r.points:
            d = tran_data(p, tend)
            if d is None:
                rons.append(math.nan)
                continue
            dv = d["v(vin)"] - d["v(vout)"]
            a = np.interp(t2 - 5e-9, d["time"], dv)
            b = np.interp(tend - 5e-9, d["time"], dv)
            rons.append((a - b) / (2 * itest))
            if abs(p.params["vin"] - vcm) < 1e-6:
                boost[c.name] = float(np.interp(t2, d["time"], d["v(xsh.tp)"] - d["v(xsh.bp)"]))
        rons = np.array(rons)
        ok = all(p.ok for p in r.points) and bool(np.all(np.isfinite(rons))) and bool(np.all(rons > 0))
        note = "Ron(vin) " + " ".join(f"{v:.2f}:{x:.1f}" for v, x in zip(vins, rons))
        out.append(_m("ron_max", c.name, float(np.max(rons)) if ok else None, "Ohm", ok, note,
                      vin=vins, ron=rons.tolist()))
        out.append(_m("ron_flatness", c.name, float(np.max(rons) / np.min(rons)) if ok else None,
                      "", ok, note))
    return out, boost


def run_noise(corners, sz, spec, boost) -> tuple[list[Measurement], dict]:
    """bench_noise: .noise in static track at mid input (row noise), with each corner's
    held boost from run_ron."""
    Rs = spec.source_impedance
    vcm = 0.5 * (spec.input_min + spec.input_max)
    out: list[Measurement] = []
    noise_res = {}

    def net_nz(c):
        ctx = _ctx(c, sz, vcm=vcm, rs=Rs)
        ctx["static_boost"] = boost.get(c.name, c.vdd)
        return sim.render("sh/bench_noise.cir.j2", **ctx)
    an_nz = [sim.Analysis("noise v(vout,voutb) vsig dec 40 1e3 1e11",
                          ["noise1.onoise_spectrum", "noise1.inoise_spectrum"], "nz")]
    nz_corners = [c for c in corners if c.name in boost]
    res_nz = sim.run_corners(nz_corners, net_nz, [{}], an_nz, tag="sh_noise") if nz_corners else {}
    for c in corners:
        r = res_nz.get(c.name)
        p = r.points[0] if r else None
        if p is None or not p.ok:
            out.append(_m("noise", c.name, None, "uV", False, p.error if p else "no boost state"))
            continue
        d = p["nz"]
        f, on, inn = d["frequency"], d["noise1.onoise_spectrum"], d["noise1.inoise_spectrum"]
        tot = float(np.sqrt(np.trapezoid(on ** 2, f)))
        enbw = float(np.trapezoid((on / inn) ** 2, f))        # integral of |H|^2 df
        c_drawn = sz["ch_w"] * sz["ch_l"] * 1e12 * C_CMIM * CAP_SCALE[c.cap]
        ktc = math.sqrt(K_B * (c.temp + 273.15) / c_drawn)
        h2 = (on / inn) ** 2
        # trnoise (linear interpolation of white samples every NT): one-sided PSD
        # 2 NA^2 NT sinc^4(f NT); integral of sinc^4 * |H|^2 for the sizing
        enbw_trn = float(np.trapezoid(h2 * np.sinc(f * TRN_NT) ** 4, f))
        noise_res[c.name] = dict(tot=tot, enbw=enbw, enbw_trn=enbw_trn, ktc=ktc)
        out.append(_m("noise", c.name, tot * 1e6, "uV", True,
                      f"kT/C {ktc * 1e6:.1f} uV at {c.temp:g} C of the drawn hold {c_drawn * 1e12:.3f} pF "
                      f"({c.cap}); ENBW {enbw / 1e9:.3f} GHz",
                      ktc_uV=ktc * 1e6, enbw_hz=enbw))
    return out, noise_res


def run_stress(corners, sz, spec) -> dict:
    """Worst |Vgs|/|Vgd|/|Vds| of every device: {corner: (value, 'device:gs|gd|ds', error)}."""
    fs = spec.sample_rate
    T = 1 / fs
    devs = _devices(sz)
    nodes = sorted({n for dv in devs for n in dv[1:]})
    save = sorted({_vec(n) for n in nodes if _vec(n)})
    ps = sine_points(None, fs, N_FFT, M_FFT, spec)

    def net(c):
        return sim.render("sh/bench_tran.cir.j2", **_ctx(c, sz, tedge=50e-12, trnoise=None,
                          rs=spec.source_impedance, options="method=gear reltol=1e-4", **ps))
    an = [sim.Analysis(f"tran 20p {2 * T:.6g} {T:.6g} 20p", save, "tr")]
    pts = [{"amp": ps["amp"]}, {"amp": 0.0, "vcm": spec.input_max},
           {"amp": 0.0, "vcm": spec.input_min}]
    res = sim.run_corners(corners, net, pts, an, tag="sh_stress")
    out = {}
    for c in corners:
        r = res[c.name]
        ds = [tran_data(p, 2 * T) for p in r.points]
        if any(d is None for d in ds):
            bad = next(p for p in r.points if not p.ok)
            out[c.name] = (None, "", bad.error or "stress run failed")
            continue
        worst = max(stress(d, devs) for d in ds)
        # settled levels: the same, excluding 2 ns after every clock edge (for the record)
        def settled(d):
            ph = np.mod(d["time"], T / 2)
            return stress(d, devs, mask=ph > 2e-9)
        st = max(settled(d) for d in ds)
        out[c.name] = (worst[0], f"{worst[1]}; settled (>2 ns after the clock edges) "
                       f"{st[0]:.3f} V at {st[1]}", "")
    return out


def _trnoise(c, sz, spec, nz) -> Measurement:
    """White noise source in series with the input, sized so that its output rms through
    the track-mode transfer |H|^2 of the .noise run equals the .noise rms; the sampled rms
    of the held values (DC input, N_TRN samples) is compared with the .noise rms.
    (Transient analysis has no device noise: the source stands for all of it.)"""
    fs = spec.sample_rate
    T = 1 / fs
    e_n = nz["tot"] / math.sqrt(nz["enbw_trn"])   # low-frequency density of the source
    na = e_n / math.sqrt(2 * TRN_NT)              # trnoise: one-sided PSD = 2 NT NA^2
    vcm = 0.5 * (spec.input_min + spec.input_max)
    tstop = (N_TRN + SETTLE) * T
    seed = trn_seed()
    g = noise_samples(seed, int(tstop / TRN_NT) + 2)

    def net(scale):
        return sim.render("sh/bench_tran.cir.j2", **_ctx(c, sz, tedge=50e-12,
                          trnoise=dict(pwl=pwl_text(g * scale, TRN_NT), nt=f"{TRN_NT:.6g}",
                                       density=f"{e_n:.4g}", seed=seed),
                          rs=spec.source_impedance, options="method=gear reltol=1e-4 interp",
                          fs=fs, fin=1e6, amp=0.0, vcm=vcm))
    an = [sim.Analysis(_tran_cmd(T, N_TRN + SETTLE, TRN_NT), OUT_SAVE, "tr")]
    # point 0 with the noise source, point 1 the same deck with the samples zero: the
    # scatter of the noiseless held values (time-step pattern, clock feed-through) is
    # removed in quadrature
    with ThreadPoolExecutor(max_workers=2) as ex:
        rs = list(ex.map(lambda v: sim.run_batch(c, net(v), [{}], an, tag="sh_trnoise"), (na, 0.0)))
    ys = []
    for p in (rs[0].points[0], rs[1].points[0]):
        d = tran_data(p, (N_TRN + SETTLE) * T)
        if d is None:
            return _m("trnoise_agreement", c.name, None, "%", False, p.error)
        ys.append(held(d["time"], vdiff(d), T, N_TRN, SETTLE * T))
    rms_raw, rms0 = (float(np.std(y, ddof=1)) for y in ys)
    rms = math.sqrt(max(rms_raw ** 2 - rms0 ** 2, 0.0))
    agree = 100 * abs(rms - nz["tot"]) / nz["tot"]
    return _m("trnoise_agreement", c.name, agree, "%", True,
              f"sampled rms {rms * 1e6:.1f} uV ({N_TRN} samples; raw {rms_raw * 1e6:.1f}, "
              f"noiseless scatter {rms0 * 1e6:.1f}) vs .noise {nz['tot'] * 1e6:.1f} uV; "
              f"e_n {e_n * 1e9:.3f} nV/rtHz, NA {na * 1e6:.1f} uV, NT {TRN_NT * 1e12:.0f} ps, seed {seed}",
              trnoise_rms_uV=rms * 1e6, noise_uV=nz["tot"] * 1e6)


def trn_seed() -> int:
    """The noise record's seed: the one seed of specs/corners.yaml (monte_carlo.seed)."""
    return int(cs.monte_carlo()["seed"])


def noise_samples(seed: int, n: int) -> np.ndarray:
    """n unit Gaussian samples from numpy's PCG64 at `seed`: the same on any machine."""
    return np.random.default_rng(seed).standard_normal(n)


def pwl_text(values, dt: float, per_line: int = 8) -> str:
    """PWL(...) body for samples `values` every `dt` s (continuation lines)."""
    pairs = [f"{i * dt:.6e} {v:.6e}" for i, v in enumerate(values)]
    return "\n".join("+ " + " ".join(pairs[i:i + per_line]) for i in range(0, len(pairs), per_line))


def mc_seeds(n=None):
    m = cs.monte_carlo()
    n = n or int(m["n_ci"])
    return [int(m["seed"]) + i for i in range(n)]


# `make yield BLOCK=sh`: figure -> (limits parameter, unit)
MC_FIGURES = {"sfdr": ("mc_sfdr", "dB")}


def mc_figures(seeds) -> list[dict]:
    """One record per mismatch instance at 1.08 V: {seed, ok, sfdr (dB, N_MC/M_MC record)}."""
    spec = active.spec_for("sh")
    sz = size_sh(spec)["sz"]
    res = run_sine([cs.mc_corner()], sz, spec, N_MC, M_MC, "sh_yield", seeds=list(seeds))
    recs = []
    for s, (r, p) in zip(seeds, next(iter(res.values()))):
        ok = r is not None and math.isfinite(r["sfdr"])
        recs.append(dict(seed=int(s), ok=ok, sfdr=float(r["sfdr"]) if ok else math.nan,
                         **({} if ok else {"error": p.error, "sim_failed": r is None})))
    return recs


def run_mc(sz, spec, n=None) -> Measurement:
    """mc_sfdr: the worst of the mismatch instances by the row's own limit (evas.mcstat:
    the least SFDR under a lower limit), void unless the instances differ and the corner's
    draw probe reads the kit's mismatch at these seeds."""
    c = cs.mc_corner()
    seeds = mc_seeds(n)
    res = run_sine([c], sz, spec, N_MC, M_MC, "sh_mc", seeds=seeds)[c.name]
    vals = [r["sfdr"] if r is not None else math.nan for r, _ in res]
    return mc_row(vals, seeds, c)


def mc_row(vals, seeds, c) -> Measurement:
    """The mc_sfdr row from the instances' SFDRs (dB, in seed order)."""
    from .. import mcstat
    nbad = sum(1 for v in vals if not math.isfinite(v))
    if nbad:
        return _m("mc_sfdr", "mc", None, "dB", False, f"{nbad}/{len(vals)} MC runs failed")
    a = np.array(vals)
    w = mcstat.judge_row("sh", "mc_sfdr", a, c, seeds)
    m = _m("mc_sfdr", "mc", w["value"], "dB", True,
           f"{len(a)} seeds from {seeds[0]}, {c.mos}/{c.res}/{c.cap} {c.vdd} V: "
           f"worst {w['value']:.1f} (seed {seeds[w['index']]}), best {w['best']:.1f}, "
           f"mean {a.mean():.1f} sd {a.std():.2f} dB (N={N_MC}, M={M_MC})",
           sfdr_all=a.tolist(), seed=int(seeds[w["index"]]), best=w["best"],
           best_seed=int(seeds[w["best_index"]]), draw_probe=w["probe"])
    m.void = w["void"]
    return m


def _plot(res, fs, n, m, corner):
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except Exception:
        return
    out = active.reports_dir("sh")
    out.mkdir(parents=True, exist_ok=True)
    f = np.arange(n // 2 + 1) / n * fs / 1e6
    fig, ax = plt.subplots(figsize=(5, 2.8), dpi=80)
    sp = np.array(res["spectrum_db"], dtype=float)
    sp[0] = -200.0                       # DC (the 0.6 V common mode) is not a spur
    ax.stem(f, sp, basefmt=" ", markerfmt=" ", bottom=-140)
    ax.set_ylim(-140, 5)
    ax.set_xlabel("frequency (MHz)")
    ax.set_ylabel("dBc")
    ax.set_title(f"S/H held samples, {corner}: N={n} M={m}, SFDR {res['sfdr']:.1f} dB, "
                 f"THD {res['thd']:.1f} dB", fontsize=8)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out / "spectrum.png")
    plt.close(fig)


@register("sh")
def run(corners, form):
    return run_all(list(corners))
