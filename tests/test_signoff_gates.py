"""The DRC and LVS gates at their edges: a layout just past a limit fails, the same
layout at the limit passes. Not slow (CI): small GDS drawn here with klayout.db, and the
mirror proof cell (3 devices) for LVS.

DRC gate (evas.signoff.drc): the kit's full deck with antenna, no density; it fails on
any violation and when the run wrote fewer rule categories than the full deck
(evas.signoff.drc_full_deck(): 893 categories for this kit, 31 of them antenna)."""
import json
import os
import re
import shutil
import xml.etree.ElementTree as ET

import klayout.db as kdb
import pytest

from evas import ROOT, faults, signoff

WORKER = os.environ.get("PYTEST_XDIST_WORKER", "main")
OUT = ROOT / "build" / "test_signoff_gates"
CELL = "gates"
MIRROR_CDL = ROOT / "cells" / "mirror" / "mirror.cdl"
KIT_DRC = signoff.kit_tech() / "drc"

FULL_DECK = 893          # measured: main + extra rules + antenna, --no_density (kit of Dec 2026)
ANTENNA = ["Ant.a", "Ant.c", "Ant.g", "Ant.h", "Ant.i"] + [
    f"Ant.{r}_{m}" for m in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
    for r in "be"] + [f"Ant.{r}_{v}" for v in ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
                      for r in "df"]
