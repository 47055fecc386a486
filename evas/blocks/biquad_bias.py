"""The ECCII section as a block (issue 16): bias tree, coded current DACs and the trim a
tester runs.

Hand analysis of the codes (cells/biquad/README.md, "Bias and trims"):
- Every coefficient gain is k = IB/IA with IB from a binary PMOS current DAC of unit
  I_u = IA/NU and IA from an NMOS mirror of the same reference, so k = code/NU.
- f0 trim on the two integrators (E2, E3: kint2 = kint3 = t, one code bus `ktr`): the loop
  gains are b0 ~ kint2 kint3 kb0 and b1 ~ kint2 kb1, the numerators a0 ~ kint2 kint3 ka0,
  a1 ~ kint2 ka1, a2 ~ ka2, so w0 ~ t sqrt(kb0) while Q ~ sqrt(kint3/kint2) sqrt(kb0)/kb1
  and every gain (a0/b0 = ka0/kb0, a1/b1 = ka1/kb1, a2) is independent of t: the process
  trim moves f0 alone. Needed t: untrimmed f0 0.77..1.25 MHz over the corners on
  schematic, 0.83..1.34 MHz after layout (reports/biquad/pex_rows.csv), so t 0.75..1.30,
  plus mismatch and margin: 0.70..1.45. f0 step <= 1 % everywhere: 1/(0.70 NU) <= 0.01,
  NU >= 143.
- Tuning by kb0 from 0.5 to 2 (f0 x 0.707..1.41) with Q held by kb1 = sqrt(kb0): f0 step
  sqrt(1 + 1/(0.5 NU)) - 1 <= 1 % needs NU >= 100; 2 NU codes must fit.
- Q trim by kb1 (Q ~ 1/kb1), gain trims ka0 (LP = ka0/kb0), ka1 (BP = ka1/kb1), ka2 (HP).
- NU = 160 and 9 bits (0..511, k up to 3.19) for every DAC: kb0 = 0.5 and 2 are codes 80
  and 320 (f0 step 0.62 % at 80), t = 0.70..1.45 codes 112..232 (f0 step <= 0.9 %), the
  conveyor's k range 0.5..2 of the brief (codes 80..320) on every DAC with more than 100
  codes of margin at the top, 80 at the bottom.
"""
from __future__ import annotations

import math
from pathlib import Path

from .. import sim

IREF = 10e-6              # the block's reference current (user's on-chip reference)
IREF_TOL = 0.10           # its tolerance (+-10 %)
N_REF = 4                 # NMOS units in the reference diode: unit = IREF / N_REF
NU = 160                  # DAC units per k = 1
NB = 9                    # DAC bits
NPL = 80                  # PMOS units in the PMOS line's diode
N_PL = 4                  # NMOS units feeding it (NPL PMOS units = N_PL NMOS units)
N_VCM = 80                # PMOS units of the common-mode buffer's bias (10 uA)

SIZES = dict(
    nu=dict(w=2.0, l=2.0),        # NMOS unit, 2.5 uA: Vov ~0.14 V
    nc=dict(w=8.0, l=1.0),        # NMOS cascode per unit (L 1: DIBL moved IA +1 % at 0.5)
    nq=dict(w=1.0, l=4.0),        # NMOS cascode-bias diode (a quarter of the unit's W/L)
    pu=dict(w=1.0, l=5.0),        # PMOS DAC unit, IA/NU = 0.125 uA
    pc=dict(w=2.0, l=1.0),        # PMOS cascode / switch per unit
    pq=dict(w=2.0, l=2.0),        # PMOS cascode-bias diode (20 units' W/L / 4)
    sw=dict(w=0.5, l=0.13),       # switch inverter
    ns=dict(w=0.15, l=10.0),      # start-up feed of the PMOS line (~0.1 uA)
)

