"""gm/ID lookup tables that EVAS builds itself from ngspice DC sweeps of the kit devices.

For each corner and device (sg13_lv_nmos / sg13_lv_pmos) one ngspice process sweeps
Vgs at two drain voltages for a set of channel lengths (W = 10 um, ng = 1, source and
bulk grounded; PMOS is swept with negative voltages). Python differentiates the data:
gm = dId/dVgs, gds = dId/dVds. Tables are cached in build/gmid/ (ignored by git), keyed
on a hash of the kit model files and the sweep settings, so a kit update rebuilds them.

    tab = table("tt", "nmos")
    w = width_for(I=20e-6, ic=0.03, L=0.5e-6, dev="nmos")     # first-cut sizing
    lookup("nmos", L=0.5e-6, gm_id=20, what="vgs")

Inversion coefficient: IC is inferred EKV-style from gm/ID itself,
gm/ID = (gm/ID)_wi * 2 / (1 + sqrt(1 + 4 IC)), with (gm/ID)_wi the weak-inversion
plateau of the same table (so n is the kit's, not a textbook number)."""
from __future__ import annotations

import hashlib
from functools import lru_cache
from pathlib import Path

import numpy as np

from . import ROOT
from . import corners as _corners
from . import sim

GMID_DIR = ROOT / "build" / "gmid"
LENGTHS = (0.13e-6, 0.25e-6, 0.5e-6, 1e-6, 2e-6, 4e-6)
W_SWEEP = 10e-6
VDS = 0.6          # |Vds| of the table
DVDS = 0.05        # second sweep for gds
VSTEP = 0.005
DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


def kit_hash() -> str:
    mdir = sim.pdk_root() / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    h = hashlib.sha1()
    for f in sorted(mdir.glob("sg13g2_moslv*.lib")) + [mdir / "cornerMOSlv.lib"]:
        h.update(f.name.encode())
        h.update(f.read_bytes())
    h.update(repr((LENGTHS, W_SWEEP, VDS, DVDS, VSTEP)).encode())
    return h.hexdigest()[:12]


def _deck(corner, dev: str) -> str:
    sgn = 1 if dev == "nmos" else -1
    return "\n".join([
        f"* EVAS gm/ID sweep {DEVICES[dev]} corner {corner.name}",
        sim.lib_lines(corner),
        f".param ll={LENGTHS[0]} vdd0={sgn * VDS}",
        "VD d 0 {vdd0}",
        "VG g 0 0",
        f"XM1 d g 0 0 {DEVICES[dev]} w={W_SWEEP} l={{ll}} ng=1",
        ""])


def build(corner_name: str, dev: str) -> dict:
    """Run the sweep for one corner/device; returns arrays (per um of width)."""
    corner = _corners.get(corner_name) if isinstance(corner_name, str) else corner_name
    sgn = 1 if dev == "nmos" else -1
    pts = []
    for L in LENGTHS:
        for vd in (VDS, VDS + DVDS):
            pts.append({"ll": L, "vdd0": sgn * vd})
    stop = sgn * 1.2
    an = [sim.Analysis(cmd=f"dc vg 0 {stop:g} {sgn * VSTEP:g}", save=["i(vd)"], name="dc")]
    res = sim.run_batch(corner, _deck(corner, dev), pts, an, tag=f"gmid_{dev}")
    if res.failed:
        raise RuntimeError(f"gmid: sweep failed for {dev} at {corner.name}: {res.failed[0].error}")
    vgs = None
    ids, gms, gdss = [], [], []
    for j in range(len(LENGTHS)):
        a, b = res.points[2 * j], res.points[2 * j + 1]
        v = np.abs(a["dc"]["v-sweep"]) if "v-sweep" in a["dc"] else np.abs(next(iter(a["dc"].values())))
        ia = np.abs(a["dc"]["i(vd)"]) / (W_SWEEP * 1e6)
        ib = np.abs(b["dc"]["i(vd)"]) / (W_SWEEP * 1e6)
        vgs = v
        ids.append(ia)
        gms.append(np.gradient(ia, v))
        gdss.append((ib - ia) / DVDS)
    return {"vgs": vgs, "L": np.array(LENGTHS), "id": np.array(ids), "gm": np.array(gms),
            "gds": np.array(gdss)}


