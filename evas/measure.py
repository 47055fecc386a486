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