# conveyor -> (code bus, ib pin); E1 (kin = 1) is a fixed source of the bias tree
DACS = [("ktr", "ib2"), ("ktr", "ib3"), ("ka2", "ib4"), ("kb1", "ib5"),
        ("ka1", "ib6"), ("kb0", "ib7"), ("ka0", "ib8")]
OPTIONAL = {"ka2": "R4", "ka1": "R6", "ka0": "R8"}     # bus -> element of its output


class CodeError(ValueError):
    pass


def n_ia(ia: float) -> int:
    """IA in NMOS units (IREF / N_REF each); IA must be an even number of units so the PMOS
    line's feed (n_ia / 2 units) is whole."""
    u = IREF / N_REF
    n = round(ia / u)
    return max(2, n + (n % 2))


def buses(d: dict) -> list[str]:
    """Code buses of a design: the optional ones only where the output exists."""
    out = []
    for bus, _ in DACS:
        if bus in out:
            continue
        if bus in OPTIONAL and OPTIONAL[bus] not in d["elements"]:
            continue
        out.append(bus)
    return out


def dacs(d: dict) -> list[tuple[str, str]]:
    bs = buses(d)
    return [(bus, pin) for bus, pin in DACS if bus in bs]


def context(d: dict) -> dict:
    ni = n_ia(d["ia"])
    npl = N_PL * NU // ni
    if N_PL * NU % ni:
        raise CodeError(f"IA of {ni} units does not divide the PMOS line ({N_PL} x {NU})")
    ia_pins = [i for i in range(1, 9)
               if not (i == 4 and "R4" not in d["elements"]) and not (i == 6 and "R6" not in d["elements"])
               and not (i == 8 and "R8" not in d["elements"])]
    return dict(n_ia=ni, n_ref=N_REF, nb=NB, NU=NU, npl=npl, n_pl=N_PL, n_vcm=N_VCM,
                ia_pins=ia_pins, **SIZES)


def code(k: float) -> int:
    """The DAC code of a gain k (nearest); outside the DAC's range is an error."""
    c = round(k * NU)
    if not 0 <= c < 2 ** NB:
        raise CodeError(f"k = {k:.4g} needs code {c}, outside 0..{2 ** NB - 1}")
    return c


def k_of(c: int) -> float:
    return c / NU


def write_top_libs(d: dict, out: Path, vcm_buffer: bool = True) -> tuple[Path, Path]:
    """bias.lib (biasgen, idac, vcmbuf) and top.lib (biquad_top) for design d into folder
    out; vcm_buffer=False: top_novcm.lib, the comparison block whose vcm the bench drives."""
    b = context(d)
    from . import vcmbuf
    bias = out / "bias.lib"
    bias.write_text(sim.render("biquad/bias.subckt.j2", b=b) + "\n" + vcmbuf.render_subckt())
    top = out / ("top.lib" if vcm_buffer else "top_novcm.lib")
    top.write_text(sim.render("biquad/biquad_top.subckt.j2", b=b, dacs=dacs(d), buses=buses(d),
                              vcm_buffer=vcm_buffer))
    return bias, top


def default_codes(d: dict) -> dict:
    return {bus: NU for bus in buses(d)}


R_LOAD = 1e3              # each output's load: rppd to vcm (bench_top.cir.j2)


def net_builder(d: dict, libs: tuple, top_libs: tuple, vcm: float, elements_ctx: dict, codes=None,
                rl_l: str = "1u", ideal_vcm: bool = False):
    codes = {**default_codes(d), **(codes or {})}

    def net(c):
        return sim.render("biquad/bench_top.cir.j2", corner=c, corner_libs=sim.lib_lines(c),
                          eccii_lib=libs[0], biquad_lib=libs[1], bias_lib=top_libs[0],
                          top_lib=top_libs[1], vcm=vcm, iref=IREF, buses=buses(d), nb=NB,
                          codes=codes, elements=elements_ctx, rl_l=rl_l, ideal_vcm=ideal_vcm)
    return net


# ---------------------------------------------------------------- the tester's trim
MAX_MEAS = 4          # measurements per instance: the untrimmed one and up to three trims
CODE_MAX = 2 ** NB - 1


