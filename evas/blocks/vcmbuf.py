"""Block `vcmbuf`: the on-chip common-mode buffer that drives the section's node vcm.

Bench tests/cases/biquad/bench_vcm.cir.j2 around tests/cases/biquad/vcmbuf.subckt.j2
(design note cells/vcmbuf/README.md). One ngspice process per corner; ngspice writes
the data, numpy measures it here. `rows(corners)` gives one Measurement per
(parameter, corner); a point that fails to simulate gives nan with sim_ok=False.

Not registered with the checker (specs/limits.yaml, evas check): `run` has the block
runner's signature so it can be registered as it stands."""
from __future__ import annotations

import math

import numpy as np

from .. import corners as cs, sim
from . import Measurement

BLOCK = "vcmbuf"
IBIAS = 10e-6

# Device sizes (um). Unit currents at IBIAS = 10 uA: mnu about 2.5 uA per unit (MNB0 = 4
# units), mpu the same from the PMOS diode MPB0 (pb leg, mult.pb units); mnuh/mpuh are
# half units. mult: tail = pair tail (mpu units), top = each folded branch's PMOS source,
# d2 = DN2/DP2 in units of MB/MA, nout = output devices per stack diode (MNO = nout x
# DN1). gen / stack: the device (unit or half unit) feeding the cascode-gate generators
# and the translinear stacks.
SIZING = {
    "mnu": dict(w=2.0, l=1.0, ng=1, m=1),
    "mpu": dict(w=4.0, l=1.0, ng=1, m=1),
    "mnuh": dict(w=1.0, l=1.0, ng=1, m=1),
    "mpuh": dict(w=2.0, l=1.0, ng=1, m=1),
    "min": dict(w=8.0, l=0.5, ng=1, m=2),
    "mnf": dict(w=4.0, l=1.0, ng=1, m=1),
    "mnc": dict(w=2.0, l=0.5, ng=1, m=1),
    "mpc": dict(w=4.0, l=0.5, ng=1, m=1),
    "mncv": dict(w=2.0, l=0.5, ng=1, m=1),
    "mnvx": dict(w=1.0, l=2.0, ng=1, m=1),
    "mpcv": dict(w=4.0, l=0.5, ng=1, m=1),
    "mpvx": dict(w=1.0, l=2.0, ng=1, m=1),
    "mpab": dict(w=2.0, l=0.25, ng=1, m=1),
    "mnab": dict(w=1.0, l=0.25, ng=1, m=1),
    "mpo": dict(w=4.8, l=0.2, ng=1, m=1),
    "mno": dict(w=2.5, l=0.2, ng=1, m=1),
    "mult": dict(tail=5, pb=1, top=1, d2=2, nout=8),
    "gen": dict(p="mpu", n="mnu"),
    "stack": dict(p="mpu", n="mnu"),
}
DIV = dict(w=0.5, l=389.0)       # each divider rppd: about 200 kOhm (typ)
CF = dict(w=37.0, l=37.0)        # each filter cap_cmim: about 2 pF (C/2 to each rail)
CC = dict(w=12.0, l=12.0)        # Miller cap_cmim vcm-gn: about 218 fF
CAB = dict(w=12.0, l=12.0)       # cap_cmim gp-gn: about 0.22 pF
RZ = dict(w=0.5, l=32.0)         # Miller series rppd: about 17 kOhm
CC_NODE = "gn"                   # Miller cap returns to gn (or fa: cascode compensation)
SNUB = None                      # output snubber {rw, rl, cw, cl} (None: none)
RDEG = dict(w=1.0, l=38.0)       # rppd under the bottom mirror MN5A/B: about 9.9 kOhm
RDEGV = dict(w=1.0, l=127.0)     # rppd under the vcn generator: about 32.9 kOhm

