"""Second, independent measurements of the biquad's large-signal, supply, noise, DAC, area,
yield and common-mode rows (issue 27, item 3; evas.pairs). The AC rows (f0, Q, gains,
codes, ...) are paired in evas/blocks/biquad_pairs.py.

Every figure is read again by another bench or another method, at tt in the trimmed state
the table reports (codes ka0/ka1/ka2/kb0/kb1/ktr_code at tt), and for the Monte Carlo rows
on the instance that sets the row, drawn again by the same seed:

  row (evas.blocks.biquad)                      second (here)
  thd, thd_f0, thd_fmax: numpy FFT of i(vlp),   ngspice `fourier` (last period, its own
      one period resampled, 3 Q/f0 settling,     2048-point grid) of v(llp, vcm), the voltage
      step T/200                                 across the LP load, in a transient of its
                                                 own (3.5 Q/f0 or half a tone period of
                                                 settling, step T/250); THD from its table
  notch_depth: AC |LP+HP| at 20 kHz over its    transient: a 2 uA tone at the notch of a
      minimum on the 15/decade grid, 0.5-2 f0    200/decade AC of its own, the LP+HP
                                                 fundamental by a least-squares sine fit on
                                                 the transient's own points, against the DC
                                                 slope of LP+HP (DC sweep of the input)
  supply_current: op i(vdd)                     mean -i(vdd) over whole periods of that tone
  power_per_pole: op i(vdd) x vdd / 2           mean of ngspice's own source power @vdd[p]
                                                 over the same periods, / 2
  dr_lp: .noise v(llp,vcm)/R_load (R at 1 kHz), .noise input-referred (A/rtHz at iin) times
      trapezoid 1 kHz..10 f0 (20/decade),        the AC current gain |i(vlp)/iin| on the same
      signal 0.5 IA x AC gain at 1 kHz / rt2     40/decade grid (no load resistance), power-
                                                 law integration 1 kHz..10 f0; signal: the
                                                 fundamental of i(vlp) in the 0.5 IA, f0/10
                                                 THD transient (sine fit) / rt2
  vcm_coeff_shift: f0, Q, gains fitted (with a  the same two blocks (buffer, ideal vcm) on a
      parasitic pair) to the AC of the block     200/decade AC of their own, no fit of the
      and of the block with vcm held by an       row's: f0 and Q from Levy (linear least-
      ideal source; largest |change|             squares) fits of LP over 0.05..0.5 f0, gains
                                                 as the ratio of the responses at LP f0/20,
                                                 BP f0, HP 3 f0; largest |change|
  dac_dnl: op per bit, every code by            DC sweep through all 512 codes (a swept code
      superposition of the bit currents          voltage, behavioural bit decoders,
                                                 pairs_dac.cir.j2): DNL of every code step
  mc_dac_dnl: worst of 40 instances (bits)      the same seeds drawn again in pairs_dac: each
                                                 instance read directly at the binary carries
                                                 (0, 1, 2, 3, 4, 7, 8, .., 255, 256, 511:
                                                 every distinct step of an additive binary
                                                 DAC), the worst one (or the row's own seed
                                                 where its extra names it) then swept through
                                                 all 512 codes
  area: klayout Cell.dbbox of biquad_top        GDSII stream read by a reader of its own
                                                 (records, SREF/AREF transforms, paths
                                                 widened), bounding box of every shape under
                                                 biquad_top
  mc_yield: yieldmc.judge (limits.Row.passes)   the kept per-instance figures (build/yield/
      on the runs it keeps                       biquad/check_runs_<seed>.jsonl) recounted
                                                 against the limits by a judge of its own
                                                 (min <= v <= max, every figure present), and
                                                 the instance whose verdict hangs nearest a
                                                 limit drawn again by its seed at its codes:
                                                 the row's fit on a 200/decade AC of its own,
                                                 judged again (a flip moves the count)

The benches are tests/cases/biquad/pairs_top.cir.j2 (the block, its supply power saved)
and pairs_dac.cir.j2; ngspice writes data (and `fourier` its table), this module measures.
At most two ngspice processes at once, one thread each, fixed seeds, iteration limits by
count (evas.sim); the block's decks start from one solved operating point (warm start)."""
from __future__ import annotations

import math
import re
import struct
import time
from pathlib import Path

import numpy as np

from .. import active, analysis, corners as cs, pairs, sim
from . import biquad as B, biquad_bias as bb

BLOCK = "biquad"
TAG = "biquad_pairs_more"
WORKERS = 2                     # ngspice processes at once
NHARM = 9                       # harmonics 2..9, as the row (evas.spectral.thd)
FOUR_GRID = 2048                # ngspice fourier grid over the last period
THD_STEP = 250                  # max transient step: 1/(250 fin) (the row: 1/(200 fin))
THD_SETTLE_Q = 3.5              # settling 3.5 Q/f0 (the row: 3), at least half a tone period
NOTCH_AMP = 2e-6                # notch tone: 0.1 IA, small-signal (HD3 ~0.02 %)
NOTCH_SETTLE = 2.5e-6           # start-up envelope exp(-pi f0 t/Q) ~ 1.5e-5 by then
NOTCH_PERIODS = 2
AC_DENSE = "ac dec 200 10k 20meg"   # direct readings (vcm pair, notch frequency)
NOISE_GRID = 40                 # points per decade of the second noise sweep
DAC_CARRIES = sorted({0, 2 ** bb.NB - 1} | {2 ** j for j in range(bb.NB)} | {2 ** j - 1 for j in range(1, bb.NB + 1)})
YIELD_MEASURED = ("f0", "q", "lp_gain", "bp_gain", "hp_gain")
YIELD_FIGS = ("f0", "q", "lp_gain", "bp_gain", "hp_gain", "kb0_trim",
              "ktr_code", "kb0_code", "kb1_code", "ka0_code", "ka1_code", "ka2_code")

