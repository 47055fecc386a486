"""Drawing helpers for SG13G2 layout generators run inside KLayout (`klayout -zz -r`).

All coordinates and sizes are in micrometres; the database unit is 1 nm.
Typical use in a generator::

    import sys; sys.path.insert(0, REPO)
    from evas.layout import kit
    ly, top = kit.new_layout("mirror")
    m = kit.nmos(top, 0, 0, w=4, l=2)          # -> Device with terminal geometry
    kit.gate_contact(top, m)
    kit.guard_ring(top, (-1, -1, 20, 6), net="vss")
    kit.write(ly, "build/.../mirror.gds")

Rule values used here (IHP SG13G2 DRC deck, sg13g2_tech_default.json): Cont 0.16
size / 0.18 space, Activ enclosure of Cont 0.07, GatPoly enclosure of Cont 0.07,
Cont-on-poly to Activ 0.14, Metal1 0.16 width / 0.18 space (0.22 for wide metal),
Via1..Via4 0.19 size / 0.22 space, Mn 0.20 width / 0.21 space, pSD enclosure of
p+ Activ 0.03, NWell enclosure of ntap Activ 0.24.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

try:                                   # inside the KLayout application
    import pya as db                   # type: ignore
except ImportError:                    # stand-alone Python module (no SG13_dev PCells)
    import klayout.db as db            # type: ignore

DBU = 0.001
LIB = "SG13_dev"
TECH = "sg13g2"

# (layer, datatype)
L = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "nSD": (7, 0),
    "NWell": (31, 0), "Substrate": (40, 0), "TEXT": (63, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0), "MIM": (36, 0),
    "Metal1.pin": (8, 2), "Metal2.pin": (10, 2), "Metal3.pin": (30, 2),
    "Metal1.text": (8, 25), "Metal2.text": (10, 25), "Metal3.text": (30, 25),
    "Metal4.text": (50, 25), "Metal5.text": (67, 25), "TopMetal1.text": (126, 25),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]           # VIAS[i] joins METALS[i] and METALS[i+1]

# Marker texts on TEXT (63/0) read by evas.signoff.layout_check (the kit's LVS
# reads only 'sub!'-like texts on that layer):
#   "cc:<group>:<device>"   at the gate of each unit of a matched group
#   "ring:<name>"           on a guard ring
#   "shield:<name>"         on a shield plate
CC_PREFIX, RING_PREFIX, SHIELD_PREFIX = "cc:", "ring:", "shield:"

# rules (µm)
CNT, CNT_SP, CNT_ENC_ACT, CNT_ENC_POLY = 0.16, 0.18, 0.07, 0.07
VIA, VIA_SP = 0.19, 0.22
M1_W, M1_SP, MN_W, MN_SP = 0.16, 0.18, 0.20, 0.21
PSD_ENC, NW_ENC_NTAP = 0.03, 0.24


def um(v: float) -> int:
    return int(round(v / DBU))


def _li(ly, name: str) -> int:
    a, b = L[name]
    return ly.layer(a, b)


# ---------------------------------------------------------------------- layout
def new_layout(top: str):
    """A Layout bound to the sg13g2 technology, and its top cell."""
    ly = db.Layout()
    ly.dbu = DBU
    ly.technology_name = TECH
    return ly, ly.create_cell(top)


def write(ly, path: str) -> None:
    import os
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    ly.write(path)


def box(cell, layer: str, x1: float, y1: float, x2: float, y2: float):
    """Rectangle on `layer`; corners in any order."""
    b = db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
    return cell.shapes(_li(cell.layout(), layer)).insert(b)


def label(cell, layer: str, text: str, x: float, y: float, size: float = 0.2):
    """A text. Pins for LVS: 'Metal1.text' (8/25), 'Metal2.text' (10/25), ...;
    markers for layout_check: 'TEXT'."""
    t = db.Text(text, db.Trans(um(x), um(y)))
    t.size = um(size)
    return cell.shapes(_li(cell.layout(), layer)).insert(t)


def pin(cell, metal: str, net: str, x1: float, y1: float, x2: float, y2: float):
    """An LVS pin: a label at the centre of a rectangle on `metal` (drawn too)."""
    box(cell, metal, x1, y1, x2, y2)
    label(cell, metal + ".text", net, (x1 + x2) / 2, (y1 + y2) / 2)


# ---------------------------------------------------------------------- PCells
def _lib():
    lib = db.Library.library_by_name(LIB, TECH) or db.Library.library_by_name(LIB)
    if lib is None:
        raise RuntimeError("SG13_dev library not loaded: run under `klayout -zz` with "
                           "KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout")
    return lib


def pcell(ly, name: str, **params):
    """Cell of an SG13_dev PCell variant; numeric lengths are turned into 'Xu' strings."""
    lib = _lib()
    decl = lib.layout().pcell_declaration(name)
    if decl is None:
        raise KeyError(f"SG13_dev has no PCell {name!r}")
    p = {}
    for k, v in params.items():
        if isinstance(v, float) or (isinstance(v, int) and k in ("w", "l", "ps")):
            v = f"{v:g}u"
        p[k] = v
    ci = ly.add_pcell_variant(lib, lib.layout().pcell_id(name), p)
    return ly.cell(ci)


def place(parent, child, x: float, y: float, rot: int = 0, mirror: bool = False):
    t = db.Trans(rot // 90, mirror, um(x), um(y))
    return parent.insert(db.CellInstArray(child.cell_index(), t))


def region(cell, layer: str):
    """Flat Region of `layer` under `cell` (all hierarchy)."""
    it = cell.begin_shapes_rec(_li(cell.layout(), layer))
    return db.Region(it)


@dataclass
class Device:
    """A placed MOS PCell with its terminal geometry (µm, top-cell coordinates)."""
    kind: str
    inst: object
    x: float
    y: float
    w: float
    l: float
    ng: int
    bbox: tuple            # Activ (x1, y1, x2, y2)
    sd: list = field(default_factory=list)     # S/D Metal1 stripes, left to right
    gates: list = field(default_factory=list)  # GatPoly fingers (x1, y1, x2, y2)

    @property
    def centre(self):
        x1, y1, x2, y2 = self.bbox
        return ((x1 + x2) / 2, (y1 + y2) / 2)


def _rects(reg) -> list:
    return sorted([(b.left * DBU, b.bottom * DBU, b.right * DBU, b.top * DBU)
                   for b in (p.bbox() for p in reg.merged().each())])


def mos(parent, kind: str, x: float, y: float, w: float, l: float, ng: int = 1,
        model: str | None = None) -> Device:
    """Place an SG13_dev nmos/pmos (model sg13_lv_nmos / sg13_lv_pmos by default);
    `w` is the total width over the `ng` fingers (as in the netlist), with its Activ lower-left corner at (x, y). Gate contacts are not part of the
    PCell: add them with gate_contact()."""
    ly = parent.layout()
    model = model or f"sg13_lv_{kind}"
    c = pcell(ly, kind, model=model, w=float(w), l=float(l), ng=int(ng))
    act = _rects(db.Region(c.begin_shapes_rec(_li(ly, "Activ"))))
    ax, ay = act[0][0], act[0][1]
    inst = place(parent, c, x - ax, y - ay)
    dx, dy = x - ax, y - ay
    sh = lambda r: (r[0] + dx, r[1] + dy, r[2] + dx, r[3] + dy)
    act = [sh(r) for r in _rects(db.Region(c.begin_shapes_rec(_li(ly, "Activ"))))]
    m1 = [sh(r) for r in _rects(db.Region(c.begin_shapes_rec(_li(ly, "Metal1"))))]
    gp = [sh(r) for r in _rects(db.Region(c.begin_shapes_rec(_li(ly, "GatPoly"))))]
    bb = (min(r[0] for r in act), min(r[1] for r in act), max(r[2] for r in act), max(r[3] for r in act))
    return Device(kind, inst, x, y, w, l, ng, bb, m1, gp)


def nmos(parent, x, y, w, l, ng=1, model="sg13_lv_nmos") -> Device:
    return mos(parent, "nmos", x, y, w, l, ng, model)


def pmos(parent, x, y, w, l, ng=1, model="sg13_lv_pmos") -> Device:
    return mos(parent, "pmos", x, y, w, l, ng, model)


def rppd(parent, x, y, w, l, **kw):
    """Place an rppd PCell (origin at x, y); returns the instance."""
    return place(parent, pcell(parent.layout(), "rppd", w=float(w), l=float(l), **kw), x, y)


def cmim(parent, x, y, w, l, **kw):
    """Place a cmim PCell (bottom plate Metal5, top plate TopMetal1)."""
    return place(parent, pcell(parent.layout(), "cmim", w=float(w), l=float(l), **kw), x, y)


def ptap1(parent, x, y, w=0.78, l=0.78):
    """The kit ptap1 PCell. NB: it carries a 'sub!' text, which makes LVS extract
    a ptap1 device: use it only when the schematic has one. guard_ring() draws
    taps without that label."""
    return place(parent, pcell(parent.layout(), "ptap1", w=float(w), l=float(l)), x, y)


def ntap1(parent, x, y, w=0.78, l=0.78):
    return place(parent, pcell(parent.layout(), "ntap1", w=float(w), l=float(l)), x, y)


def via_stack(parent, x, y, bottom="Metal1", top="Metal2", cols=2, rows=2):
    """The kit via_stack PCell centred at (x, y). A 1x1 stack is below the
    Metal min-area rules (M1.d/Mn.d): keep 2x2 or use via()."""
    c = pcell(parent.layout(), "via_stack", b_layer=bottom, t_layer=top,
              vn_columns=cols, vn_rows=rows)
    return place(parent, c, x, y)


# ---------------------------------------------------------------------- contacts / vias
def _array(n_max_len: float, size: float, space: float) -> list[float]:
    """Offsets of centres of as many cuts as fit in a span of n_max_len (centred)."""
    n = max(1, int((n_max_len + space) // (size + space)))
    pitch = size + space
    first = -(n - 1) * pitch / 2
    return [first + i * pitch for i in range(n)]


def cont_array(cell, x1, y1, x2, y2, enc: float = 0.07):
    """Cont cuts filling (x1..x2, y1..y2) minus `enc` on every side."""
    cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
    for ox in _array(x2 - x1 - 2 * enc, CNT, CNT_SP):
        for oy in _array(y2 - y1 - 2 * enc, CNT, CNT_SP):
            box(cell, "Cont", cx + ox - CNT / 2, cy + oy - CNT / 2, cx + ox + CNT / 2, cy + oy + CNT / 2)


def gate_contact(cell, dev: Device, side: str = "top", ext: float = 0.40, pad_h: float = 0.26):
    """Poly head beyond the Activ on `side` ('top'/'bottom') over all fingers, with
    a row of contacts and a Metal1 pad. Returns the Metal1 pad (x1, y1, x2, y2).
    Fingers are strapped together in poly."""
    x1 = min(g[0] for g in dev.gates)
    x2 = max(g[2] for g in dev.gates)
    ax1, ay1, ax2, ay2 = dev.bbox
    head = ext + CNT + CNT_ENC_POLY            # poly beyond the Activ edge
    # the strap joining the fingers starts 0.10 off the Activ (Gat.d 0.07, and
    # Cnt.f 0.11 to the S/D contacts); each finger's own overhang reaches it
    if side == "top":
        py1, py2 = ay2 + 0.10, ay2 + head
        cy = ay2 + ext + CNT / 2
    else:
        py1, py2 = ay1 - head, ay1 - 0.10
        cy = ay1 - ext - CNT / 2
    box(cell, "GatPoly", x1, py1, x2, py2)
    # contacts: at least Cnt_e (0.14) from Activ; pad in the middle third of the head
    span = max(CNT, (x2 - x1) - 2 * 0.30)
    mx = (x1 + x2) / 2
    offs = _array(span, CNT, 0.24)
    for o in offs:
        box(cell, "Cont", mx + o - CNT / 2, cy - CNT / 2, mx + o + CNT / 2, cy + CNT / 2)
    px1 = mx + offs[0] - CNT / 2 - 0.07
    px2 = mx + offs[-1] + CNT / 2 + 0.07
    pad = (px1, cy - pad_h / 2, px2, cy + pad_h / 2)
    box(cell, "Metal1", *pad)
    return pad


def via(cell, x: float, y: float, bottom: str = "Metal1", top: str = "Metal2",
        pad: float = 0.39):
    """Stacked single-cut vias from `bottom` to `top` metal centred at (x, y) with
    square landing pads of side `pad` on every metal in between (enclosure 0.1)."""
    i0, i1 = METALS.index(bottom), METALS.index(top)
    h = pad / 2
    for m in METALS[i0:i1 + 1]:
        box(cell, m, x - h, y - h, x + h, y + h)
    for v in VIAS[i0:i1]:
        box(cell, v, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def wire(cell, layer: str, pts: list[tuple[float, float]], width: float):
    """Manhattan wire through `pts` drawn as rectangles with square ends
    (each segment extended by width/2 so corners are filled)."""
    h = width / 2
    for (xa, ya), (xb, yb) in zip(pts, pts[1:]):
        if xa != xb and ya != yb:
            raise ValueError("wire segments must be horizontal or vertical")
        box(cell, layer, min(xa, xb) - h, min(ya, yb) - h, max(xa, xb) + h, max(ya, yb) + h)


# ---------------------------------------------------------------------- rings / shields
def _frame(cell, layer, x1, y1, x2, y2, w):
    """Closed rectangular frame of width w whose inner edge is (x1, y1, x2, y2)."""
    box(cell, layer, x1 - w, y1 - w, x2 + w, y1)      # bottom
    box(cell, layer, x1 - w, y2, x2 + w, y2 + w)      # top
    box(cell, layer, x1 - w, y1, x1, y2)              # left
    box(cell, layer, x2, y1, x2 + w, y2)              # right


def guard_ring(cell, inner: tuple, width: float = 0.5, kind: str = "p",
               net: str | None = None, name: str = "ring"):
    """Closed guard ring whose Activ inner edge is `inner` = (x1, y1, x2, y2).

    kind='p': substrate tap ring for NMOS (Activ + pSD + Cont + Metal1) in p-sub.
    kind='n': n-well tap ring for PMOS (Activ + Cont + Metal1 over an NWell frame
              enclosing the tap by 0.24); fill the well inside separately.
    The tap is not labelled 'sub!' (which would make LVS extract a ptap1 device);
    `net` puts an LVS pin label on the ring's Metal1 instead. A 'ring:<name>'
    marker text is added on TEXT for layout_check. Returns the outer box."""
    x1, y1, x2, y2 = inner
    w = width
    _frame(cell, "Activ", x1, y1, x2, y2, w)
    _frame(cell, "Metal1", x1, y1, x2, y2, w)
    if kind == "p":
        _frame(cell, "pSD", x1 + PSD_ENC, y1 + PSD_ENC, x2 - PSD_ENC, y2 - PSD_ENC, w + 2 * PSD_ENC)
    elif kind == "n":
        _frame(cell, "NWell", x1 + NW_ENC_NTAP, y1 + NW_ENC_NTAP, x2 - NW_ENC_NTAP, y2 - NW_ENC_NTAP,
               w + 2 * NW_ENC_NTAP)
    else:
        raise ValueError("kind must be 'p' or 'n'")
    # contacts along the centre line of each side, corners included
    p = CNT + CNT_SP + 0.02
    c = w / 2
    for (xa, ya, xb, yb) in [(x1 - c, y1 - c, x2 + c, y1 - c), (x1 - c, y2 + c, x2 + c, y2 + c)]:
        n = int((xb - xa) // p)
        off = ((xb - xa) - n * p) / 2
        for i in range(n + 1):
            xc = xa + off + i * p
            box(cell, "Cont", xc - CNT / 2, ya - CNT / 2, xc + CNT / 2, ya + CNT / 2)
    for xc in (x1 - c, x2 + c):
        ya, yb = y1 - c + p, y2 + c - p
        n = int((yb - ya) // p)
        off = ((yb - ya) - n * p) / 2
        for i in range(n + 1):
            yc = ya + off + i * p
            box(cell, "Cont", xc - CNT / 2, yc - CNT / 2, xc + CNT / 2, yc + CNT / 2)
    label(cell, "TEXT", RING_PREFIX + name, x1 - c, y1 - c, 0.1)
    if net:
        label(cell, "Metal1.text", net, x1 - c, (y1 + y2) / 2)
    return (x1 - w, y1 - w, x2 + w, y2 + w)


def shield(cell, layer: str, x1, y1, x2, y2, name: str = "shield"):
    """A shield plate on `layer` (e.g. 'Metal3'); connect it to the ring with via()."""
    box(cell, layer, x1, y1, x2, y2)
    label(cell, "TEXT", SHIELD_PREFIX + name + ":" + layer, (x1 + x2) / 2, (y1 + y2) / 2, 0.1)


def mark_unit(cell, group: str, device: str, dev: Device):
    """Mark a unit of a matched group ('D' = dummy) for layout_check."""
    x, y = dev.centre
    label(cell, "TEXT", f"{CC_PREFIX}{group}:{device}", x, y, 0.1)
