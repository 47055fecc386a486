"""Sign-off infrastructure on the mirror proof cell (cells/mirror): DRC, LVS, PEX,
layout check, and planted layout faults that each check must catch.

Needs klayout (app, for the SG13_dev PCells), the IHP kit, and the `signoff` extra
(klayout, pandas, docopt) in the venv; PEX uses build/kpex-venv when present
(`make kpex-venv`), else the klayout.db lumped-C fallback."""
from pathlib import Path

import pytest

from evas import ROOT, corners, faults, signoff, sim
from evas.layout import cc

CELL = "mirror"
CDL = ROOT / "cells" / "mirror" / "mirror.cdl"
OUT = ROOT / "build" / "test_signoff"


@pytest.fixture(scope="module")
def clean_gds():
    return signoff.draw(CELL, OUT / "clean" / "mirror.gds")


def _fault(name, tag=None):
    """GDS of the mirror with a planted fault: tests/faults/<name>.patch applied to a copy
    of the product, whose own generator draws it (the product has no fault switch);
    `tag` keeps parallel tests (xdist) on separate folders."""
    return faults.draw_planted(name, OUT / (tag or name))


# ---------------------------------------------------------------- pure helpers
def test_cc_patterns():
    assert cc.cc_pattern({"A": 1, "B": 2}) == ["DBABD"]
    assert cc.cc_pattern({"A": 2, "B": 2}) == ["DABBAD"]
    assert cc.cc_pattern({"A": 4, "B": 4}, rows=2) == ["DABBAD", "DBAABD"]
    for counts, rows in [({"A": 1, "B": 2}, 1), ({"A": 2, "B": 4}, 1), ({"A": 2, "B": 2, "C": 4}, 1),
                         ({"A": 4, "B": 4}, 2), ({"A": 2, "B": 4}, 2)]:
        pat = cc.cc_pattern(counts, rows=rows)
        units = [(ch, x, y, 1.0) for ch, x, y in cc.unit_positions(pat, 3.4, 6.0) if ch != "D"]
        assert cc.centroid_spread(cc.centroids(units)) < 1e-9, pat
        assert all(sum(r.count(k) for r in pat) == n for k, n in counts.items())
    with pytest.raises(ValueError):
        cc.cc_pattern({"A": 1, "B": 3})          # two odd counts: no 1-D centroid


def test_netlist_check_and_ngspice_ready():
    sch = signoff.parse_subckt(CDL, CELL)
    assert sch.ports == ["d", "o", "vss"] and len(sch.devices) == 3
    lvs_style = """.SUBCKT mirror vss o d
M$1 vss vss vss vss sg13_lv_nmos L=2u W=8u AS=2.72p
M$3 vss d o vss sg13_lv_nmos L=2u W=8u
M$4 vss d d vss sg13_lv_nmos L=2u W=4u
C$5 d vss cap_cmim w=7u l=7u A=49p P=28u
.ENDS mirror
"""
    ready = signoff.ngspice_ready(lvs_style)
    assert "XM$3 vss d o vss sg13_lv_nmos" in ready and "A=49p" not in ready and "XC$5" in ready
    ext = signoff.parse_subckt(lvs_style.replace("C$5 d vss cap_cmim w=7u l=7u A=49p P=28u\n", ""), CELL)
    assert signoff.check_netlist(sch, ext).ok
    bad = signoff.parse_subckt(lvs_style.replace("W=4u", "W=3.5u"), CELL)
    assert not signoff.check_netlist(sch, bad).ok
    nopin = signoff.parse_subckt(lvs_style.replace(".SUBCKT mirror vss o d", ".SUBCKT mirror o d"), CELL)
    assert signoff.check_netlist(sch, nopin).missing_pins == ["vss"]


# ---------------------------------------------------------------- clean cell
def test_clean_layout_check(clean_gds):
    r = signoff.layout_check(clean_gds, CELL)
    assert r.ok, r.summary()
    assert r.rings and r.rings[0]["closed"] and r.rings[0]["encloses"] == [CELL]
    assert r.shields and r.shields[0]["tied_to_ring"]
    g = r.groups[CELL]
    assert g["devices"] == {"A": 1, "B": 2} and g["dummies"] == 2 and g["spread_um"] < 1e-3


def test_clean_drc(clean_gds):
    r = signoff.drc(clean_gds, CELL, OUT / "clean" / "drc")
    assert r.lyrdb and r.rules_checked > 500, r.summary()   # the full deck ran
    assert r.ok and r.total == 0, r.summary()


def test_clean_lvs(clean_gds):
    r = signoff.lvs(clean_gds, CDL, CELL, OUT / "clean" / "lvs")
    assert r.match, r.summary()
    assert r.circuits and all(v.startswith("Match") for v in r.circuits.values())