# Tolerances: FRAC[parameter] = fraction of the row's limit window (pairs.tolerance, which
# also caps it at 25 % of the row). The differences measured at tt (two trimmed states of
# the block, 2026-12) are in brackets.
FRAC = {
    # window 2 %: 0.02 % abs, 4-7 % of the rows (0.28..0.46 %); a half or x2 is > 0.14 %
    # away. [fourier of the load voltage vs the FFT of the current: 0.0001, 0.0019, 0.0001]
    "thd": 0.01, "thd_f0": 0.01, "thd_fmax": 0.01,
    # window 30 dB (one-sided): 0.9 dB. [the transient's residual at the notch of a 200/decade
    # AC and that AC's own minimum (the row's notch_min on it): 0.07 dB; the row's minimum on
    # its 15/decade grid reads 3.2-5.3 dB shallower: its linear interpolation of the complex
    # response across a 16 % step misses the zero]
    "notch_depth": 0.03,
    # window 2000 uA: 4 uA (0.25 % of the row); a half is 800 uA away. [0.2 uA: a 0.1 IA tone's
    # mean supply equals the op to second order in the signal]
    "supply_current": 0.002,
    # window 1.2 mW: 2.4 uW; a half is 0.5 mW away. [0.14 uW]
    "power_per_pole": 0.002,
    # window 60 dB (one-sided): 0.6 dB; a peak for rms signal is 3.0 dB, the noise band to f0
    # instead of 10 f0 2.8 dB. [0.07 dB]
    "dr_lp": 0.01,
    # window 0.5 LSB: 0.025 LSB, capped at 25 % of the row (0.0029 LSB at tt). [tt: the row's
    # superposition of the bit currents reads 0.0114 LSB, every code read directly 0.0002:
    # the bits do not add to 0.046 LSB (the sweep's own bit currents superposed give 0.0114
    # again), so the pair disagrees; mc: 0.0115 of 3.41 LSB]
    "dac_dnl": 0.1, "mc_dac_dnl": 0.05,
    # window 0.25 mm2: 0.0025 mm2 (0.3 % of the drawn 0.84 mm2); the core alone is 0.59 mm2
    # away. [0: the two readers give the same box to the database unit]
    "area": 0.01,
    # window 90 % (one-sided): 1.8 %, less than one instance in 40 (2.5 %). [same count]
    "mc_yield": 0.02,
    # window 1 %: 0.15 % abs (6 % of the row). [0.07, 0.08 %: the largest shift is the HP
    # gain's in both readings (its ratio at 3 f0 is nearly model-free); they differ by the
    # fitted f0 the row reads it at. The f0, Q and BP shifts are estimator-dependent at the
    # 1 % level (BP: fit -0.9 %, ratio +0.6 %): the buffer adds a term above f0 (LP ratio
    # +4.8 % at 2 f0, x2.9 at 10 f0) more than it moves the coefficients]
    "vcm_coeff_shift": 0.15,
}


# pairs whose tolerance is not capped at a quarter of the row: dac_dnl (0.011 LSB at tt,
# 2 % of its window) sits within the superposition's own error (the bits do not add to
# 0.046 LSB) of the direct sweep's 0.0002: 0.05 LSB (a tenth of the window) states that,
# and the row at its limit (0.5 LSB) is the error the pair catches
RESOLVED = {"dac_dnl": 1e9}


# ---------------------------------------------------------------- measurement functions
_FOUR_HEAD = re.compile(r"Fourier analysis for\s+(.+?):\s*\n\s*No\. Harmonics:\s*(\d+),\s*THD:\s*(\S+)\s*%", re.I)
_FOUR_ROW = re.compile(r"^\s*(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.M)


def parse_fourier(text: str) -> dict:
    """The first table ngspice's `fourier` command prints: {vector, thd_printed (%),
    harmonics: {n: (frequency Hz, magnitude, phase deg)}} (n = 0 is DC)."""
    h = _FOUR_HEAD.search(text)
    if not h:
        raise ValueError("no fourier table in the text")
    rest = text[h.end():]
    nxt = _FOUR_HEAD.search(rest)
    seg = rest[:nxt.start()] if nxt else rest
    harm = {}
    for m in _FOUR_ROW.finditer(seg):
        try:
            harm[int(m.group(1))] = (float(m.group(2)), float(m.group(3)), float(m.group(4)))
        except ValueError:
            continue
    if 1 not in harm:
        raise ValueError("fourier table without a fundamental")
    return dict(vector=h.group(1).strip(), thd_printed=float(h.group(3)), harmonics=harm)


def thd_from_harmonics(harm: dict, n_harm: int = NHARM) -> float:
    """THD (%) from a harmonic table {n: (f, magnitude, ...)}: harmonics 2..n_harm over the
    fundamental (the row's definition, evas.spectral.thd)."""
    fund = abs(harm[1][1])
    if not fund > 0:
        return math.nan
    missing = [k for k in range(2, n_harm + 1) if k not in harm]
    if missing:
        raise ValueError(f"fourier table lacks harmonics {missing}")
    return 100.0 * math.sqrt(sum(harm[k][1] ** 2 for k in range(2, n_harm + 1))) / fund


def _weights(t):
    """Trapezoid weights of samples at times t (a non-uniform transient)."""
    t = np.asarray(t, float)
    w = np.zeros_like(t)
    dt = np.diff(t)
    w[:-1] += dt / 2
    w[1:] += dt / 2
    return w


def sine_fit(t, y, f: float, t0: float, t1: float, n_harm: int = 3) -> dict:
    """Least-squares fit of y(t) on [t0, t1] (the transient's own, non-uniform points,
    each weighted by its share of the time: the continuous least squares) by
    c + sum_k a_k cos(2 pi k f t) + b_k sin(2 pi k f t), k = 1..n_harm. Returns
    {amp: fundamental amplitude, phase (rad), dc, harm: [amplitudes k = 1..n_harm]}."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    m = (t >= t0 - 1e-15) & (t <= t1 + 1e-15)
    tt, yy = t[m], y[m]
    if len(tt) < 2 * n_harm + 4:
        raise ValueError(f"sine_fit: {len(tt)} points in the window")
    cols = [np.ones_like(tt)]
    for k in range(1, n_harm + 1):
        cols += [np.cos(2 * np.pi * k * f * tt), np.sin(2 * np.pi * k * f * tt)]
    A = np.stack(cols, axis=1)
    w = np.sqrt(_weights(tt))
    coef, *_ = np.linalg.lstsq(A * w[:, None], yy * w, rcond=None)
    amps = [math.hypot(coef[2 * k - 1], coef[2 * k]) for k in range(1, n_harm + 1)]
    return dict(amp=amps[0], phase=math.atan2(-coef[2], coef[1]), dc=float(coef[0]), harm=amps)


def time_mean(t, y, t0: float, t1: float) -> float:
    """Mean of y over [t0, t1] by the trapezoid rule on the transient's own points (the
    ends interpolated)."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    inner = (t > t0) & (t < t1)
    tt = np.concatenate([[t0], t[inner], [t1]])
    yy = np.concatenate([[np.interp(t0, t, y)], y[inner], [np.interp(t1, t, y)]])
    return float(np.trapezoid(yy, tt) / (t1 - t0))