def params(codes: dict) -> dict:
    """Code buses -> the bench's code parameters ({bus}c)."""
    return {f"{bus}c": int(c) for bus, c in codes.items()}


def at_rail(codes: dict) -> list[str]:
    return [bus for bus, c in codes.items() if c <= 0 or c >= CODE_MAX]


def _clamp(c: float) -> int:
    return int(min(CODE_MAX, max(0, round(c))))


def read(fit: dict) -> dict:
    """The figures the tester trims on: those read at the pins (issue 27: LP phase -90 deg,
    BP -3 dB width, passband gains; `fit["read"]`, evas.blocks.biquad.read_outputs), or the
    fitted ones where a measurement carries no reading."""
    return fit.get("read", fit)


def next_codes(codes: dict, fit: dict, d: dict) -> dict:
    """The tester's next codes from one measured response (f0, Q and gains as read at the
    pins), each from the hand law of its coefficient: w0 ~ t (ktr), Q ~ 1/kb1, LP = ka0/kb0,
    BP = ka1/kb1 (ka1 follows kb1), HP ~ ka2. A figure the section has no output for is
    not trimmed."""
    fit = read(fit)
    g = d.get("gains", {})
    c = dict(codes)
    c["ktr"] = _clamp(codes["ktr"] * d["f0"] / fit["f0"])
    c["kb1"] = _clamp(codes["kb1"] * fit["q"] / d["q"])
    if "ka0" in codes and g.get("lp", 0) > 0 and math.isfinite(fit.get("g_lp", math.nan)):
        c["ka0"] = _clamp(codes["ka0"] * g["lp"] / fit["g_lp"])
    if "ka1" in codes and g.get("bp", 0) > 0 and math.isfinite(fit.get("g_bp", math.nan)):
        c["ka1"] = _clamp(codes["ka1"] * (c["kb1"] / codes["kb1"]) * g["bp"] / fit["g_bp"])
    if "ka2" in codes and g.get("hp", 0) > 0 and math.isfinite(fit.get("g_hp", math.nan)):
        c["ka2"] = _clamp(codes["ka2"] * g["hp"] / fit["g_hp"])
    return c


def miss(fit: dict, d: dict) -> float:
    """Worst relative distance of a measured state from the targets (f0, Q, gains as read)."""
    fit = read(fit)
    g = d.get("gains", {})
    errs = [abs(fit["f0"] / d["f0"] - 1), abs(fit["q"] / d["q"] - 1)]
    for k in ("lp", "bp", "hp"):
        v = fit.get(f"g_{k}", math.nan)
        if g.get(k, 0) > 0 and math.isfinite(v):
            errs.append(abs(v / g[k] - 1))
    return max(errs)


class TrimResult:
    def __init__(self):
        self.codes: dict | None = None     # the trimmed state (a measured one)
        self.fit: dict | None = None       # its measurement
        self.untrimmed: dict | None = None
        self.history: list = []            # [(codes, fit or None)]
        self.settled = False
        self.error = ""
        self.rails: list[str] = []         # buses whose trimmed code sits at a rail

    @property
    def judged(self) -> bool:
        """A trimmed state was measured and the procedure ran to its end: the rows are read
        there. A code at a rail is a failed trim that is still judged (its rows and the code
        rows fail by their limits); a measurement that failed is not (no stale state)."""
        return self.codes is not None and (not self.error or self.error == self.rail_error())

    def rail_error(self) -> str:
        return ("code at a rail: " + ", ".join(f"{b}={self.codes[b]}" for b in self.rails)
                if self.rails and self.codes else "")

    @property
    def ok(self) -> bool:
        return self.codes is not None and not self.error

    @property
    def measurements(self) -> int:
        return len(self.history)

    def note(self) -> str:
        if not self.codes:
            return self.error
        s = " ".join(f"{b}={c}" for b, c in self.codes.items())
        return (f"codes {s} after {self.measurements} measurements"
                + ("" if self.settled else " (not settled: the best measured state kept)")
                + (f"; {self.error}" if self.error else ""))