# section load stand-in: R1..R8 of the worked section (rppd w = 2 um) returned through cx,
# 0.5 pF at the node (tests/cases/biquad/bench_vcm.cir.j2)
R_LOAD = [15.6e3] * 4 + [11.03e3] * 2 + [15.6e3] * 2
CL_LOAD = dict(w=14.0, l=14.0)   # cap_cmim, about 0.3 pF
CX_LOAD = dict(w=31.0, l=31.0)   # cap_cmim, about 1.45 pF (return of R1..R8)

AC_CMD = "ac dec 40 1k 10g"
F_BAND = (1e3, 2e6, 10e6)        # Zout rows: DC (1 kHz), max up to 2 MHz, max up to 10 MHz
F_REF = 1e6                      # peaking reference: Zout ~ R0 + jwL fitted here
NOISE_BAND = (1e3, 10e6)
T_STEP, T_WIDTH, T_STOP = 1e-6, 3e-6, 8e-6
STEP = 50e-6
DC_SPAN = 60e-6

# Targets (cells/vcmbuf/README.md). zout_2meg and zout_10meg are NOT met at tt and slow
# by this design (README: measured table, why); AS_BUILT holds the bounds the test guards
# for those two rows so that a regression is caught.
TARGETS = dict(vcm_dc_err=5.0, zout_dc=20.0, zout_2meg=20.0, zout_10meg=100.0,
               zout_peaking=1.0, vcm_shift_60u=60e-6 * 20.0 * 1e3, supply=80.0)
AS_BUILT = dict(zout_2meg=30.0, zout_10meg=150.0)


def render_subckt(sz=None, div=None, cf=None, cc=None, cab=None, rz="default",
                  snub="default", cc_node=None, rdeg="default", rdegv="default") -> str:
    return sim.render("biquad/vcmbuf.subckt.j2", sz=sz or SIZING, div=div or DIV,
                      cf=cf or CF, cc=cc or CC, cab=cab or CAB, rz=RZ if rz == "default" else rz,
                      snub=SNUB if snub == "default" else snub, cc_node=cc_node or CC_NODE,
                      rdeg=RDEG if rdeg == "default" else rdeg,
                      rdegv=RDEGV if rdegv == "default" else rdegv)


def _rload(r_list):
    from .biquad import rppd_l
    return [(i, dict(w=2.0, l=rppd_l(r, 2e-6) * 1e6)) for i, r in enumerate(r_list)]


def netlist(c, lib: str | None = None, rload=True, cl="default") -> str:
    return sim.render("biquad/bench_vcm.cir.j2", corner=c, corner_libs=sim.lib_lines(c),
                      vcmbuf_lib=lib or render_subckt(), ibias=IBIAS,
                      rload=_rload(R_LOAD) if rload else None,
                      cl=CL_LOAD if cl == "default" else cl, cx=CX_LOAD, t_step=T_STEP, t_width=T_WIDTH)


def analyses():
    both = frozenset({0, 1})
    return [sim.Analysis("op", ["v(vcm)", "i(vdd)", "i(vddb)", "v(xdut.vref)", "v(xdut.gp)", "v(xdut.gn)"],
                         "op", frozenset({0})),
            sim.Analysis(f"dc iload {-DC_SPAN:g} {DC_SPAN:g} {DC_SPAN / 12:g}", ["v(vcm)"], "dc",
                         frozenset({0})),
            sim.Analysis(AC_CMD, ["v(vcm)"], "ac", frozenset({0})),
            sim.Analysis(f"noise v(vcm) iac dec 20 {NOISE_BAND[0]:g} {NOISE_BAND[1]:g}\nsetplot noise1",
                         ["onoise_spectrum"], "noise", frozenset({0})),
            sim.Analysis(f"tran 1n {T_STOP:g} 0 1n", ["v(vcm)"], "tran", both)]


POINTS = [dict(istep=STEP), dict(istep=-STEP)]