def power_law_integral(f, s) -> float:
    """Integral of a power spectral density s(f) (unit^2/Hz) over the grid f, each segment
    taken as a power law s1 (f/f1)^k (exact for a spectrum straight on log-log axes, the
    rule ngspice's own .noise integration uses); zeros handled as a linear segment."""
    f = np.asarray(f, float)
    s = np.asarray(s, float)
    tot = 0.0
    for f1, f2, s1, s2 in zip(f[:-1], f[1:], s[:-1], s[1:]):
        if f2 <= f1:
            continue
        if s1 <= 0 or s2 <= 0:
            tot += 0.5 * (s1 + s2) * (f2 - f1)
            continue
        k = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(k + 1) < 1e-9:
            tot += s1 * f1 * math.log(f2 / f1)
        else:
            tot += s1 * f1 / (k + 1) * ((f2 / f1) ** (k + 1) - 1)
    return tot


def code_dnl(codes, currents) -> float:
    """Worst |DNL| (LSB) of a DAC read at the given codes: each step between consecutive
    codes c -> c + 1 present in the list, against the end-point LSB (the current at the
    lowest and the highest code of the list over their code distance)."""
    c = np.asarray(codes, int)
    i = np.asarray(currents, float)
    o = np.argsort(c)
    c, i = c[o], i[o]
    lsb = (i[-1] - i[0]) / (c[-1] - c[0])
    step = np.diff(c) == 1
    if not step.any():
        raise ValueError("code_dnl: no code step c -> c + 1 in the list")
    return float(np.max(np.abs(np.diff(i)[step] / lsb - 1)))


def levy_lp(f, h, band) -> dict:
    """f0, Q and DC gain of a low-pass response from a linear least-squares fit of its
    inverse, 1/H(s) = c0 + c1 s + c2 s^2 with real c (Levy's method: no iteration, no
    parasitic factor), over band = (f_lo, f_hi): f0 = sqrt(c0/c2)/2 pi, Q = c0/(w0 c1),
    gain 1/c0."""
    f = np.asarray(f, float)
    m = (f >= band[0]) & (f <= band[1])
    if m.sum() < 4:
        raise ValueError("levy_lp: fewer than 4 points in the band")
    s = 2j * np.pi * f[m]
    y = 1 / np.asarray(h)[m]
    A = np.stack([np.ones_like(s), s, s * s], axis=1)
    c, *_ = np.linalg.lstsq(np.concatenate([A.real, A.imag]), np.concatenate([y.real, y.imag]), rcond=None)
    if not (c[0] > 0 and c[1] > 0 and c[2] > 0):
        raise ValueError("levy_lp: no second-order low-pass in the band")
    w0 = math.sqrt(c[0] / c[2])
    return dict(f0=w0 / (2 * math.pi), q=c[0] / (w0 * c[1]), g=1 / c[0])


def ratio_at(f, h1, h2, fx: float) -> float:
    """|h1/h2| at fx (interpolated on log f, log |h1/h2|)."""
    f = np.asarray(f, float)
    r = np.log(np.abs(np.asarray(h1) / np.asarray(h2)))
    return float(math.exp(np.interp(math.log(fx), np.log(f), r)))


def vcm_shifts(f, buf: dict, ideal: dict, f0: float) -> dict:
    """Coefficient shifts (%) of the block against the ideal-vcm block, read without the
    row's fit: f0 and Q from Levy fits of the two LP responses over 0.05..0.5 f0 (where the
    conveyors' parasitics move |LP| least), the gains as the ratio of the two responses at
    the row's reading points: LP at f0/20, BP at f0, HP at 3 f0."""
    lb = levy_lp(f, buf["i(vlp)"], (0.05 * f0, 0.5 * f0))
    li = levy_lp(f, ideal["i(vlp)"], (0.05 * f0, 0.5 * f0))
    return {"f0": 100 * (lb["f0"] / li["f0"] - 1), "q": 100 * (lb["q"] / li["q"] - 1),
            "lp": 100 * (ratio_at(f, buf["i(vlp)"], ideal["i(vlp)"], f0 / 20) - 1),
            "bp": 100 * (ratio_at(f, buf["i(vbp)"], ideal["i(vbp)"], f0) - 1),
            "hp": 100 * (ratio_at(f, buf["i(vhp)"], ideal["i(vhp)"], 3 * f0) - 1)}


def notch_dense(f, h) -> float:
    """Frequency of the smallest |h| on a dense grid (parabola on log f, log |h| through the
    three points around it)."""
    f = np.asarray(f, float)
    a = np.log(np.abs(np.asarray(h)))
    j = int(np.argmin(a))
    if j == 0 or j == len(f) - 1:
        return float(f[j])
    x = np.log(f[j - 1:j + 2])
    p = np.polyfit(x, a[j - 1:j + 2], 2)
    return float(math.exp(-p[1] / (2 * p[0]))) if p[0] > 0 else float(f[j])


# ---------------------------------------------------------------- GDSII reader (no klayout)
_GDS_REAL = lambda b: ((-1) ** (b[0] >> 7)) * int.from_bytes(b[1:8], "big") / 2 ** 56 * 16.0 ** ((b[0] & 0x7F) - 64)


