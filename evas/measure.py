"""Measurements (CACE style: one kind per function, registered by name).

ngspice writes the data; these functions turn it into figures."""
from __future__ import annotations

import math

import numpy as np
from scipy.optimize import least_squares

MEASURES = {}


def measure(name):
    def deco(fn):
        MEASURES[name] = fn
        return fn
    return deco


def _biquad_terms(f, f0, q):
    s = 2j * np.pi * f
    w0 = 2 * np.pi * f0
    d = s ** 2 + s * w0 / q + w0 ** 2
    return w0 ** 2 / d, s * (w0 / q) / d, s ** 2 / d


@measure("section_fit")
def fit_section(f, lp=None, bp=None, hp=None, f0_guess=1e6, q_guess=0.7,
                band=(0.1, 4.0), extra_pole=True) -> dict:
    """Least-squares fit of LP/BP/HP current responses sharing w0 and Q.

    Model per output: g * {w0^2, s w0/Q, s^2}/(s^2 + s w0/Q + w0^2) * P(s), with
    P(s) = 1/(1 + s/(wp qp) + s^2/wp^2) a common second-order parasitic factor (the
    conveyors' bandwidth, peaking allowed) so the fit of w0 and Q is not biased by it.
    Fitted over band*f0_guess on the relative (log) error. Returns f0, q, gains,
    worst relative residual, and fp (parasitic pole, Hz)."""
    f = np.asarray(f)
    m = (f >= band[0] * f0_guess) & (f <= band[1] * f0_guess)
    ff = f[m]
    data = [(k, np.asarray(v)[m]) for k, v in (("lp", lp), ("bp", bp), ("hp", hp)) if v is not None]

    def model(p, k):
        f0, q = math.exp(p[0]), math.exp(p[1])
        lp_, bp_, hp_ = _biquad_terms(ff, f0, q)
        base = {"lp": lp_, "bp": bp_, "hp": hp_}[k]
        if extra_pole:
            x = 1j * ff / math.exp(p[2])
            base = base / (1 + x / math.exp(p[3 + len(data)]) + x * x)
        return base

    def resid(p):
        out = []
        for i, (k, y) in enumerate(data):
            g = p[3 + i]
            r = np.log((g * model(p, k) + 1e-30) / (y + 1e-30))
            out.append(r.real)
            out.append(np.angle(np.exp(1j * r.imag)))
        return np.concatenate(out)

    g0 = []
    for k, y in data:
        g0.append(float(np.median(np.abs(y))) if k == "bp" else float(np.abs(y[0] if k == "lp" else y[-1])))
    p0 = [math.log(f0_guess), math.log(q_guess), math.log(20 * f0_guess)] + [max(g, 1e-6) for g in g0] + [math.log(0.7)]
    lb = [math.log(f0_guess / 5), math.log(0.05), math.log(2 * f0_guess)] + [-10.0] * len(data) + [math.log(0.2)]
    ub = [math.log(f0_guess * 5), math.log(100), math.log(1e4 * f0_guess)] + [10.0] * len(data) + [math.log(5.0)]
    r = least_squares(resid, p0, bounds=(lb, ub), x_scale="jac")
    out = dict(f0=math.exp(r.x[0]), q=math.exp(r.x[1]), fp=math.exp(r.x[2]), qp=math.exp(r.x[-1]),
               resid=float(np.max(np.abs(r.fun))) if r.fun.size else math.nan)
    for i, (k, _) in enumerate(data):
        out[f"g_{k}"] = float(r.x[3 + i])
    return out


@measure("bw_3db")
def bw_3db(f, h) -> float:
    """-3 dB frequency of |h| relative to its low-frequency value (log interpolation)."""
    a = np.abs(np.asarray(h))
    ref = a[0]
    below = np.nonzero(a < ref / math.sqrt(2))[0]
    if below.size == 0:
        return math.nan
    i = below[0]
    if i == 0:   # already below -3 dB at the first point: no measurable bandwidth
        return math.nan
    x0, x1 = math.log(f[i - 1]), math.log(f[i])
    y0, y1 = 20 * math.log10(a[i - 1] / ref), 20 * math.log10(a[i] / ref)
    return float(math.exp(x0 + (-3.0103 - y0) * (x1 - x0) / (y1 - y0)))


@measure("thd")
def thd(y, n_periods: int, n_harm: int = 9) -> float:
    """THD in % of a record holding exactly n_periods of the fundamental (evas.spectral)."""
    from .spectral import thd as _thd
    return _thd(y, n_periods, n_harm)


def resample_uniform(t, y, t0, t1, n):
    """Uniform resampling of a transient waveform on [t0, t1) with n points."""
    tt = t0 + (t1 - t0) * np.arange(n) / n
    return np.interp(tt, t, y)


@measure("at_freq")
def at_freq(f, h, f0):
    """Complex response at f0 (interpolated on log f, magnitude and phase)."""
    lf = np.log(f)
    mag = np.interp(math.log(f0), lf, np.log(np.abs(h)))
    ph = np.interp(math.log(f0), lf, np.unwrap(np.angle(h)))
    return complex(math.exp(mag) * np.exp(1j * ph))


# ---------------------------------------------------------------- read at the pins
# What a user with a network analyser reads on the block's outputs (issue 27): no model,
# no fit. Phase and magnitude are interpolated on log f by a cubic through the sweep's
# points (15 a decade: the interpolation error on a second-order response is < 1e-4).

def _spline(f, y):
    from scipy.interpolate import CubicSpline
    return CubicSpline(np.log(np.asarray(f, dtype=float)), np.asarray(y, dtype=float))


