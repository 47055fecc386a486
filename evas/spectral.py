"""Coherent-sampling spectral measures (no window) and THD of a sampled sine.

`coherent(y, m)`: y holds N samples of a sine with exactly m cycles (m and N coprime,
typically m prime and N a power of two), so all signal power sits in bin m and every
harmonic k*m folds onto a single exact bin. No window is applied.

`thd(y, n_periods)`: THD in percent of a record holding an integer number of periods
(the ECCII/biquad benches use it with a uniformly resampled transient)."""
from __future__ import annotations

import math

import numpy as np


def fold(k: int, m: int, n: int) -> int:
    """Bin of the k-th harmonic of bin m in an n-point real FFT (aliased)."""
    b = (k * m) % n
    return n - b if b > n // 2 else b


def coherent(y, m: int, n_harm: int = 9) -> dict:
    """SFDR/THD/SNDR/SNR/ENOB of a coherently sampled record (dB; thd_pct in %).

    sfdr: signal over the largest other bin (DC excluded); thd: harmonics 2..n_harm
    (folded); sndr: signal over everything except DC."""
    y = np.asarray(y, dtype=float)
    n = len(y)
    if n < 8 or not (0 < m < n // 2) or math.gcd(m, n) != 1:
        raise ValueError(f"coherent: need 0 < m < N/2 and gcd(m, N) = 1 (m={m}, N={n})")
    if not np.all(np.isfinite(y)):
        nan = float("nan")
        return dict(sfdr=nan, thd=nan, thd_pct=nan, sndr=nan, snr=nan, enob=nan,
                    spur_bin=-1, n=n, m=m, amp=nan, spectrum_db=np.full(n // 2 + 1, nan))
    Y = np.fft.rfft(y) / n
    p = np.abs(Y) ** 2
    if n % 2 == 0:
        p[1:-1] *= 2   # one-sided power (Nyquist bin counted once)
    else:
        p[1:] *= 2
    ps = p[m]
    rest = p.copy()
    rest[0] = 0.0
    rest[m] = 0.0
    spur_bin = int(np.argmax(rest))
    harm_bins = sorted({fold(k, m, n) for k in range(2, n_harm + 1)} - {0, m})
    ph = float(sum(p[b] for b in harm_bins))
    pn = float(rest.sum())
    pnoise = max(pn - ph, 1e-300)
    tiny = 1e-300
    sndr = 10 * math.log10(ps / max(pn, tiny))
    return dict(sfdr=10 * math.log10(ps / max(rest[spur_bin], tiny)),
                thd=10 * math.log10(max(ph, tiny) / ps), thd_pct=100 * math.sqrt(ph / ps),
                sndr=sndr, snr=10 * math.log10(ps / pnoise), enob=(sndr - 1.76) / 6.02,
                spur_bin=spur_bin, n=n, m=m, amp=float(math.sqrt(2 * ps)),
                spectrum_db=10 * np.log10(np.maximum(p, tiny) / ps))


def thd(y, n_periods: int, n_harm: int = 9) -> float:
    """THD in percent of a record holding exactly `n_periods` periods of a sine
    (uniform samples, integer number of periods, no window)."""
    y = np.asarray(y, dtype=float)
    n = len(y)
    if n_periods < 1 or n < 2 * (n_harm + 1) * n_periods:
        raise ValueError(f"thd: record of {n} samples too short for {n_periods} periods "
                         f"and {n_harm} harmonics")
    if not np.all(np.isfinite(y)):
        return float("nan")
    Y = np.abs(np.fft.rfft(y - y.mean()))
    fund = Y[n_periods]
    if fund <= 0:
        return float("nan")
    h = [Y[k * n_periods] for k in range(2, n_harm + 1) if k * n_periods < len(Y)]
    return float(100 * math.sqrt(sum(x * x for x in h)) / fund)