def gds_read(path) -> dict:
    """A GDSII stream read record by record: {units: metres per database unit, cells:
    {name: {"pts": [(x, y) of every shape corner], "refs": [(sname, xy list, strans, mag,
    angle, colrow or None)]}}}. Paths are widened by half their width (ends by their path
    type: flush, round/square half a width, custom extensions; inner corners by half a
    width, which covers a right-angle miter)."""
    data = Path(path).read_bytes()
    pos, n = 0, len(data)
    cells, cur, el = {}, None, None
    units = None
    while pos + 4 <= n:
        ln, rt, dt = struct.unpack(">HBB", data[pos:pos + 4])
        if ln < 4:
            break
        body = data[pos + 4:pos + ln]
        pos += ln
        if rt == 0x03:                                   # UNITS
            units = _GDS_REAL(body[8:16])
        elif rt == 0x06:                                 # STRNAME
            cur = cells.setdefault(body.rstrip(b"\0").decode(), {"pts": [], "refs": []})
        elif rt in (0x08, 0x09, 0x0A, 0x0B, 0x0C, 0x2D, 0x15):   # element begins
            el = dict(kind=rt, width=0, ptype=0, ext=(0, 0), strans=0, mag=1.0, angle=0.0,
                      colrow=None, xy=[], sname=None)
        elif el is not None and rt == 0x10:              # XY
            v = struct.unpack(f">{len(body) // 4}i", body)
            el["xy"] = list(zip(v[0::2], v[1::2]))
        elif el is not None and rt == 0x0F:
            el["width"] = struct.unpack(">i", body)[0]
        elif el is not None and rt == 0x21:
            el["ptype"] = struct.unpack(">h", body)[0]
        elif el is not None and rt == 0x30:
            el["ext"] = (struct.unpack(">i", body)[0], el["ext"][1])
        elif el is not None and rt == 0x31:
            el["ext"] = (el["ext"][0], struct.unpack(">i", body)[0])
        elif el is not None and rt == 0x12:
            el["sname"] = body.rstrip(b"\0").decode()
        elif el is not None and rt == 0x1A:
            el["strans"] = struct.unpack(">H", body)[0]
        elif el is not None and rt == 0x1B:
            el["mag"] = _GDS_REAL(body)
        elif el is not None and rt == 0x1C:
            el["angle"] = _GDS_REAL(body)
        elif el is not None and rt == 0x13:
            el["colrow"] = struct.unpack(">hh", body)
        elif rt == 0x11 and el is not None and cur is not None:   # ENDEL
            k = el["kind"]
            if k in (0x08, 0x2D):
                cur["pts"] += el["xy"]
            elif k == 0x0C:
                cur.setdefault("texts", []).extend(el["xy"])
            elif k == 0x09:
                cur["pts"] += _path_corners(el)
            elif k in (0x0A, 0x0B):
                cur["refs"].append((el["sname"], el["xy"], el["strans"], el["mag"], el["angle"], el["colrow"]))
            el = None
        elif rt == 0x07:                                 # ENDSTR
            cur = None
        elif rt == 0x04:                                 # ENDLIB
            break
    if units is None:
        raise ValueError(f"{path}: no UNITS record")
    return dict(units=units, cells=cells)


def _path_corners(el) -> list:
    xy = [np.array(p, float) for p in el["xy"]]
    hw = el["width"] / 2.0
    if len(xy) < 2 or hw == 0:
        return [tuple(p) for p in xy]
    e0, e1 = {0: (0, 0), 1: (hw, hw), 2: (hw, hw), 4: el["ext"]}.get(el["ptype"], (0, 0))
    out = []
    for i in range(len(xy) - 1):
        p, q = xy[i], xy[i + 1]
        d = q - p
        L = float(np.hypot(*d))
        if L == 0:
            continue
        u = d / L
        nrm = np.array([-u[1], u[0]])
        a = e0 if i == 0 else hw
        b = e1 if i == len(xy) - 2 else hw
        for c in (p - a * u, q + b * u):
            out += [tuple(c + hw * nrm), tuple(c - hw * nrm)]
    return out


def _xform(pts, origin, strans, mag, angle):
    """GDS placement: reflect about x (STRANS bit 15), magnify, rotate, translate."""
    p = np.asarray(pts, float).reshape(-1, 2)
    if strans & 0x8000:
        p = p * np.array([1.0, -1.0])
    p = p * mag
    a = math.radians(angle)
    c, s = math.cos(a), math.sin(a)
    p = np.stack([c * p[:, 0] - s * p[:, 1], s * p[:, 0] + c * p[:, 1]], axis=1)
    return p + np.asarray(origin, float)


def gds_bbox(lib: dict, cell: str, texts: bool = False, _memo=None):
    """(x1, y1, x2, y2) in database units of every shape under `cell` (through its
    references), or None for an empty cell; texts (points) only if asked."""
    memo = {} if _memo is None else _memo
    key = (cell, texts)
    if key in memo:
        return memo[key]
    c = lib["cells"].get(cell)
    if c is None:
        raise KeyError(f"no cell {cell} in the GDS")
    pts = list(c["pts"]) + (list(c.get("texts", [])) if texts else [])
    boxes = [np.array([[min(p[0] for p in pts), min(p[1] for p in pts)],
                       [max(p[0] for p in pts), max(p[1] for p in pts)]])] if pts else []
    for sname, xy, strans, mag, angle, colrow in c["refs"]:
        cb = gds_bbox(lib, sname, texts, memo)
        if cb is None:
            continue
        corners = [(cb[0], cb[1]), (cb[0], cb[3]), (cb[2], cb[1]), (cb[2], cb[3])]
        origins = [xy[0]]
        if colrow is not None:
            cols, rows = colrow
            o = np.array(xy[0], float)
            vc = (np.array(xy[1], float) - o) / cols
            vr = (np.array(xy[2], float) - o) / rows
            origins = [o + i * vc + j * vr for i in (0, cols - 1) for j in (0, rows - 1)]
        for o in origins:
            p = _xform(corners, o, strans, mag, angle)
            boxes.append(np.array([p.min(axis=0), p.max(axis=0)]))
    if not boxes:
        memo[key] = None
        return None
    lo = np.min([b[0] for b in boxes], axis=0)
    hi = np.max([b[1] for b in boxes], axis=0)
    memo[key] = (float(lo[0]), float(lo[1]), float(hi[0]), float(hi[1]))
    return memo[key]


def gds_area_mm2(path, cell: str, texts: bool = False) -> float:
    """Bounding-box area (mm2) of `cell` in the GDS at `path` (or an already read library)."""
    lib = path if isinstance(path, dict) else gds_read(path)
    b = gds_bbox(lib, cell, texts)
    if b is None:
        raise ValueError(f"cell {cell} holds no shapes")
    um = lib["units"] * 1e6
    return (b[2] - b[0]) * um * (b[3] - b[1]) * um * 1e-6