def _band(f, lo=None, hi=None):
    """Indices of the sweep's points in [lo, hi] (an open end where None)."""
    m = np.ones(f.size, bool)
    if lo is not None:
        m &= f >= lo
    if hi is not None:
        m &= f <= hi
    return np.nonzero(m)[0]


def _crossing(f, y, level, lo=None, hi=None, rising=None):
    """First frequency in [lo, hi] where y (on the sweep's points) crosses `level`, refined
    on the cubic through the points; nan if it does not cross there."""
    f = np.asarray(f, dtype=float)
    y = np.asarray(y, dtype=float)
    idx = _band(f, lo, hi)
    s = _spline(f, y)
    for i in idx[:-1]:
        a, b = y[i] - level, y[i + 1] - level
        if a == 0:
            return float(f[i])
        if a * b < 0 and (rising is None or (b > a) == rising):
            from scipy.optimize import brentq
            x = brentq(lambda x: s(x) - level, math.log(f[i]), math.log(f[i + 1]), xtol=1e-12)
            return float(math.exp(x))
    return math.nan


@measure("phase_cross")
def phase_cross(f, h, deg: float, lo=None, hi=None) -> float:
    """Frequency where the phase of h, relative to its DC phase, reaches `deg` degrees
    (e.g. -90: an LP or HP section's f0). The DC phase is the multiple of 90 deg nearest
    the sweep's first point (an LP reads 0 or 180 there, an HP 180 or 0, a BP +-90): the
    first point itself already lags (1.6 deg at 0.02 f0, Q 0.707)."""
    ph = np.degrees(np.unwrap(np.angle(np.asarray(h))))
    return _crossing(f, ph - 90.0 * round(ph[0] / 90.0), deg, lo, hi)


@measure("peak")
def peak(f, h, lo=None, hi=None) -> tuple[float, float]:
    """(frequency, |h|) of the largest |h| in [lo, hi], refined on the cubic of |h| in dB
    through the sweep's points around the largest point."""
    f = np.asarray(f, dtype=float)
    a = np.abs(np.asarray(h))
    idx = _band(f, lo, hi)
    i = idx[np.argmax(a[idx])]
    if i in (0, f.size - 1) or i in (idx[0], idx[-1]):
        return float(f[i]), float(a[i])
    s = _spline(f, 20 * np.log10(a))
    from scipy.optimize import minimize_scalar
    r = minimize_scalar(lambda x: -s(x), bounds=(math.log(f[i - 1]), math.log(f[i + 1])),
                        method="bounded", options=dict(xatol=1e-10))
    return float(math.exp(r.x)), float(10 ** (-r.fun / 20))


def mag_at(f, h, f1) -> float:
    """|h| at f1 on the cubic of |h| in dB through the sweep's points."""
    return float(10 ** (_spline(f, 20 * np.log10(np.abs(np.asarray(h))))(math.log(f1)) / 20))


@measure("read_section")
def read_section(f, lp=None, bp=None, hp=None) -> dict:
    """The section's figures as read at its outputs (each given output a complex current
    response on the sweep f):
    - f0: the main output's reading: LP phase -90 deg from its DC phase; for a section
      without LP the BP peak; for an HP-only section the HP phase -90 deg from its
      low-frequency phase (+180 deg ideal, +90 at f0).
    - q: BP centre over its -3 dB width where there is a BP output; else |LP(f0)| / |LP(DC)|
      (an LP-only section: at w0 the LP magnitude is Q times its DC gain; the LP peak ratio
      has no solution at Q <= 0.707); an HP-only section |HP(f0)| / its passband.
    - g_lp: |LP| at the sweep's first point (the passband, <= 0.02 f0);
      g_bp: |BP| at its peak; g_hp: |HP| in its passband, read at 3 f0 against the ideal
      second-order HP's own |s^2/D| there with the read f0 and Q (0.994 at Q 0.707)."""
    f = np.asarray(f, dtype=float)
    out = dict(f0=math.nan, q=math.nan, g_lp=math.nan, g_bp=math.nan, g_hp=math.nan)
    if lp is not None:
        out["g_lp"] = float(abs(lp[0]))
        out["f0"] = phase_cross(f, lp, -90.0)
    if bp is not None:
        fpk, apk = peak(f, bp)
        out["g_bp"] = apk
        if lp is None:
            out["f0"] = fpk
        lo = _crossing(f, 20 * np.log10(np.abs(bp) / apk), -3.0103, hi=fpk, rising=True)
        hi = _crossing(f, 20 * np.log10(np.abs(bp) / apk), -3.0103, lo=fpk, rising=False)
        out["q"] = fpk / (hi - lo) if math.isfinite(lo) and math.isfinite(hi) else math.nan
        out["f_bp_peak"] = fpk
    if hp is not None and lp is None and bp is None:
        out["f0"] = phase_cross(f, hp, -90.0)
    if not math.isfinite(out["q"]) and lp is not None and math.isfinite(out["f0"]):
        out["q"] = mag_at(f, lp, out["f0"]) / out["g_lp"]
    if hp is not None and math.isfinite(out["f0"]) and math.isfinite(out["q"]):
        f3 = 3 * out["f0"]
        ideal = abs(_biquad_terms(np.array([f3]), out["f0"], out["q"])[2][0])
        out["g_hp"] = mag_at(f, hp, f3) / ideal
        if lp is None and bp is None:
            out["q"] = mag_at(f, hp, out["f0"]) / out["g_hp"]
    return out