ANT_B = {f"Ant.b_{m}": 1 for m in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")}


def draw_gates(path, gap: float = 0.18, track: bool = False):
    """Two GatPoly strips on field `gap` apart (Gat.b: 0.18 um); one NMOS W 0.5 L 0.13
    (gate 0.065 um2) with a contacted gate head and Metal1 pad; a p+ substrate tie.
    track=True: a 200 x 0.3 um Metal1 track on the gate pad, no diode on the net
    (Metal1/gate area ~925 > Ant.b 200). Everything else is DRC clean."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(CELL)

    def box(layer, x1, y1, x2, y2):
        top.shapes(ly.layer(*layer)).insert(kdb.Box(*(round(v * 1000) for v in (x1, y1, x2, y2))))

    ACT, POLY, CONT, PSD, M1 = (1, 0), (5, 0), (6, 0), (14, 0), (8, 0)
    box(POLY, 0.0, 0.0, 0.5, 2.0)
    box(POLY, 0.5 + gap, 0.0, 1.0 + gap, 2.0)
    x0 = 3.0
    box(ACT, x0, 0.0, x0 + 1.0, 0.5)
    box(POLY, x0 + 0.435, -0.18, x0 + 0.565, 0.8)             # gate, 0.18 end cap
    box(POLY, x0 + 0.35, 0.8, x0 + 0.65, 1.1)                 # head
    box(CONT, x0 + 0.42, 0.87, x0 + 0.58, 1.03)
    box(M1, x0 + 0.32, 0.77, x0 + 0.68, 1.13)
    tx = 6.0                                                   # substrate tie
    box(ACT, tx, 0.0, tx + 0.78, 0.78)
    box(PSD, tx - 0.03, -0.03, tx + 0.81, 0.81)
    box(CONT, tx + 0.31, 0.31, tx + 0.47, 0.47)
    box(M1, tx + 0.2, 0.2, tx + 0.58, 0.58)
    if track:
        box(M1, x0 + 0.32, 0.83, x0 + 200.32, 1.13)
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))
    return path


def _once(tag, make):
    """make(dir) in a folder of this worker's own (xdist workers never share one)."""
    d = OUT / WORKER / tag
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    return make(d)


@pytest.fixture(scope="module")
def clean_drc():
    """The gates layout at Gat.b exactly (0.180 um), no antenna track."""
    return _once("clean", lambda d: signoff.drc(draw_gates(d / "gates.gds"), CELL, d / "drc"))


@pytest.fixture(scope="module")
def clean_mirror():
    def make(d):
        g = signoff.draw("mirror", d / "mirror.gds")
        return g, signoff.lvs(g, MIRROR_CDL, "mirror", d / "lvs")
    return _once("mirror_clean", make)


# ---------------------------------------------------------------- DRC: full deck
def test_gat_b_is_0p18_in_the_kit():
    rules = json.loads((KIT_DRC / "rule_decks" / "sg13g2_tech_default.json").read_text())["drc_rules"]
    assert rules["Gat_b"] == 0.18
    doc = (KIT_DRC / "docs" / "main_rules.md").read_text()
    assert re.search(r"\|Gat\.b\s*\|[^|]*Min\. GatPoly space or notch\s*\|0\.18\s", doc)


def test_full_deck_has_antenna(clean_drc):
    full = signoff.drc_full_deck()
    assert len(full) == FULL_DECK
    assert sorted(c for c in full if c.startswith("Ant.")) == sorted(ANTENNA) and len(ANTENNA) == 31
    assert clean_drc.full_deck == FULL_DECK and clean_drc.rules_checked == FULL_DECK
    assert not clean_drc.missing


def test_gatpoly_space_0p180_is_clean(clean_drc):
    r = clean_drc
    assert r.ok and r.errors == {} and r.total == 0 and not r.problem, r.summary()


def test_gatpoly_space_0p175_fails_one_gat_b():
    d = OUT / WORKER / "gat_b_0p175"
    r = signoff.drc(draw_gates(d / "gates.gds", gap=0.175), CELL, d / "drc")
    assert not r.ok and r.errors == {"Gat.b": 1} and r.total == 1, r.summary()
    assert r.rules_checked == FULL_DECK and not r.problem


# ---------------------------------------------------------------- DRC: fewer categories
def test_deck_subset_fails_with_zero_violations(clean_drc):
    d = OUT / WORKER / "subset"
    r = signoff.drc(draw_gates(d / "gates.gds"), CELL, d / "drc", extra=["--table=gatpoly"])
    assert r.total == 0 and r.rules_checked == 6 and r.full_deck == FULL_DECK, r.summary()
    assert not r.ok and "deck checked 6 of the full deck's 893 rule categories" in r.problem
    assert len(r.missing) == FULL_DECK - 6 and set(ANTENNA) <= set(r.missing)
    assert clean_drc.ok                                   # the full deck on the same layout


def test_lyrdb_without_antenna_categories_fails(clean_drc, tmp_path):
    src = clean_drc.lyrdb
    assert ";" not in src                                 # one merged database
    assert signoff.drc_verdict([src], "x.gds", CELL).ok   # as written: passes
    tree = ET.parse(src)
    cats = tree.getroot().find("categories")
    for c in list(cats.findall("category")):
        if signoff._unq(c.findtext("name", "")).startswith("Ant."):
            cats.remove(c)
    cut = tmp_path / "no_antenna.lyrdb"
    tree.write(cut)
    r = signoff.drc_verdict([cut], "x.gds", CELL)
    assert r.total == 0 and r.rules_checked == FULL_DECK - 31 == 862, r.summary()
    assert not r.ok and r.missing == sorted(ANTENNA)
    assert "862 of the full deck's 893" in r.problem and "31 of them antenna" in r.problem


# ---------------------------------------------------------------- DRC: antenna
def test_antenna_long_track_fails(clean_drc):
    d = OUT / WORKER / "antenna"
    r = signoff.drc(draw_gates(d / "gates.gds", track=True), CELL, d / "drc")
    assert not r.ok and r.errors == ANT_B and r.antenna == ANT_B and r.total == 7, r.summary()
    assert r.rules_checked == FULL_DECK
    assert clean_drc.ok and clean_drc.antenna == {}        # the same layout without the track


# ---------------------------------------------------------------- LVS on the mirror
def test_mirror_clean_lvs_matches(clean_mirror):
    _, r = clean_mirror
    assert r.match and r.circuits == {"mirror/MIRROR": "Match"}, r.summary()
    assert r.devices == [] and r.pins == [] and r.nets == []


def test_mirror_w_one_grid_narrow_fails(clean_mirror):
    d = OUT / WORKER / "wrong_w_1grid"
    g = faults.draw_planted("mirror_wrong_w_1grid", d)
    r = signoff.lvs(g, MIRROR_CDL, "mirror", d / "lvs")
    assert not r.match and r.circuits == {"mirror/MIRROR": "NoMatch"}, r.summary()
    assert r.devices and all(x.endswith(":Mismatch") for x in r.devices)
    ext = signoff.parse_subckt(r.extracted, "mirror")
    ws = sorted(round(x["params"]["w"] * 1e9) for x in ext.devices)     # nm
    assert ws == [4000, 7995, 8000]                  # M2 (2 units) 7.995 um against 8 um
    assert clean_mirror[1].match


def test_mirror_pin_without_label_fails(clean_mirror):
    d = OUT / WORKER / "no_label"
    g = faults.draw_planted("mirror_no_label", d)
    r = signoff.lvs(g, MIRROR_CDL, "mirror", d / "lvs")
    assert not r.match and r.pins == ["pin o not labelled in layout"], r.summary()
    assert sorted(signoff.parse_subckt(r.extracted, "mirror").ports) == ["d", "vss"]
    assert clean_mirror[1].match