@pytest.mark.spice
def test_clean_pex_simulates(clean_gds):
    r = signoff.pex(clean_gds, CDL, CELL, OUT / "clean" / "pex")
    assert r.ok, r.summary()
    assert sorted(r.ports) == ["d", "o", "vss"] and r.n_cap > 0
    # the mirror ratio from the extracted netlist, as in tests/cases/mirror/bench.cir.j2
    c = corners.get("tt")
    conn = {"d": "d", "o": "o", "vss": "0"}
    deck = "\n".join([
        "* EVAS post-layout mirror check", sim.lib_lines(c), f".include {r.netlist}",
        ".param iref=10u vout=0.45", "VDD vdd 0 1.2", "IREF vdd d {iref}",
        f"XMIR {' '.join(conn[p.lower()] for p in r.ports)} mirror",
        "VOUT vo 0 {vout}", "VMEAS vo o 0", ".end"])
    b = sim.run_batch(c, deck, [{"iref": 10e-6}], [sim.Analysis("op", ["i(vmeas)", "v(d)"], "op")],
                      "t_signoff_pex")
    p = b.points[0]
    assert p.ok, p.error or b.log[-2000:]
    ratio = abs(p["op"]["i(vmeas)"][0]) / 10e-6
    assert ratio == pytest.approx(2.0, rel=0.05)
    assert 0.2 < p["op"]["v(d)"][0] < 1.0


def test_restore_fingers_gives_merged_units_back():
    """LVS merges the two 4 um units of the mirror's output into one 8 um card: the
    extracted netlist gets ng = 2 (the schematic's unit, same L and gate net), a unit
    alone keeps no ng, and a width that is no whole multiple of a unit is left alone."""
    sch = CDL.read_text()
    ext = """.SUBCKT mirror vss o d
XM$3 vss d o vss sg13_lv_nmos L=2u W=8u
XM$4 vss d d vss sg13_lv_nmos L=2u W=4u
XM$5 vss d o vss sg13_lv_nmos L=2u W=6u
XM$6 vss d o vss sg13_lv_nmos L=1u W=8u
.ENDS mirror
"""
    got = signoff.restore_fingers(ext, sch).splitlines()
    assert got[1].endswith("W=8u ng=2") and got[2].endswith("W=4u")
    assert got[3].endswith("W=6u") and got[4].endswith("W=8u")


# ---------------------------------------------------------------- planted faults
def test_fault_poly_space_caught_by_drc():
    r = signoff.drc(_fault("mirror_poly_space"), CELL, OUT / "poly_space" / "drc")
    assert not r.ok and r.errors.get("Gat.b", 0) > 0, r.summary()


@pytest.mark.parametrize("fault", ["mirror_wrong_w", "mirror_short", "mirror_open"])
def test_fault_caught_by_lvs(fault):
    g = _fault(fault)
    r = signoff.lvs(g, CDL, CELL, OUT / fault / "lvs")
    assert not r.match, f"{fault}: {r.summary()}"
    assert r.devices or r.nets or r.pins


def test_fault_wrong_w_caught_by_pex_check():
    r = signoff.pex(_fault("mirror_wrong_w", "wrong_w_pex"), CDL, CELL, OUT / "wrong_w_pex" / "pex")
    assert r.netlist and r.check is not None and not r.check.ok, r.summary()
    assert r.check.signature_diff


def test_fault_no_ring_caught_by_layout_check():
    r = signoff.layout_check(_fault("mirror_no_ring"), CELL)
    assert not r.ok and any("guard ring" in p for p in r.problems), r.summary()


def test_lvs_device_match_with_warning_is_an_error(monkeypatch):
    """A device pair that LVS matches only with a warning (a parameter differs) fails the
    LVS verdict; nets matched with a warning (ambiguous, resolved) do not."""
    import klayout.db as kdb
    from evas import signoff
    X = kdb.NetlistCrossReference

    class Obj:
        def __init__(self, name):
            self.name = name

        def expanded_name(self):
            return self.name

    class Pair:
        def __init__(self, st, a="a", b="b"):
            self._st, self._a, self._b = st, Obj(a), Obj(b)

        def status(self):
            return self._st

        def first(self):
            return self._a

        def second(self):
            return self._b

    class XR:
        def __init__(self, dev, net):
            self.dev, self.net = dev, net

        def each_circuit_pair(self):
            return [Pair(X.Match, "biquad", "biquad")]

        def each_net_pair(self, cp):
            return [Pair(self.net, "n1", "N1")]

        def each_device_pair(self, cp):
            return [Pair(self.dev, "MPO", "MPO")]

        def each_pin_pair(self, cp):
            return []

    def fake(dev, net):
        class L:
            def read(self, f):
                pass

            def xref(self):
                return XR(dev, net)
        return L

    monkeypatch.setattr(kdb, "LayoutVsSchematic", fake(X.Match, X.MatchWithWarning))
    assert signoff._xref("x.lvsdb")["ok"] is True
    monkeypatch.setattr(kdb, "LayoutVsSchematic", fake(X.MatchWithWarning, X.Match))
    r = signoff._xref("x.lvsdb")
    assert r["ok"] is False and r["devices"] == ["dev MPO/MPO:MatchWithWarning"]