def zout_metrics(f, z) -> dict:
    """|Zout| rows from the AC test current response v(vcm) per 1 A.

    peaking: |Zout| against its low-frequency model R0 + jwL (fitted at F_REF, where the
    loop gain is still large); for a loop that closes like a second-order system this is
    the closed-loop peaking (0 dB at Q = 0.707, 1 dB at Q = 0.87, PM about 60-65 deg)."""
    a = np.abs(z)
    lo, f2, f10 = F_BAND
    zr = complex(np.interp(math.log(F_REF), np.log(f), z.real)
                 + 1j * np.interp(math.log(F_REF), np.log(f), z.imag))
    model = zr.real + 1j * (f / F_REF) * zr.imag
    hi = f >= F_REF
    ratio = a[hi] / np.abs(model[hi])
    k = int(np.argmax(ratio))
    kmax = int(np.argmax(a))
    return dict(zout_dc=float(np.interp(math.log(lo), np.log(f), a)),
                zout_2meg=float(np.max(a[f <= f2 * 1.0001])),
                zout_10meg=float(np.max(a[f <= f10 * 1.0001])),
                zout_peaking=float(20 * math.log10(ratio[k])),
                f_peaking=float(f[hi][k]), zout_max=float(a[kmax]), f_zmax=float(f[kmax]),
                l_eff=float(zr.imag / (2 * math.pi * F_REF)))


def step_metrics(t, v, istep) -> dict:
    """Deviation of vcm after the load step at T_STEP: peak (mV), ringing = largest
    excursion of the opposite sign after the peak relative to the peak (%), settling
    time to within 10 % of the peak deviation around the final value (ns)."""
    base = float(np.interp(T_STEP - 5e-9, t, v))
    m = (t >= T_STEP) & (t < T_STEP + T_WIDTH)
    tt, dv = t[m] - T_STEP, v[m] - base
    final = float(np.mean(dv[tt > 0.8 * T_WIDTH]))
    x = dv - final
    k = int(np.argmax(np.abs(x)))
    peak = float(x[k])
    after = x[k:]
    opp = float(np.max(-np.sign(peak) * after)) if after.size else 0.0
    band = 0.1 * abs(peak)
    outside = np.nonzero(np.abs(x) > band)[0]
    settle = float(tt[outside[-1]]) if outside.size else 0.0
    return dict(peak_mv=1e3 * (peak + final), ring_pct=100 * max(opp, 0.0) / abs(peak),
                settle_ns=1e9 * settle, final_mv=1e3 * final)