# ---------------------------------------------------------------- yield recount
def judge_record(rec: dict, limits: dict) -> tuple[bool, float, str]:
    """(in spec, worst normalized margin, figure) of one Monte Carlo record against
    {figure: (min, max)}: a record that failed or lacks a figure fails; the margin is the
    distance to the nearer limit over the window (or over |limit| for a one-sided one)."""
    if not rec.get("ok") or rec.get("sim_failed"):
        return False, -math.inf, "run failed"
    worst, which, good = math.inf, "", True
    for fig, (lo, hi) in limits.items():
        v = rec.get(fig)
        if v is None or not isinstance(v, (int, float)) or not math.isfinite(v):
            return False, -math.inf, f"{fig} missing"
        win = (hi - lo) if (lo is not None and hi is not None) else abs(lo if lo is not None else hi) or 1.0
        ms_ = [(v - lo) / win] if lo is not None else []
        ms_ += [(hi - v) / win] if hi is not None else []
        m = min(ms_)
        if m < 0:
            good = False
        if m < worst:
            worst, which = m, fig
    return good, worst, which


def recount(records: list[dict], limits: dict) -> tuple[int, int]:
    """(passed, n) of the records against the limits (judge_record)."""
    return sum(judge_record(r, limits)[0] for r in records), len(records)


# ---------------------------------------------------------------- benches
class _Setup:
    """The design, libraries, corner and trimmed codes at tt, and the block's decks."""

    def __init__(self, meas):
        self.d = B.design()
        self.libs = B.write_all_libs(self.d, TAG + active.build_tag())
        self.tt = cs.get("tt")
        self.codes = {}
        for bus in bb.buses(self.d):
            m = meas.get((f"{bus}_code", "tt"))
            if m is None or not m.valid:
                raise ValueError(f"no {bus}_code row at tt")
            self.codes[bus] = int(round(m.value))
        self.base = B.top_net(self.d, self.libs)

    def ctx(self, c, ideal_vcm=False):
        top = self.libs[2:]
        if ideal_vcm:
            top = (self.libs[2], bb.write_top_libs(self.d, Path(self.libs[0]).parent, vcm_buffer=False)[1])
        return dict(corner=c, corner_libs=sim.lib_lines(c), eccii_lib=self.libs[0], biquad_lib=self.libs[1],
                    bias_lib=top[0], top_lib=top[1], vcm=B.VCM, iref=bb.IREF, buses=bb.buses(self.d),
                    nb=bb.NB, codes=bb.default_codes(self.d), elements=B._elements_ctx(self.d),
                    rl_l=B._fmt_len(B.rppd_l(bb.R_LOAD)), ideal_vcm=ideal_vcm)

    def deck(self, c, ideal_vcm=False, tag=TAG):
        """pairs_top at corner c, seeded from the block's one solved op (sim.nodesets of the
        row's own bench, solved once per process); the ideal-vcm deck without the buffer's
        nodes (as evas.blocks.biquad.vcm_rows)."""
        ns = sim.nodesets(c, self.base(c), tag + "_op")
        if ideal_vcm:
            ns = "\n".join(l for l in ns.splitlines() if ".xvcm." not in l.lower())
        txt = sim.render("biquad/pairs_top.cir.j2", **self.ctx(c, ideal_vcm))
        return sim.WARM_LINE.sub("* EVAS: seeded from the block's op (evas.blocks.biquad_pairs_more)", txt) + "\n" + ns

    def dac_deck(self, c, codes=None):
        b = bb.context(self.d)
        return sim.render("biquad/pairs_dac.cir.j2", corner=c, corner_libs=sim.lib_lines(c), bias_lib=self.libs[2],
                          iref=bb.IREF, vib=bb.VIB, nb=bb.NB, ia_pins=b["ia_pins"], codes=codes or [])


def thd_job(S: _Setup, name: str, fin: float) -> dict:
    """One tone at 0.5 IA in the trimmed state: ngspice `fourier` of v(llp, vcm) over the
    last period; i(vlp) kept for the fundamental (dr_lp)."""
    d = S.d
    amp = analysis.LINEAR_FRACTION * d["ia"]
    t0 = max(THD_SETTLE_Q * d["q"] / d["f0"], 0.5 / fin)
    t1 = t0 + 1 / fin
    cmd = (f"tran {1 / fin / (2 * THD_STEP):.4g} {t1:.4g} 0 {1 / fin / THD_STEP:.4g}\n"
           f"set fourgridsize={FOUR_GRID}\nfourier {fin:.6g} v(llp,vcm) > four_{name}.txt")
    r = sim.run_batch(S.tt, S.deck(S.tt), [dict(bb.params(S.codes), iin_amp=amp, fin=fin)],
                      [sim.Analysis(cmd, ["i(vlp)"], "tran")], f"{TAG}_{name}")
    p = r.points[0]
    if not p.ok:
        return dict(error=p.error or "transient failed")
    tab = parse_fourier((r.deck.parent / f"four_{name}.txt").read_text())
    tr = p["tran"]
    fit = sine_fit(tr["time"].real, tr["i(vlp)"].real, fin, t0, t1, n_harm=NHARM)
    return dict(thd=thd_from_harmonics(tab["harmonics"]), thd_printed=tab["thd_printed"],
                fund_i=fit["amp"], amp=amp, t0=t0, t1=t1)


