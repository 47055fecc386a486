"""signoff.layout_check on small synthetic layouts drawn here with klayout.db and the
generator's own helpers (evas.layout.kit: guard_ring, shield, via, markers): each gate
fails alone just past its limit and passes just inside it, and the measured value is
asserted. Quick (no kit, no klayout application): runs in CI.

The layout: a top cell `t` with two conveyor-like cells conv_a at (0, 0) and conv_b at
(20, 0), each a matched group g of NMOS units D B A B D (Activ 2 x 1 um, gate 0.5 um,
pitch 3 um) in its own p+ guard ring, an outer p+ ring around both (as the section's ring
around its eight conveyors), and a Metal3 shield over both tied to the outer ring by via
stacks."""
import klayout.db as kdb
import pytest

from evas import signoff
from evas.layout import kit

W, H, P = 2.0, 1.0, 3.0
PAT = "DBABD"
XB = 20.0                                  # conv_b's origin
GA, GB = "g@conv_a(0.0,0.0)", f"g@conv_b({XB:.1f},0.0)"
OUTER = (-3.0, -3.0, XB + 14.0 + 3.0, H + 3.0)      # outer ring's inner edge


def conv(ly, name, ring=True, ring_marker=True, dummies="both", shift_nm=0, contacts=None,
         m1_gap=False):
    c = ly.create_cell(name)
    for i, ch in enumerate(PAT):
        if ch == "D" and (dummies == "none" or (dummies == "left" and i == len(PAT) - 1)):
            continue
        x = i * P + (shift_nm * 1e-3 if ch == "A" else 0.0)
        kit.box(c, "Activ", x, 0, x + W, H)
        kit.box(c, "GatPoly", x + 0.75, -0.3, x + 1.25, H + 0.3)
        kit.label(c, "TEXT", f"cc:g:{ch}", x + W / 2, H / 2, 0.1)
    if not ring:
        return c
    kit.guard_ring(c, (-1.0, -1.0, (len(PAT) - 1) * P + W + 1.0, H + 1.0), width=0.5, kind="p", name=name)
    li = ly.layer(*kit.L["Cont"])
    if contacts is not None:                 # keep the first `contacts` ring contacts
        shapes = sorted(c.shapes(li).each(), key=lambda s: (s.bbox().bottom, s.bbox().left))
        for s in shapes[contacts:]:
            c.shapes(li).erase(s)
    if not ring_marker:
        tl = ly.layer(*kit.L["TEXT"])
        for s in [s for s in c.shapes(tl).each() if s.text.string.startswith("ring:")]:
            c.shapes(tl).erase(s)
    if m1_gap:                               # a 0.2 um cut through the ring's Metal1 (top side)
        ml = ly.layer(*kit.L["Metal1"])
        reg = kdb.Region(c.shapes(ml)) - kdb.Region(kdb.Box(kit.um(6.0), kit.um(H + 0.9), kit.um(6.2), kit.um(H + 1.6)))
        c.shapes(ml).clear()
        c.shapes(ml).insert(reg)
    return c


def layout(path, a=None, b=None, outer=True, shield="full"):
    """GDS of the two conveyors; a/b: conv() options of conv_a/conv_b; shield: 'full',
    None (no plate), or the x of the plate's right edge."""
    ly, top = kit.new_layout("t")
    kit.place(top, conv(ly, "conv_a", **(a or {})), 0.0, 0.0)
    kit.place(top, conv(ly, "conv_b", **(b or {})), XB, 0.0)
    if outer:
        kit.guard_ring(top, OUTER, width=0.5, kind="p", name="outer")
    if shield is not None:
        x2 = OUTER[2] + 0.5 if shield == "full" else shield
        kit.shield(top, "Metal3", OUTER[0] - 0.5, OUTER[1] - 0.5, x2, OUTER[3] + 0.5, name="s")
        for y in (-1.0, 2.0):                # tie: Metal1 (outer ring, left side) -> Metal3
            kit.via(top, OUTER[0] - 0.25, y, "Metal1", "Metal3")
    out = str(path / "t.gds")
    kit.write(ly, out)
    return signoff.layout_check(out, "t")


def test_clean_passes(tmp_path):
    r = layout(tmp_path)
    assert r.ok, r.summary()
    assert sorted(x["name"] for x in r.rings) == ["conv_a", "conv_b", "outer"]
    assert all(x["closed"] and x["kind"] == "p" for x in r.rings)
    assert set(r.groups) == {GA, GB}
    g = r.groups[GA]
    assert g["devices"] == {"A": 1, "B": 2} and g["dummies"] == 2 and g["spread_um"] < 1e-9
    assert g["ring"] == ["conv_a"] and r.groups[GB]["ring"] == ["conv_b"]
    assert len(r.shields) == 1 and r.shields[0]["tied_to_ring"] and r.shields[0]["covers"] == [GA, GB]