@lru_cache(maxsize=None)
def table(corner_name: str = "tt", dev: str = "nmos") -> dict:
    """Cached table for a corner and device (build/gmid/<kit hash>/<corner>_<dev>.npz)."""
    path = GMID_DIR / kit_hash() / f"{corner_name}_{dev}.npz"
    if path.exists():
        d = np.load(path)
        return {k: d[k] for k in d.files}
    d = build(corner_name, dev)
    path.parent.mkdir(parents=True, exist_ok=True)
    np.savez(path, **d)
    return d


def _curve(dev: str, L: float, corner: str):
    """Curves at length L (interpolated in log L between table lengths), W = 1 um."""
    t = table(corner, dev)
    Ls = t["L"]
    if L <= Ls[0]:
        j0, j1, f = 0, 0, 0.0
    elif L >= Ls[-1]:
        j0, j1, f = len(Ls) - 1, len(Ls) - 1, 0.0
    else:
        j1 = int(np.searchsorted(Ls, L))
        j0 = j1 - 1
        f = (np.log(L) - np.log(Ls[j0])) / (np.log(Ls[j1]) - np.log(Ls[j0]))

    def mix(key):
        a, b = t[key][j0], t[key][j1]
        if key == "id":
            return np.exp((1 - f) * np.log(np.maximum(a, 1e-30)) + f * np.log(np.maximum(b, 1e-30)))
        return (1 - f) * a + f * b
    idd, gm, gds = mix("id"), mix("gm"), mix("gds")
    ok = idd > 1e-13
    return t["vgs"][ok], idd[ok], gm[ok], gds[ok]


def gmid_wi(dev: str, L: float, corner: str = "tt") -> float:
    """Weak-inversion plateau of gm/ID = 1/(n UT)."""
    v, i, gm, _ = _curve(dev, L, corner)
    g = gm / i
    sel = (i > 1e-10) & (i < 1e-7)   # per um: deep weak inversion, above leakage floor
    return float(np.max(g[sel])) if sel.any() else float(np.max(g))


def ic_from_gmid(gm_id: float, wi: float) -> float:
    r = 2 * wi / gm_id - 1
    return max((r * r - 1) / 4, 0.0)


def gmid_from_ic(ic: float, wi: float) -> float:
    return wi * 2 / (1 + np.sqrt(1 + 4 * ic))


def lookup(dev: str, L: float, gm_id: float, what: str = "id_w", corner: str = "tt") -> float:
    """Quantity at a given gm/ID: 'id_w' (A per um of W), 'vgs', 'gds_id' (1/V), 'gm_gds'."""
    v, i, gm, gds = _curve(dev, L, corner)
    g = gm / i
    # use the monotonic (falling) branch above the weak-inversion peak
    k = int(np.argmax(np.where(i > 1e-10, g, 0)))
    g, v, i, gm, gds = g[k:], v[k:], i[k:], gm[k:], gds[k:]
    order = np.argsort(g)
    x = g[order]
    if what == "id_w":
        return float(np.exp(np.interp(gm_id, x, np.log(i[order]))))
    if what == "vgs":
        return float(np.interp(gm_id, x, v[order]))
    if what == "gds_id":
        return float(np.interp(gm_id, x, (gds / i)[order]))
    if what == "gm_gds":
        return float(np.interp(gm_id, x, (gm / np.maximum(gds, 1e-15))[order]))
    raise KeyError(f"lookup: unknown quantity {what!r}")


def width_for(I: float, ic: float, L: float, dev: str = "nmos", corner: str = "tt") -> float:
    """Width (m) that carries I at inversion coefficient ic and length L."""
    wi = gmid_wi(dev, L, corner)
    jd = lookup(dev, L, gmid_from_ic(ic, wi), "id_w", corner)
    return I / jd * 1e-6