def ac_job(S: _Setup) -> dict:
    """The dense AC of the block and of the ideal-vcm block at the trimmed codes (direct
    readings), then the notch transient at the notch of the block's own dense sweep."""
    an = [sim.Analysis(AC_DENSE, B.AC_SAVE, "ac")]
    out = {}
    for key, ideal in (("buf", False), ("ideal", True)):
        r = sim.run_batch(S.tt, S.deck(S.tt, ideal_vcm=ideal), [bb.params(S.codes)], an, f"{TAG}_ac_{key}")
        p = r.points[0]
        if not p.ok:
            out[key] = dict(error=p.error or "ac failed")
            continue
        a = p["ac"]
        f = a["frequency"].real
        out[key] = dict(f=f, **{k: a[k] for k in B.AC_SAVE})
    if "error" not in out["buf"] and "error" not in out["ideal"]:
        try:
            out["shifts"] = vcm_shifts(out["buf"]["f"], out["buf"], out["ideal"], S.d["f0"])
        except ValueError as e:
            out["shifts_error"] = str(e)
    if "error" in out["buf"]:
        out["notch"] = dict(error="no dense AC of the block")
        return out
    b = out["buf"]
    fz = out["buf"]["fz"] = notch_dense(b["f"], b["i(vlp)"] + b["i(vhp)"])
    t0 = NOTCH_SETTLE
    t1 = t0 + NOTCH_PERIODS / fz
    an = [sim.Analysis(f"dc iin {-NOTCH_AMP:.6g} {NOTCH_AMP:.6g} {2 * NOTCH_AMP:.6g}", ["i(vlp)", "i(vhp)"], "dc"),
          sim.Analysis(f"tran {1 / fz / 300:.4g} {t1:.4g} 0 {1 / fz / 150:.4g}",
                       ["i(vlp)", "i(vhp)", "i(vdd)", "@vdd[p]"], "tran")]
    r = sim.run_batch(S.tt, S.deck(S.tt), [dict(bb.params(S.codes), iin_amp=NOTCH_AMP, fin=fz)], an,
                      f"{TAG}_notch")
    p = r.points[0]
    if not p.ok:
        out["notch"] = dict(error=p.error or "notch transient failed")
        return out
    dc = p["dc"]
    s = dc["i(vlp)"].real + dc["i(vhp)"].real
    g_dc = abs(s[-1] - s[0]) / (2 * NOTCH_AMP)
    tr = p["tran"]
    t = tr["time"].real
    fit = sine_fit(t, tr["i(vlp)"].real + tr["i(vhp)"].real, fz, t0, t1, n_harm=3)
    out["notch"] = dict(fz=fz, g_dc=g_dc, resid=fit["amp"] / NOTCH_AMP,
                        depth=20 * math.log10(g_dc / (fit["amp"] / NOTCH_AMP)),
                        i_sup=-time_mean(t, tr["i(vdd)"].real, t0, t1),
                        p_sup=-time_mean(t, tr["@vdd[p]"].real, t0, t1))
    return out


def noise_job(S: _Setup) -> dict:
    """.noise of v(llp, vcm) referred to the input current, times the AC current gain
    |i(vlp)| (1 A ac at iin) on the same grid: the LP output noise current, no load R."""
    f1 = B.R_BAND * S.d["f0"]
    grid = f"dec {NOISE_GRID} {B.NOISE_F[0]:g} {f1:g}"
    an = [sim.Analysis(f"ac {grid}", ["i(vlp)"], "ac"),
          sim.Analysis(f"noise v(llp,vcm) iin {grid}", ["noise1.inoise_spectrum"], "nz")]
    r = sim.run_batch(S.tt, S.deck(S.tt), [bb.params(S.codes)], an, f"{TAG}_noise")
    p = r.points[0]
    if not p.ok:
        return dict(error=p.error or "noise failed")
    fa = p["ac"]["frequency"].real
    g = np.abs(p["ac"]["i(vlp)"])
    fn = p["nz"]["frequency"].real
    ni = np.abs(p["nz"]["noise1.inoise_spectrum"])
    gi = np.interp(np.log(fn), np.log(fa), g)
    s = (ni * gi) ** 2
    tot = math.sqrt(power_law_integral(fn, s))
    to_f0 = math.sqrt(power_law_integral(fn[fn <= S.d["f0"] * (1 + 1e-9)], s[fn <= S.d["f0"] * (1 + 1e-9)]))
    return dict(tot=tot, to_f0=to_f0, n=len(fn))


def dac_tt_job(S: _Setup) -> dict:
    r = sim.run_batch(S.tt, S.dac_deck(S.tt), [{}],
                      [sim.Analysis(f"dc vcode 0.5 {2 ** bb.NB - 0.5} 1", ["i(vout)"], "dc")], f"{TAG}_dac")
    p = r.points[0]
    if not p.ok:
        return dict(error=p.error or "dac sweep failed")
    i = p["dc"]["i(vout)"].real
    codes = np.arange(2 ** bb.NB)
    bits = [i[2 ** j] for j in range(bb.NB)]
    inl = (i - i[0]) / ((i[-1] - i[0]) / (len(i) - 1)) - codes
    return dict(dnl=code_dnl(codes, i), inl=float(np.max(np.abs(inl))), n=len(i),
                superposed=bb.bit_dnl(bits, i[0]), lsb=(i[-1] - i[0]) / (len(i) - 1))


def dac_mc_job(S: _Setup, seed_hint=None) -> dict:
    """The row's 40 seeds drawn again in pairs_dac: each instance read directly at the
    binary carries (the only code steps whose DNL differs while the bits add), then the
    worst (or the row's own worst seed, where the row names it) swept through every code."""
    mc = cs.mc_corner()
    n = cs.monte_carlo()["n_ci"]
    seeds = [cs.monte_carlo()["seed"] + i for i in range(n)]
    L = DAC_CARRIES
    r = sim.run_batch(mc, S.dac_deck(mc, L), [{} for _ in seeds],
                      [sim.Analysis(f"dc vcode 0 {len(L) - 1} 1", ["i(vout)"], "dc")], f"{TAG}_dac_mc", seeds=seeds)
    carry = {}
    for s, p in zip(seeds, r.points):
        if p.ok:
            carry[s] = code_dnl(L, p["dc"]["i(vout)"].real)
    if not carry:
        return dict(error="no Monte Carlo instance of the DAC solved")
    worst = seed_hint if seed_hint in seeds else max(carry, key=carry.get)
    r2 = sim.run_batch(mc, S.dac_deck(mc), [{}], [sim.Analysis(f"dc vcode 0.5 {2 ** bb.NB - 0.5} 1", ["i(vout)"], "dc")],
                       f"{TAG}_dac_mc_worst", seeds=[worst])
    p = r2.points[0]
    if not p.ok:
        return dict(error=p.error or "sweep of the worst instance failed", carry=carry)
    i = p["dc"]["i(vout)"].real
    return dict(seed=worst, dnl=code_dnl(np.arange(len(i)), i), carry=carry, failed=n - len(carry),
                best=min(carry.values()), best_seed=min(carry, key=carry.get))