def tester_trim(instances, measure, d: dict, max_meas: int = MAX_MEAS) -> dict:
    """The trim a tester runs, on each instance (a corner or an MC seed) alike: measure the
    response at the default codes (k = 1), set every code from its hand law, measure again,
    until the codes no longer change (settled) or max_meas measurements are spent; the
    trimmed state is then the best measured one. Only the block's response is used.
    measure({inst: codes}) -> {inst: (fit or None, error)}. A code at a rail is a failed trim."""
    res = {i: TrimResult() for i in instances}
    codes = {i: default_codes(d) for i in instances}
    live = list(instances)
    for m in range(max_meas):
        if not live:
            break
        got = measure({i: codes[i] for i in live})
        nxt = []
        for i in live:
            f, err = got[i]
            r = res[i]
            r.history.append((dict(codes[i]), f))
            if f is None:
                r.error = f"measurement {m + 1} failed: {err}"
                continue
            if m == 0:
                r.untrimmed = f
            new = next_codes(codes[i], f, d)
            if new == codes[i]:
                r.settled = True
            elif m < max_meas - 1:
                codes[i] = new
                nxt.append(i)
        live = nxt
    for i, r in res.items():
        meas = [(c, f) for c, f in r.history if f is not None]
        if not meas:
            r.error = r.error or "no trimmed measurement"
            continue
        c, f = meas[-1] if r.settled else min(meas, key=lambda cf: miss(cf[1], d))
        r.codes, r.fit = c, f
        r.rails = at_rail(c)
        if r.rails and not r.error:
            r.error = r.rail_error()
    return res


def tuned(codes: dict, kb0: int) -> dict:
    """The user's tuning law from the trimmed codes: kb0 sets w0 (~ sqrt(kb0)), kb1 and
    ka1 follow sqrt(kb0) (Q and the BP gain held), ka0 follows kb0 (LP gain held)."""
    r = kb0 / codes["kb0"]
    c = dict(codes, kb0=kb0, kb1=_clamp(codes["kb1"] * math.sqrt(r)))
    if "ka0" in c:
        c["ka0"] = _clamp(codes["ka0"] * r)
    if "ka1" in c:
        c["ka1"] = _clamp(codes["ka1"] * math.sqrt(r))
    return c
NAMES = ("ktr", "kb0", "kb1", "ka0", "ka1", "ka2")


# ---------------------------------------------------------------- DAC linearity
VIB = 0.34                # conveyor ib pin voltage (op at tt, the NMOS reference diode)


def dac_net(d: dict, libs: tuple):
    b = context(d)

    def net(c):
        return sim.render("biquad/bench_dac.cir.j2", corner=c, corner_libs=sim.lib_lines(c),
                          bias_lib=libs[2], iref=IREF, vib=VIB, nb=NB, ia_pins=b["ia_pins"])
    return net


def dnl(currents) -> tuple[float, float]:
    """(worst |DNL|, worst |INL|) in LSB of a DAC's output currents at codes 0..N-1 (end-point
    LSB)."""
    import numpy as np
    i = np.asarray(currents, float)
    lsb = (i[-1] - i[0]) / (len(i) - 1)
    steps = np.diff(i) / lsb - 1
    inl = (i - i[0]) / lsb - np.arange(len(i))
    return float(np.max(np.abs(steps))), float(np.max(np.abs(inl)))


def bit_dnl(bits, zero) -> float:
    """Worst |DNL| (LSB) of a binary DAC from its bit currents alone (superposition: each
    bit is its own source under its own cascode, so code currents add): at every code."""
    import numpy as np
    n = len(bits)
    codes = np.arange(2 ** n)
    w = np.array([(codes >> j) & 1 for j in range(n)], float)
    cur = zero + (np.asarray(bits, float) - zero) @ w
    return dnl(cur)[0]
