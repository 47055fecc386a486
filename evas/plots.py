"""Small PNG plots for reports (matplotlib, Agg). Each plot names its bench and corners."""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np


def _plt():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def bode_section(path: Path, curves: dict, ideal: dict, title: str, bench: str):
    """curves: {corner: (f, {"LP": h, "BP": h, "HP": h})}; ideal: {"LP": h(f)...} on ideal['f']."""
    plt = _plt()
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=90)
    colors = {"LP": "#4477aa", "BP": "#228833", "HP": "#cc6677"}
    styles = ["-", "--", ":", "-.", (0, (1, 1))]
    for k, h in ideal.items():
        if k == "f":
            continue
        ax.semilogx(ideal["f"], 20 * np.log10(np.abs(h)), color="k", lw=0.8, alpha=0.6)
    for j, (corner, (f, hs)) in enumerate(curves.items()):
        for k, h in hs.items():
            ax.semilogx(f, 20 * np.log10(np.abs(h) + 1e-30), color=colors.get(k, None),
                        ls=styles[j % len(styles)], lw=1.2, label=f"{k} {corner}")
    ax.set_ylim(-40, 10)
    ax.set_xlabel("frequency [Hz]")
    ax.set_ylabel("current gain [dB]")
    ax.grid(True, which="both", alpha=0.3)
    ax.set_title(f"{title}\n{bench}; black: ideal eq. (5)", fontsize=8)
    ax.legend(fontsize=6, ncol=3)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)


def xy(path: Path, x, ys: dict, xlabel: str, ylabel: str, title: str, logx=False, hline=None):
    plt = _plt()
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=90)
    for k, y in ys.items():
        (ax.semilogx if logx else ax.plot)(x, y, marker="o", ms=3, label=k)
    if hline is not None:
        ax.axhline(hline, color="r", ls="--", lw=0.8)
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.set_title(title, fontsize=8)
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path)
    plt.close(fig)