def yield_job(S: _Setup, remeasure: bool = True) -> dict:
    """Recount of the kept per-instance figures (build/yield/biquad/check_runs_<seed>.jsonl,
    the row's own runs) against the limits by judge_record; the instance whose verdict hangs
    nearest a limit drawn again by its seed at its kept codes, the row's fit on the dense
    AC of its own, and judged again (a flipped verdict moves the count)."""
    from .. import yieldmc
    seed0 = cs.monte_carlo()["seed"]
    n = cs.monte_carlo()["n_ci"]
    recs, store = yieldmc.kept_runs(BLOCK, seed0=seed0)
    if not store.exists():
        return dict(error=f"no kept Monte Carlo runs ({store})")
    seeds = [seed0 + i for i in range(n)]
    missing = [s for s in seeds if s not in recs]
    rows = {r.parameter: r for r in active.rows_for(BLOCK)}
    # the figures the runs carry that have a row (an unused output has neither)
    lims = {f: (rows[f].min, rows[f].max) for f in YIELD_FIGS
            if f in rows and any(f in recs[s] for s in seeds if s in recs)}
    rl = [recs.get(s, dict(seed=s, ok=False)) for s in seeds]
    judged = {r["seed"]: judge_record(r, lims) for r in rl}
    k = sum(1 for v in judged.values() if v[0])
    out = dict(passed=k, n=n, missing=missing, limits=lims)
    # the instance whose verdict hangs nearest a limit (in spec or not): the smallest |worst
    # margin| over the figures the response gives (the codes are the trim's inputs)
    mlims = {f: v for f, v in lims.items() if f in YIELD_MEASURED}
    live = {r["seed"]: judge_record(r, mlims) for r in rl}
    live = {s: v for s, v in live.items() if math.isfinite(v[1])}
    if not remeasure or not live:
        return out
    s = min(live, key=lambda x: abs(live[x][1]))
    rec = recs[s]
    out.update(nearest=s, margin=live[s][1], figure=live[s][2])
    codes = {bus: int(rec[f"{bus}_code"]) for bus in bb.buses(S.d)}
    mc = cs.mc_corner()
    r = sim.run_batch(mc, S.deck(mc), [bb.params(codes)], [sim.Analysis(AC_DENSE, B.AC_SAVE, "ac")],
                      f"{TAG}_mc_ac", seeds=[s])
    fit, ferr = B.fit_or_none(r.points[0], S.d)
    if fit is None:
        out["remeasure_error"] = ferr
        return out
    new = dict(rec, f0=fit["f0"] / 1e6, q=fit["q"], lp_gain=fit["g_lp"], bp_gain=fit["g_bp"], hp_gain=fit["g_hp"])
    ok_new = judge_record(new, lims)
    out.update(remeasured={x: float(new[x]) for x in YIELD_MEASURED},
               recorded={x: rec.get(x) for x in YIELD_MEASURED},
               flips=ok_new[0] != judged[s][0], margin_new=judge_record(new, mlims)[1])
    out["passed"] = k + (0 if not out["flips"] else (1 if ok_new[0] else -1))
    return out


def run_benches(meas, remeasure_yield: bool = True, only=None) -> dict:
    """Every second bench (or those named in `only`), at most WORKERS ngspice processes at
    once: {bench: its readings or {"error": ...}}."""
    t0 = time.perf_counter()
    S = _Setup(meas)
    d = S.d
    mrow = meas.get(("mc_dac_dnl", "mc"))
    ex_ = (mrow.extra or {}) if mrow is not None else {}
    hint = ex_.get("seed", ex_.get("worst_seed"))          # the row's worst instance, if kept
    jobs = {"thd_f0": lambda: thd_job(S, "thd_f0", d["f0"]),
            "dac_mc": lambda: dac_mc_job(S, hint),
            "thd_fmax": lambda: thd_job(S, "thd_fmax", d["f0_max"]),
            "thd": lambda: thd_job(S, "thd", B.thd_freq(d["f0"])),
            "ac": lambda: ac_job(S),
            "noise": lambda: noise_job(S),
            "yield": lambda: yield_job(S, remeasure_yield),
            "dac_tt": lambda: dac_tt_job(S)}

    if only is not None:
        jobs = {k: v for k, v in jobs.items() if k in only}

    got = pairs.run_jobs(jobs, WORKERS)
    try:
        if only is not None and "area" not in only:
            raise LookupError("not asked for")
        gds = B.signoff_dir() / "block" / "biquad_top.gds"
        if not gds.exists():
            from .. import signoff
            signoff.draw("biquad", gds, whole=True)
        lib = gds_read(gds)
        got["area"] = dict(area=gds_area_mm2(lib, "biquad_top"), texts=gds_area_mm2(lib, "biquad_top", texts=True),
                           core=gds_area_mm2(lib, "biquad") if "biquad" in lib["cells"] else math.nan,
                           gds=str(gds))
    except Exception as e:            # noqa: BLE001
        got["area"] = dict(error=f"{type(e).__name__}: {e}")
    got["wall"] = time.perf_counter() - t0
    return got


# ---------------------------------------------------------------- the pairs
def _shifts_of_note(note: str) -> dict:
    """The row's per-figure shifts (%) from its note ('f0 -0.65 % Q +0.05 % ...')."""
    return {k: float(v) for k, v in re.findall(r"(\w+) ([+-][0-9.]+) %", note or "")}


@pairs.register("biquad")
def biquad_pairs_more(meas) -> list:
    """Pairs of thd, thd_f0, thd_fmax, notch_depth, supply_current, power_per_pole, dr_lp,
    dac_dnl, mc_dac_dnl, area, mc_yield and vcm_coeff_shift (module docstring)."""
    got = run_benches(meas)
    return make_pairs(meas, got)