def measure_corner(c, b) -> list[Measurement]:
    out = []
    M = lambda p, v, u="", ok=True, note="": out.append(Measurement(BLOCK, p, c.name, v, u, ok, note))
    p0, p1 = b.points
    nan = math.nan
    if p0.ok:
        o = p0["op"]
        vcm = float(o["v(vcm)"][0])
        M("vcm_dc_err", 1e3 * (vcm - c.vdd / 2), "mV", True,
          f"vcm {vcm:.4f} V, vref {float(o['v(xdut.vref)'][0]):.4f} V")
        d = p0["dc"]
        il, vv = d["v-sweep"] if "v-sweep" in d else d[next(iter(d))], d["v(vcm)"]
        v0 = float(np.interp(0.0, il, vv))
        sh = [1e3 * (float(np.interp(s * DC_SPAN, il, vv)) - v0) for s in (1, -1)]
        M("vcm_shift_60u", max(abs(x) for x in sh), "mV", True,
          f"+60 uA out: {sh[0]:+.3f} mV, -60 uA (sunk): {sh[1]:+.3f} mV")
        a = p0["ac"]
        z = zout_metrics(a["frequency"].real, a["v(vcm)"])
        M("zout_dc", z["zout_dc"], "Ohm", True, "at 1 kHz")
        M("zout_2meg", z["zout_2meg"], "Ohm", True, "max over 1 kHz-2 MHz")
        M("zout_10meg", z["zout_10meg"], "Ohm", True,
          f"max over 1 kHz-10 MHz; L_eff {z['l_eff'] * 1e9:.0f} nH")
        M("zout_peaking", z["zout_peaking"], "dB", True,
          f"vs R0+jwL at {F_REF / 1e6:g} MHz, at {z['f_peaking'] / 1e6:.0f} MHz; "
          f"|Zout| max {z['zout_max']:.0f} Ohm at {z['f_zmax'] / 1e6:.0f} MHz")
        M("supply", 1e6 * abs(float(o["i(vddb)"][0])), "uA", True,
          f"buffer vdd pin incl. the divider; with the 10 uA ibias of the bias tree "
          f"{1e6 * abs(float(o['i(vdd)'][0])):.1f} uA")
        n = p0["noise"]
        f = n["frequency"].real
        s = n["onoise_spectrum"].real
        w = (f >= NOISE_BAND[0]) & (f <= NOISE_BAND[1])
        M("noise", 1e6 * math.sqrt(float(np.trapezoid(s[w] ** 2, f[w]))), "uV", True,
          "rms at vcm, 1 kHz-10 MHz")
    else:
        for p, u in (("vcm_dc_err", "mV"), ("vcm_shift_60u", "mV"), ("zout_dc", "Ohm"),
                     ("zout_2meg", "Ohm"), ("zout_10meg", "Ohm"), ("zout_peaking", "dB"),
                     ("supply", "uA"), ("noise", "uV")):
            M(p, nan, u, False, p0.error)
    st = []
    for p, istep in ((p0, STEP), (p1, -STEP)):
        if p.ok:
            tr = p["tran"]
            st.append(step_metrics(tr["time"].real, tr["v(vcm)"].real, istep))
    if len(st) == 2:
        M("step_ring", max(s["ring_pct"] for s in st), "%", True,
          "; ".join(f"{sg}50 uA: peak {s['peak_mv']:+.2f} mV, settles {s['settle_ns']:.0f} ns"
                    for sg, s in zip("+-", st)))
        M("step_peak", max(abs(s["peak_mv"]) for s in st), "mV", True, "")
    else:
        M("step_ring", nan, "%", False, (p0.error or p1.error))
        M("step_peak", nan, "mV", False, (p0.error or p1.error))
    return out


def rows(corners, lib: str | None = None, rload=True, cl="default", tag="vcmbuf") -> list[Measurement]:
    corners = [cs.get(c) if isinstance(c, str) else c for c in corners]
    res = sim.run_corners(corners, lambda c: netlist(c, lib, rload, cl), POINTS, analyses(), tag,
                          jobs=min(2, len(corners)))
    out = []
    for c in corners:
        out += measure_corner(c, res[c.name])
    return out


def run(corners, form):
    """Block-runner signature (evas.blocks.register) for the lead's integration."""
    return rows(corners)


def mc_offset(n: int = 40, seed: int | None = None, tag: str = "vcmbuf_mc") -> dict:
    """Mismatch Monte Carlo (kit *_mismatch sections, supply floor 1.08 V, 27 C, as the
    project's MC) of the DC error vcm - vdd/2 at no load: every device's mismatch,
    the divider's rppd included. Returns mean, sigma, worst |error| (mV) and the values."""
    mc = cs.monte_carlo()
    rng = np.random.default_rng(int(mc["seed"] if seed is None else seed))
    seeds = [int(s) for s in rng.integers(1, 2**31 - 1, size=n)]
    c = cs.mc_corner()
    r = sim.run_batch(c, netlist(c), [dict() for _ in seeds],
                      [sim.Analysis("op", ["v(vcm)", "v(xdut.vref)"], "op")], tag, seeds=seeds)
    e = np.array([1e3 * (float(p["op"]["v(vcm)"][0]) - c.vdd / 2) if p.ok else np.nan
                  for p in r.points])
    eo = np.array([1e3 * (float(p["op"]["v(vcm)"][0]) - float(p["op"]["v(xdut.vref)"][0]))
                   if p.ok else np.nan for p in r.points])
    ok = np.isfinite(e)
    return dict(n=int(ok.sum()), failed=int((~ok).sum()), mean=float(np.mean(e[ok])),
                sigma=float(np.std(e[ok], ddof=1)), worst=float(np.max(np.abs(e[ok]))),
                sigma_ota=float(np.std(eo[ok], ddof=1)), values=e.tolist())