@pytest.mark.parametrize("nm, ok", [(9, True), (11, False)])
def test_centroid_spread_limit(tmp_path, nm, ok):
    r = layout(tmp_path, a={"shift_nm": nm})
    assert r.groups[GA]["spread_um"] * 1e3 == pytest.approx(nm, abs=1e-6)
    assert r.groups[GB]["spread_um"] < 1e-9
    assert r.ok is ok, r.summary()
    if not ok:
        assert r.problems == [f"group {GA} not common-centroid: spread 11.0 nm > 10 nm"]


@pytest.mark.parametrize("n, ok", [(8, True), (7, False)])
def test_ring_contacts_limit(tmp_path, n, ok):
    r = layout(tmp_path, a={"contacts": n})
    ring = next(x for x in r.rings if x["name"] == "conv_a")
    assert ring["contacts"] == n and ring["closed"]
    assert r.ok is ok, r.summary()
    if not ok:
        assert r.problems == ["ring conv_a: 7 contacts < 8"]


def test_ring_metal1_gap_fails(tmp_path):
    r = layout(tmp_path, a={"m1_gap": True})
    ring = next(x for x in r.rings if x["name"] == "conv_a")
    assert not ring["closed"] and not ring["metal1_closed"] and ring["implant_closed"]
    assert not r.ok and any("ring conv_a not closed" in p for p in r.problems), r.summary()


def test_shield_missing_fails(tmp_path):
    r = layout(tmp_path, shield=None)
    assert r.shields == []
    assert r.problems == [f"group {k}: no shield plate covers it (0 of 5 units under one metal at best)"
                          for k in (GA, GB)]


@pytest.mark.parametrize("x2, ok", [(XB + 14.0, True), (XB + 13.995, False)])
def test_shield_must_cover_every_unit(tmp_path, x2, ok):
    """The plate's right edge on conv_b's last dummy's right edge covers it; 5 nm short
    it does not (and conv_a stays covered)."""
    r = layout(tmp_path, shield=x2)
    assert len(r.shields) == 1 and r.shields[0]["tied_to_ring"]
    assert r.shields[0]["covers"] == ([GA, GB] if ok else [GA])
    assert r.ok is ok, r.summary()
    if not ok:
        assert r.problems == [f"group {GB}: no shield plate covers it (4 of 5 units under one metal at best)"]


@pytest.mark.parametrize("dummies, n, msg", [
    ("both", 2, None),
    ("left", 1, f"group {GA}: 1 of 1 rows not ended by dummies (row at y 0.00: D...B)"),
    ("none", 0, f"group {GA} has no dummies"),
])
def test_dummies(tmp_path, dummies, n, msg):
    r = layout(tmp_path, a={"dummies": dummies})
    assert r.groups[GA]["dummies"] == n
    assert r.problems == ([msg] if msg else []), r.summary()


def test_deleted_ring_with_marker_fails(tmp_path):
    """conv_b's ring deleted together with its marker: the outer ring still holds conv_b's
    group (the old rule "inside a closed ring" passed), but it is no ring of its own."""
    r = layout(tmp_path, b={"ring": False})
    outer = next(x for x in r.rings if x["name"] == "outer")
    assert GB in outer["encloses"]                       # what the old rule accepted
    assert r.groups[GB]["ring"] == ["outer"]
    assert r.problems == [f"group {GB}: not in a guard ring of its own: its innermost closed p+ ring "
                          f"outer also encloses units of 1 other instance(s) (conv_a(0.0,0.0))"]


def test_ring_marker_alone_deleted_passes(tmp_path):
    """Markers only name rings: the ring without its marker is still found, and counts."""
    r = layout(tmp_path, b={"ring_marker": False})
    assert r.ok, r.summary()
    assert r.groups[GB]["ring"] == ["ring@(18.50,-1.50)"]


def test_deleted_ring_without_outer_ring_fails(tmp_path):
    r = layout(tmp_path, b={"ring": False}, outer=False, shield=None)
    assert f"group {GB}: 5 of 5 units inside no closed p+ (substrate tap) guard ring" in r.problems
    assert "5 NMOS gate(s) outside every closed p+ guard ring (first at (20.75,0.00))" in r.problems
