"""ECCII block: real ngspice runs held against specs/limits.yaml (block: eccii).

Every figure is measured from a simulation; the limits are read from the spec table,
never written here. The n = 1 planted fault must make mirror_n and the gain rows fail."""
from __future__ import annotations

import math
import os

import numpy as np
import pytest
import yaml

from evas import ROOT, corners
from evas.blocks import eccii as E

def _rows():
    rows = yaml.safe_load((ROOT / "specs" / "limits.yaml").read_text())["rows"]
    return {r["parameter"]: r for r in rows if r.get("block") == "eccii"}


ROWS = _rows()
NOMINAL = [p for p, r in ROWS.items() if r["corners"] != "mc"]
MC = [p for p, r in ROWS.items() if r["corners"] == "mc"]
SHORT = [c.name for c in corners.form("short")]


def test_limits_cover_block():
    produced = set(E.UNITS)
    assert set(ROWS) <= produced, f"rows without a measurement: {set(ROWS) - produced}"
    for p, r in ROWS.items():
        assert E.UNITS[p] == (r.get("unit") or ""), f"{p}: unit {E.UNITS[p]!r} != {r.get('unit')!r}"



# Every row of the conveyor (tt/slow/fast and the mismatch MC at 1.08 V) is gated by the
# check step of `make test` (evas check --block eccii: limits, gaps list, stale entries)
# and the n = 1 fault by its faults step (n1_eccii): no test repeats them.


def test_failed_point_is_nan_not_pass():
    from evas import sim
    c = corners.get("tt")
    bad = sim.BatchResult(corner=c, points=[sim.PointResult(i, {}, ok=False) for i in range(13)],
                          wall=0, log="", deck=None)
    out = E.measure_dc(bad)
    for p, (v, ok, _) in out.items():
        assert not ok and math.isnan(v), p


def test_thd_and_bw_measures():
    f0 = 1e6
    t = np.linspace(0, 6 / f0, 6001)
    y = np.sin(2 * np.pi * f0 * t) + 0.01 * np.sin(2 * np.pi * 3 * f0 * t)
    assert abs(E.thd(t, y) - 1.0) < 0.05
    f = np.logspace(4, 9, 200)
    h = 1 / (1 + 1j * f / 30e6)
    assert abs(E.bw3db(f, h) / 30e6 - 1) < 0.02


@pytest.mark.spice
def test_gmid_tables_are_sane():
    from evas import gmid
    for dev in ("nmos", "pmos"):
        wi = gmid.gmid_wi(dev, 0.5e-6)
        assert 20 < wi < 40          # 1/(n UT) with n between 1 and 2
        w = gmid.width_for(20e-6, 0.1, 0.5e-6, dev)
        assert 1e-6 < w < 5e-3


@pytest.mark.spice
def test_xschem_view_matches_cell(tmp_path):
    """The xschem schematic netlists to the same devices as the SPICE template."""
    import subprocess
    from conftest import require
    require("xschem")
    E.write_xschem(tmp_path)
    rc = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "xschem", "xschemrc")
    txt = E.render_subckt()
    for pol, stem in (("p", "eccii"), ("n", "eccii_n")):
        subprocess.run(["xschem", "--rcfile", rc, "-n", "-s", "-q", "-x", "-o", str(tmp_path),
                        "-N", f"{stem}.spice", str(tmp_path / f"{stem}.sch")],
                       check=True, capture_output=True, timeout=120)
        got = {l.split()[0]: l.split()[1:] for l in (tmp_path / f"{stem}.spice").read_text().splitlines()
               if l.startswith("X")}
        body = txt.split(f".subckt eccii_{pol} ", 1)[1].split(".ends", 1)[0]
        ref = {l.split()[0]: l.split()[1:] for l in body.splitlines()[1:]
               if l.strip() and not l.startswith("*")}
        assert set(got) == set(ref)
        for k in ref:
            assert got[k][:len(ref[k])] == ref[k], k