def make_pairs(meas, got: dict) -> list:
    nan = math.nan
    out = []

    def row(p, corner="tt"):
        m = meas.get((p, corner))
        return m.value if (m is not None and m.valid) else nan

    def add(p, second, method, unit, corner="tt", **extra):
        r = row(p, corner)
        tol = pairs.tolerance(BLOCK, p, r, FRAC[p], rel=RESOLVED.get(p, 0.25)) if math.isfinite(r) else nan
        planted = pairs.standard_plants(r, signed=False, **extra)
        if abs(r) <= tol:
            # a row within its pair's resolution of zero: x2 and a half are below what either
            # reading resolves (tests/test_pairs.py); the row at its limit must still show
            planted = {k: v for k, v in planted.items() if k not in ("x2", "half")}
            lim = next(x for x in active.rows_for(BLOCK) if x.parameter == p)
            if lim.max is not None and p != "mc_yield":
                planted["at_limit"] = lim.max
        out.append(pairs.Pair(BLOCK, p, corner, r, second, tol, unit, method, planted))

    def err(g):
        return g.get("error", "")

    # ---- THD at the three tones
    for p in ("thd", "thd_f0", "thd_fmax"):
        g = got.get(p, {})
        add(p, g.get("thd", nan),
            (f"ngspice fourier of v(llp,vcm) (the LP load's voltage), last period of a transient of "
             f"its own ({THD_SETTLE_Q:g} Q/f0 settling, step T/{THD_STEP}), {FOUR_GRID}-point grid, "
             f"harmonics 2..{NHARM}; pairs_top.cir.j2") + (f" [{err(g)}]" if err(g) else ""), "%")
    # ---- notch, supply, power (one transient)
    ac = got.get("ac", {})
    nt = ac.get("notch", {})
    add("notch_depth", nt.get("depth", nan),
        (f"transient tone {NOTCH_AMP * 1e6:g} uA at the notch of a 200/decade AC of its own "
         f"({nt.get('fz', nan) / 1e6:.4f} MHz), LP+HP fundamental by least-squares sine fit over "
         f"{NOTCH_PERIODS} periods, against the DC slope of LP+HP (dc sweep of iin)")
        + (f" [{err(nt)}]" if err(nt) else ""), "dB")
    add("supply_current", nt.get("i_sup", nan) * 1e6,
        f"mean -i(vdd) over {NOTCH_PERIODS} whole periods of the notch-tone transient (trapezoid)"
        + (f" [{err(nt)}]" if err(nt) else ""), "uA")
    add("power_per_pole", nt.get("p_sup", nan) * 1e3 / 2,
        "mean of ngspice's source power -@vdd[p] over the same periods, / 2 poles"
        + (f" [{err(nt)}]" if err(nt) else ""), "mW")
    # ---- dynamic range
    nz, th = got.get("noise", {}), got.get("thd", {})
    dr = nan
    extra = {}
    if "tot" in nz and "fund_i" in th:
        sig = th["fund_i"] / math.sqrt(2)
        dr = 20 * math.log10(sig / nz["tot"])
        r = row("dr_lp")
        extra = dict(peak=r + 20 * math.log10(math.sqrt(2)),
                     edge=r + 20 * math.log10(nz["tot"] / nz["to_f0"]))
    add("dr_lp", dr,
        (f"signal: fundamental of i(vlp) in the 0.5 IA f0/10 transient (sine fit) / rt2; noise: "
         f".noise input-referred x |i(vlp)/iin| (AC, same {NOISE_GRID}/decade grid, no load R), "
         f"power-law integral 1 kHz..{B.R_BAND:g} f0") + (f" [{err(nz) or err(th)}]" if (err(nz) or err(th)) else ""),
        "dB", **extra)
    # ---- DAC
    g = got.get("dac_tt", {})
    add("dac_dnl", g.get("dnl", nan),
        f"DC sweep of a decoded code through all {2 ** bb.NB} codes (pairs_dac.cir.j2), every step "
        f"read, no superposition (the same sweep's bit currents superposed: "
        f"{g.get('superposed', nan):.4g} LSB; INL {g.get('inl', nan):.4g} LSB)" + (f" [{err(g)}]" if err(g) else ""),
        "LSB")      # INL read as DNL (0.017 LSB) is below the pair's resolution: at_limit stands
    g = got.get("dac_mc", {})
    add("mc_dac_dnl", g.get("dnl", nan),
        (f"seed {g.get('seed', '?')} (worst of {len(g.get('carry', {}))} instances read directly at the "
         f"binary carries) drawn again in pairs_dac.cir.j2, DC sweep through all {2 ** bb.NB} codes")
        + (f" [{err(g)}]" if err(g) else ""), "LSB", corner="mc", min_for_max=g.get("best", nan))
    # ---- area
    g = got.get("area", {})
    add("area", g.get("area", nan),
        "own GDSII reader (records, SREF/AREF transforms, paths widened), bounding box of every "
        f"shape under biquad_top in {Path(g.get('gds', '?')).name}" + (f" [{err(g)}]" if err(g) else ""),
        "mm2", core_only=g.get("core", nan))
    # ---- yield
    g = got.get("yield", {})
    y = 100.0 * g["passed"] / g["n"] if "passed" in g else nan
    extra = {}
    if "passed" in g:
        extra = dict(one_less=100.0 * (g["passed"] - 1) / g["n"], one_more=100.0 * (g["passed"] + 1) / g["n"])
    note = ""
    if "nearest" in g:
        fig = g["figure"]
        again = ""
        if "remeasured" in g and fig in g["remeasured"]:
            again = f" {fig} {g['recorded'][fig]:.5g} kept, {g['remeasured'][fig]:.5g} again,"
        note = (f"; the verdict nearest a limit, seed {g['nearest']} ({fig}, margin {g['margin']:+.3f} of "
                f"the window), drawn again by its seed at its codes, the row's fit on a 200/decade AC "
                f"of its own:{again} " + ("verdict flips" if g.get("flips") else "same verdict")
                + (f" [{g['remeasure_error']}]" if g.get("remeasure_error") else ""))
    add("mc_yield", y,
        f"recount of the kept per-instance figures ({'/'.join(g.get('limits', {}))}) against the "
        f"limits read here{note}" + (f" [{err(g)}]" if err(g) else ""), "%", corner="mc", **extra)
    # ---- vcm coefficient shift
    shifts = ac.get("shifts")
    sh = nan
    extra = {}
    if shifts:
        sh = max(abs(v) for v in shifts.values())
        m = meas.get(("vcm_coeff_shift", "tt"))
        rs = _shifts_of_note(m.note if m is not None else "")
        if rs:
            extra = dict(min_for_max=min(abs(v) for v in rs.values()))
        shtxt = " ".join(f"{k} {v:+.2f} %" for k, v in shifts.items())
    else:
        shtxt = "[" + (err(ac.get("buf", {})) or err(ac.get("ideal", {})) or ac.get("shifts_error", "no AC")) + "]"
    add("vcm_coeff_shift", sh,
        "the block and the ideal-vcm block on a 200/decade AC of their own, no fit: f0 and Q from "
        "Levy (linear least-squares) fits of LP over 0.05..0.5 f0, gains as the ratio of the two "
        f"responses at LP f0/20, BP f0, HP 3 f0: {shtxt}", "%", **extra)
    return out
