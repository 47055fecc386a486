"""The whole second-order ECCII section (block `biquad`), drawn from the netlist EVAS renders.

Run:  klayout -zz -rd out=build/signoff/biquad/biquad.gds -r cells/biquad/layout.py
(`make layout BLOCK=biquad`). The generator first runs cells/biquad/plan.py with the
project venv: it re-renders eccii.lib / biquad.lib (evas.blocks.biquad.write_libs, fixed
sizes), parses the X lines, cuts the matched groups into common-centroid units with
dummies, packs rows, and writes the netlist it planned from beside the GDS (biquad.cdl;
LVS compares the drawing with the committed cells/biquad/biquad.cdl). Nothing here
hard-codes a size.

Floorplan
  eccii_p / eccii_n (sub-cells, placed 8x): rows of MOS units (NMOS rows, then PMOS
  rows), each row in its own closed guard ring (p+ ring on vss around NMOS, n+ ring in
  an NWell on vdd around PMOS). Every unit: gate contact on top (Metal1 pad -> Via1 ->
  Metal2 stub up), drain stripes strapped by a Metal2 bar (Metal2 stub up), source
  stripes strapped by a Metal1 bar below (Via1 -> Metal2 stub down). Stubs end on
  Metal3 tracks (one per net) in the channel above/below the row; tracks run right to a
  Metal4 strap per net in a strap field. Pins y x z ia ib vdd vss: Metal4 straps reaching
  the cell top. The compensation MIM (XCC) sits right of the strap field.
  biquad (top): 4 conveyors below and 4 (mirrored) above a central channel of Metal3
  tracks, one per section net; an outer p+ ring (vss) around the eight conveyors; a
  Metal5 shield over all of them tied to the ring; rppd R1..R8 to the right (upper half),
  C1/C2 (split into plates below MIM.g) to the right (lower half) over a Metal4 vss
  plate; pin labels on the Metal3 tracks.

No fault is planted here: `make faults` (evas/faults.py) applies each planted fault as a
patch (tests/faults/*.patch) to a copy of the product.
"""
import json
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__)) if "__file__" in globals() else os.getcwd()
REPO = os.path.abspath(os.path.join(HERE, "..", ".."))
if REPO not in sys.path:
    sys.path.insert(0, REPO)

from evas.layout import kit  # noqa: E402

# every coordinate on the 5 nm manufacturing grid (the generator keeps centres on grid,
# so cut sizes are unchanged; this only catches PCell origins)
kit.um = lambda v: int(round(v / 0.005)) * 5


def slits(cell, plate_region, layer, keepout=None, pitch_x=20.0, pitch_y=24.0, w=3.0, h=20.0):
    """Metal slits (layer <n>/24) through a wide plate so no part is wider than 30 µm
    (Slt.c); each slit at least 1.2 µm inside the metal and 0.5 µm from `keepout`."""
    ly = cell.layout()
    num = {"Metal4": 50, "Metal5": 67}[layer]
    li = ly.layer(num, 24)
    inner = plate_region.sized(-kit.um(1.2))
    bb = plate_region.bbox()
    x = bb.left + kit.um(3.0)
    while x < bb.right:
        y = bb.bottom + kit.um(3.0)
        while y < bb.top:
            b = kit.db.Box(x, y, x + kit.um(w), y + kit.um(h))
            rb = kit.db.Region(b)
            if (rb - inner).is_empty() and (keepout is None or rb.sized(kit.um(0.5)).interacting(keepout).is_empty()):
                cell.shapes(li).insert(b)
            y += kit.um(pitch_y)
        x += kit.um(pitch_x)

GAP = 0.8            # Activ gap between units
STUB_OFF = 0.45      # S/D stub offset outside the Activ
TRK_W, TRK_P = 0.3, 0.6
STRAP_W, STRAP_P, PIN_P = 0.4, 0.65, 0.65
RING_W = 0.5
PWR = ("vdd", "vss")


def run_plan(out_dir):
    py = os.path.join(REPO, ".venv", "bin", "python")
    if not os.path.exists(py):
        py = "python3"
    js = os.path.join(out_dir, "plan.json")
    p = subprocess.run([py, os.path.join(HERE, "plan.py"), "--json", js],
                       cwd=REPO, capture_output=True, text=True)
    if p.returncode != 0:
        raise RuntimeError("plan.py failed:\n" + p.stdout + p.stderr)
    with open(js) as f:
        return json.load(f)


_W = {}


def activ_width(ly, u):
    k = (u["model"], u["w"], u["l"], u["ng"])
    if k not in _W:
        kind = "pmos" if "pmos" in u["model"] else "nmos"
        c = kit.pcell(ly, kind, model=u["model"], w=float(u["w"]), l=float(u["l"]), ng=int(u["ng"]))
        r = kit._rects(kit.db.Region(c.begin_shapes_rec(kit._li(ly, "Activ"))))
        _W[k] = (max(x[2] for x in r) - min(x[0] for x in r), max(x[3] for x in r) - min(x[1] for x in r))
    return _W[k]


def gate_head(cell, dev, xc):
    """Poly head over all fingers above the Activ, one contact and a Metal1 pad at xc."""
    x1 = min(g[0] for g in dev.gates)
    x2 = max(g[2] for g in dev.gates)
    ay2 = dev.bbox[3]
    kit.box(cell, "GatPoly", min(x1, xc - 0.2), ay2 + 0.10, max(x2, xc + 0.2), ay2 + 0.63)
    cy = ay2 + 0.48
    kit.box(cell, "Cont", xc - 0.08, cy - 0.08, xc + 0.08, cy + 0.08)
    return cy


# ---------------------------------------------------------------------- ECCII cell
def row_widths(ly, plan):
    out = []
    for r in plan["rows"]:
        ws = [activ_width(ly, u) for b in r["blocks"] for u in b["units"]]
        out.append(sum(w for w, h in ws) + GAP * (len(ws) - 1))
    return out


def build_eccii(ly, plan, xr_min=0.0):
    cell = ly.create_cell(plan["name"])
    rows = plan["rows"]
    # ---- pass 1: geometry of each row (x of units, stubs), in row-local y (Activ bottom = 0)
    widths = []
    for r in rows:
        ws = [activ_width(ly, u) for b in r["blocks"] for u in b["units"]]
        widths.append(sum(w for w, h in ws) + GAP * (len(ws) - 1))
    XC = max(widths) / 2 + 2.0
    geo = []
    for r, tw in zip(rows, widths):
        units = [u for b in r["blocks"] for u in b["units"]]
        x = XC - tw / 2
        us, up, dn = [], [], []
        hmax = 0.0
        for u in units:
            aw, ah = activ_width(ly, u)
            hmax = max(hmax, ah)
            d_, g_, s_ = u["nets"]
            us.append((u, x, aw, ah))
            up.append((g_, x + aw / 2))
            up.append((d_, x + aw + STUB_OFF))
            dn.append((s_, x - STUB_OFF))
            x += aw + GAP
        x1 = XC - tw / 2 - STUB_OFF - 0.2 - 0.9
        x2 = XC + tw / 2 + STUB_OFF + 0.2 + 0.9
        inner = (x1, -1.4, x2, hmax + 1.1)
        bulk = "vdd" if r["kind"] == "pmos" else "vss"
        up.append((bulk, x1 - RING_W / 2))
        geo.append(dict(row=r, units=us, up=up, dn=dn, inner=inner, bulk=bulk, hmax=hmax))
    # ---- pass 2: vertical stacking: channel below row 0, between rows, above the last row
    def nets_of(stubs):
        out = []
        for n, _ in stubs:
            if n not in out:
                out.append(n)
        return out

    tracks = {}            # (channel index, net) -> y
    y = 0.0
    chan_nets = []
    for i in range(len(geo) + 1):
        below = nets_of(geo[i - 1]["up"]) if i > 0 else []
        above = nets_of(geo[i]["dn"]) if i < len(geo) else []
        chan_nets.append((below, above))
    y = 0.0
    ybase = []
    for i in range(len(geo) + 1):
        below, above = chan_nets[i]
        y += 0.6
        for n in below:
            y += TRK_P / 2
            tracks[(i, "u", n)] = y
            y += TRK_P / 2
        for n in above:
            y += TRK_P / 2
            tracks[(i, "d", n)] = y
            y += TRK_P / 2
        y += 0.6
        if i < len(geo):
            g = geo[i]
            off = y + RING_W - g["inner"][1]      # ring outer bottom at y
            ybase.append(off)
            y = off + g["inner"][3] + RING_W
    YT = y
    arr_box = None
    if plan.get("array"):
        stub_x_min = {}
        arr_box = draw_array(cell, plan["array"], 2.0, YT, tracks, stub_x_min)
        YT = arr_box[3] + 0.6
    else:
        stub_x_min = {}
    # ---- draw rows
    for i, g in enumerate(geo):
        y0 = ybase[i]
        for (u, x, aw, ah) in g["units"]:
            kind = "pmos" if "pmos" in u["model"] else "nmos"
            dev = kit.mos(cell, kind, x, y0, float(u["w"]), float(u["l"]), int(u["ng"]), u["model"])
            d_, g_, s_ = u["nets"]
            sd = dev.sd
            srcs, drns = sd[0::2], sd[1::2]
            # source: stripes down to a Metal1 bar, via at the left
            for s in srcs:
                kit.box(cell, "Metal1", s[0], y0 - 0.45, s[2], max(y0, s[1]) + 0.01)
            kit.box(cell, "Metal1", x - STUB_OFF - 0.2, y0 - 0.75, srcs[-1][2], y0 - 0.45)
            xs = x - STUB_OFF
            kit.via(cell, xs, y0 - 0.6, "Metal1", "Metal2")
            # drain: via on each stripe at mid height, Metal2 bar to the right
            ym = y0 + ah / 2
            for dd in drns:
                kit.via(cell, (dd[0] + dd[2]) / 2, ym, "Metal1", "Metal2", pad=0.30)
            xd = x + aw + STUB_OFF
            kit.box(cell, "Metal2", drns[0][0] - 0.07, ym - 0.15, xd + 0.2, ym + 0.15)
            # gate
            xg = x + aw / 2
            cy = gate_head(cell, dev, xg)
            kit.via(cell, xg, cy, "Metal1", "Metal2")
            # stubs to the channel tracks
            for net, sx, sy, ch in [(g_, xg, cy, (i + 1, "u")), (d_, xd, ym, (i + 1, "u")),
                                    (s_, xs, y0 - 0.6, (i, "d"))]:
                ty = tracks[(ch[0], ch[1], net)]
                kit.box(cell, "Metal2", sx - 0.15, min(sy, ty), sx + 0.15, max(sy, ty))
                kit.via(cell, sx, ty, "Metal2", "Metal3")
                key = (ch[0], ch[1], net)
                stub_x_min[key] = min(stub_x_min.get(key, 1e9), sx)
            if u.get("group"):
                kit.mark_unit(cell, u["group"], u["role"], dev)
        x1, iy1, x2, iy2 = g["inner"]
        inner = (x1, y0 + iy1, x2, y0 + iy2)
        kind = "n" if g["row"]["kind"] == "pmos" else "p"
        if kind == "n":
            kit.box(cell, "NWell", x1 - RING_W - 0.24, inner[1] - RING_W - 0.24, x2 + RING_W + 0.24,
                    inner[3] + RING_W + 0.24)
        kit.guard_ring(cell, inner, width=RING_W, kind=kind, name=f"{plan['name']}_r{i}")
        # ring tie: via on the top bar, stub up
        rx, ry = x1 - RING_W / 2, inner[3] + RING_W / 2
        kit.via(cell, rx, ry, "Metal1", "Metal2")
        ty = tracks[(i + 1, "u", g["bulk"])]
        kit.box(cell, "Metal2", rx - 0.15, ry, rx + 0.15, ty)
        kit.via(cell, rx, ty, "Metal2", "Metal3")
        key = (i + 1, "u", g["bulk"])
        stub_x_min[key] = min(stub_x_min.get(key, 1e9), rx)
    # ---- strap field
    xr = max(max(g["inner"][2] for g in geo) + RING_W + 2.0, xr_min, (arr_box[2] + 2.0) if arr_box else 0.0)
    pins = plan["ports"]
    nets = list(pins) + sorted({k[2] for k in tracks} - set(pins))
    cap_nets = [n for c in plan["caps"] for n in c["nets"]]
    sx = {}
    x = xr
    for n in nets:
        x += PIN_P if n in pins else STRAP_P
        sx[n] = x
    xfield_end = x + 1.0
    ys = {n: [] for n in nets}
    for (ch, ud, n), ty in tracks.items():
        kit.box(cell, "Metal3", stub_x_min[(ch, ud, n)] - 0.2, ty - TRK_W / 2, sx[n] + 0.2, ty + TRK_W / 2)
        kit.box(cell, "Via3", sx[n] - 0.095, ty - 0.095, sx[n] + 0.095, ty + 0.095)
        ys[n].append(ty)
    # ---- compensation MIM(s): left of the narrowest row if it fits, else right of the straps
    caps_geo = []
    cx_end = xfield_end
    for c in plan["caps"]:
        w, l = float(c["w"]), float(c["l"])
        fits = [i for i, g in enumerate(geo)
                if g["inner"][3] - g["inner"][1] >= l + 0.6 and
                g["inner"][0] - RING_W - 0.24 - 2.0 >= w + 9.0 + sum(1 for cg in caps_geo if cg[4] == i) * 1e9]
        if fits:
            ci = max(fits, key=lambda i: geo[i]["inner"][0])
            cx = 3.5
        else:
            ci = max(range(len(geo)), key=lambda i: geo[i]["inner"][3] - geo[i]["inner"][1])
            cx = cx_end + 4.0
            cx_end = cx + w + 6.0
        cyb = ybase[ci] + geo[ci]["inner"][1] + 0.3
        kit.cmim(cell, cx, cyb, w, l)
        top_net, bot_net = c["nets"][0], c["nets"][1]
        # bottom plate (Metal5) tab to the left -> Via4/Via3 -> Metal3 line to the strap
        ly_b = cyb + min(l / 2, 1.5)
        kit.box(cell, "Metal5", cx - 3.0, ly_b - 0.6, cx - 0.5, ly_b + 0.6)
        kit.via(cell, cx - 2.2, ly_b, "Metal3", "Metal5")
        kit.box(cell, "Metal3", cx - 2.4, ly_b - TRK_W / 2, sx[bot_net] + 0.2, ly_b + TRK_W / 2)
        kit.box(cell, "Via3", sx[bot_net] - 0.095, ly_b - 0.095, sx[bot_net] + 0.095, ly_b + 0.095)
        ys[bot_net].append(ly_b)
        # top plate (TopMetal1) tab to the right -> TopVia1 -> Metal5 island -> Metal3 line
        ly_t = cyb + max(l / 2, 3.0)
        kit.box(cell, "TopMetal1", cx + w / 2, ly_t - 0.82, cx + w + 4.2, ly_t + 0.82)
        xi = cx + w + 3.2
        kit.box(cell, "Metal5", xi - 0.9, ly_t - 0.9, xi + 0.9, ly_t + 0.9)
        kit.box(cell, "TopVia1", xi - 0.21, ly_t - 0.21, xi + 0.21, ly_t + 0.21)
        kit.via(cell, xi, ly_t, "Metal3", "Metal5")
        kit.box(cell, "Metal3", xi - 0.2, ly_t - TRK_W / 2, sx[top_net] + 0.2, ly_t + TRK_W / 2)
        kit.box(cell, "Via3", sx[top_net] - 0.095, ly_t - 0.095, sx[top_net] + 0.095, ly_t + 0.095)
        ys[top_net].append(ly_t)
        caps_geo.append((cx - 3.2, cyb - 0.8, cx + w + 4.4, cyb + l + 0.8, ci))
    cx = cx_end
    for n in nets:
        if not ys[n]:
            continue
        y1, y2 = min(ys[n]) - 0.3, max(ys[n]) + 0.3
        if n in pins:
            y2 = YT
        kit.box(cell, "Metal4", sx[n] - STRAP_W / 2, y1, sx[n] + STRAP_W / 2, y2)
        if n in pins:
            kit.label(cell, "Metal4.text", n, sx[n], YT - 0.3)
    return dict(cell=cell, pin_x={n: sx[n] for n in pins}, top=YT, width=max(xfield_end, cx),
                caps=caps_geo)


# ---------------------------------------------------------------------- DAC tile array
ARR_P = 6.2          # column pitch of the DAC array (source unit 5.68 + 0.52)
ARR_H = 5.8          # minimum row pitch
ARR_LETTERS = "ABCEFGHIJKLMNOPQRSTUVWXYZ"


def draw_array(cell, arr, x0, yb, tracks, stub_x_min):
    """The DAC's current-source array above yb: one column per unit pair (the PMOS source
    unit, its drain linked in Metal1 to the source of the cascode unit above), a dummy
    source unit at each row end, a dummy row at the bottom and top. Per row: an n+ tap bus
    on vdd below the sources (joined to the n ring), one GatPoly bus for the source gates
    (vbp), and Metal3 tracks over the row (vbp, out, s<b>, g<b> of the row's bits) reached
    by Metal2 stubs; tracks are added to `tracks` with keys ('a', row, net)."""
    src, cas = arr["src"], arr["cas"]
    pat = arr["pattern"]
    ncol = len(pat[0]) + 2
    rows = [[-1] * len(pat[0])] + pat + [[-1] * len(pat[0])]
    ring_x1 = x0 - 0.6
    ring_x2 = x0 + (ncol - 1) * ARR_P + 5.68 + 0.6
    # a taller row (more tracks) keeps its devices in the middle of its band, so the
    # device rows stay symmetric about the array centre whatever the row heights
    y0 = yb + RING_W + 0.6 + 1.25
    ys, yband = [], []
    hs = []
    for r in rows:
        ntr = 2 + 2 * len({b for b in r if b >= 0}) if any(b >= 0 for b in r) else 0
        hs.append(max(ARR_H, 0.9 + max(ntr - 1, 0) * 0.6 + 0.05))
    hs = [max(h, hs[-1 - j]) for j, h in enumerate(hs)]        # mirrored rows equally tall
    for j, r in enumerate(rows):
        h = hs[j]
        yband.append(y0)
        ys.append(y0 + (h - ARR_H) / 2)
        y0 += h
    ring_in = (ring_x1, yb + RING_W, ring_x2, ys[-1] + 1.0 + 0.6)
    # one NWell over the ring and the array, pSD over each row's devices
    kit.box(cell, "NWell", ring_in[0] - RING_W - 0.24, ring_in[1] - RING_W - 0.24,
            ring_in[2] + RING_W + 0.24, ring_in[3] + RING_W + 0.24)
    kit.guard_ring(cell, ring_in, width=RING_W, kind="n", name="idac_array")
    for j, r in enumerate(rows):
        y0 = ys[j]
        real = [b >= 0 for b in r]
        dummy_row = not any(real)
        # n+ tap bus (vdd), ends merged into the ring
        kit.box(cell, "Activ", ring_in[0], y0 - 1.25, ring_in[2], y0 - 0.85)
        kit.box(cell, "Metal1", ring_in[0], y0 - 1.25, ring_in[2], y0 - 0.85)
        kit.cont_array(cell, ring_in[0] + 0.3, y0 - 1.25, ring_in[2] - 0.3, y0 - 0.85)
        kit.box(cell, "pSD", x0 - 0.18, y0 - 0.3, x0 + (ncol - 1) * ARR_P + 5.86, y0 + (1.3 if dummy_row else 3.9))
        bits = sorted({b for b in r if b >= 0})
        tnets = ([arr["vbp"], arr["out"]] + [n for b in bits for n in (arr["s"][b], arr["g"][b])]) if bits else []
        ty = {n: yband[j] - 0.7 + k * 0.6 for k, n in enumerate(tnets)}
        stubs = {n: [] for n in tnets}
        poly_x = []
        for c in range(ncol):
            xc = x0 + c * ARR_P
            b = r[c - 1] if 0 < c < ncol - 1 else -1
            dev = kit.mos(cell, "pmos", xc, y0, float(src["w"]), float(src["l"]), 1, src["model"])
            s0, d0 = dev.sd[0], dev.sd[-1]
            kit.box(cell, "Metal1", s0[0], y0 - 1.05, s0[2], y0 + 0.01)
            g1 = min(g[0] for g in dev.gates)
            g2 = max(g[2] for g in dev.gates)
            xm = (g1 + g2) / 2
            if b < 0 and bits and 0 < c < ncol - 1:
                # spare slot inside a row: drain and source on vdd, gate on the row's bus
                kit.box(cell, "Metal1", d0[0], y0 - 1.05, d0[2], y0 + 0.01)
                kit.mark_unit(cell, "gidac", "D", dev)
                continue
            if b < 0:
                # dummy: gate, drain and source on vdd
                kit.box(cell, "Metal1", d0[0], y0 - 1.05, d0[2], y0 + 0.01)
                kit.box(cell, "GatPoly", g1, y0 - 0.63, g2, y0 - 0.10)
                kit.box(cell, "Cont", xm - 0.08, y0 - 0.48, xm + 0.08, y0 - 0.32)
                kit.box(cell, "Metal1", s0[0], y0 - 0.55, xm + 0.15, y0 - 0.25)
                kit.mark_unit(cell, "gidac", "D", dev)
                continue
            poly_x += [g1, g2]
            if bits and c == next(i for i in range(1, ncol - 1) if r[i - 1] >= 0):
                kit.box(cell, "Cont", xm - 0.08, y0 - 0.48, xm + 0.08, y0 - 0.32)
                kit.via(cell, xm, y0 - 0.40, "Metal1", "Metal2")
                stubs[arr["vbp"]].append((xm, y0 - 0.40))
            # the cascode above, its source stripe on the source unit's drain stripe
            cd = kit.mos(cell, "pmos", d0[0] - 0.07, y0 + 1.6, float(cas["w"]), float(cas["l"]), 1, cas["model"])
            kit.box(cell, "Metal1", d0[0], y0 + 0.99, d0[2], y0 + 1.61)
            xs = (d0[0] + d0[2]) / 2
            kit.via(cell, xs, y0 + 1.3, "Metal1", "Metal2")
            stubs[arr["s"][b]].append((xs, y0 + 1.3))
            cg1 = min(g[0] for g in cd.gates)
            cg2 = max(g[2] for g in cd.gates)
            xg = (cg1 + cg2) / 2
            cy = gate_head(cell, cd, xg)
            kit.via(cell, xg, cy, "Metal1", "Metal2")
            stubs[arr["g"][b]].append((xg, cy))
            dd = cd.sd[-1]
            xo = (dd[0] + dd[2]) / 2
            kit.via(cell, xo, y0 + 2.6, "Metal1", "Metal2")
            stubs[arr["out"]].append((xo, y0 + 2.6))
            if b >= 1:
                kit.mark_unit(cell, "gidac", ARR_LETTERS[b], dev)
        if poly_x:
            kit.box(cell, "GatPoly", min(poly_x), y0 - 0.63, max(poly_x), y0 - 0.10)
        for n, pts in stubs.items():
            t = ty[n]
            for (sx, sy) in pts:
                kit.box(cell, "Metal2", sx - 0.195, min(sy, t) - 0.195, sx + 0.195, max(sy, t) + 0.195)
                kit.via(cell, sx, t, "Metal2", "Metal3")
            key = ("a", j, n)
            tracks[key] = t
            stub_x_min[key] = min(p[0] for p in pts)
    # the ring (vdd) to a track right of the array, in the bottom dummy row's band
    rx = ring_in[2] + RING_W / 2
    t = ys[0] + 0.5
    kit.via(cell, rx, t, "Metal1", "Metal3")
    tracks[("a", -1, arr["vdd"])] = t
    stub_x_min[("a", -1, arr["vdd"])] = rx
    return (ring_in[0] - RING_W, ring_in[1] - RING_W, ring_in[2] + RING_W, ring_in[3] + RING_W)


# ---------------------------------------------------------------------- top
def build(out, block=False):
    plan = run_plan(os.path.dirname(os.path.abspath(out)))
    ly, top = kit.new_layout("biquad")
    xr = max(max(row_widths(ly, p)) + 4.0 + STUB_OFF + 0.2 + 0.9 + RING_W + 2.0 + 0.5
             for p in plan["cells"].values())
    cells = {n: build_eccii(ly, p, xr) for n, p in plan["cells"].items()}
    T = plan["top"]
    insts = T["insts"]
    lower, upper = insts[:4], insts[4:]
    cw = max(c["width"] for c in cells.values()) + 2.5
    uoff = (len(plan["cells"]["eccii_p"]["ports"]) + 1) * PIN_P   # upper row shifted past the lower pins
    ch_top_h = max(c["top"] for c in cells.values())
    # central channel: one track per section net
    nets = []
    for d in insts:
        for n in d["nets"]:
            if n not in nets:
                nets.append(n)
    for d in T["res"] + T["caps"]:
        for n in d["nets"]:
            if n not in nets:
                nets.append(n)
    for p in T["ports"]:
        if p not in nets:
            nets.append(p)
    H0 = ch_top_h                    # lower row occupies y in [0, H0]
    y = H0 + 1.5
    ty, tw = {}, {}
    for n in nets:
        w = 1.6 if n in PWR else TRK_W
        y += w / 2 + 0.175
        ty[n], tw[n] = y, w
        y += w / 2 + 0.175
    CH1 = y + 1.5                     # upper row starts here
    conn = {n: [] for n in nets}      # x of vertical connections landing on the track

    def place_inst(d, x, yref, mirrored):
        c = cells[d["model"]]
        if mirrored:
            kit.place(top, c["cell"], x, yref + c["top"], mirror=True)
        else:
            kit.place(top, c["cell"], x, yref)
        ports = plan["cells"][d["model"]]["ports"]
        for p, n in zip(ports, d["nets"]):
            px = x + c["pin_x"][p]
            if mirrored:
                y1, y2 = ty[n] - 0.3, yref
            else:
                y1, y2 = c["top"], ty[n] + 0.3
            kit.box(top, "Metal4", px - STRAP_W / 2, y1, px + STRAP_W / 2, y2)
            kit.box(top, "Via3", px - 0.095, ty[n] - 0.095, px + 0.095, ty[n] + 0.095)
            conn[n].append(px)

    for k, d in enumerate(lower):
        place_inst(d, k * cw, 0.0, False)
    for k, d in enumerate(upper):
        place_inst(d, k * cw + uoff, CH1, True)
    Htot = CH1 + ch_top_h
    arr_x2 = 4 * cw + uoff
    # outer p+ ring around the eight conveyors (vss)
    ring_in = (-2.5, -2.5, arr_x2 + 1.0, Htot + 2.5)
    kit.guard_ring(top, ring_in, width=RING_W, kind="p", name="biquad")
    rxc = ring_in[2] + RING_W / 2
    kit.via(top, rxc, ty["vss"], "Metal1", "Metal3")
    # Metal5 shield over the conveyors, holes around their MIMs, tied to the ring corners
    sh = kit.db.Region(kit.db.Box(kit.um(ring_in[0] - RING_W), kit.um(ring_in[1] - RING_W),
                                  kit.um(ring_in[2] + RING_W), kit.um(ring_in[3] + RING_W)))
    for inst in top.each_inst():
        cname = ly.cell(inst.cell_index).name
        if cname not in cells:
            continue
        for bx in cells[cname]["caps"]:
            b = kit.db.Box(kit.um(bx[0]), kit.um(bx[1]), kit.um(bx[2]), kit.um(bx[3])).transformed(inst.trans)
            sh -= kit.db.Region(b.enlarged(kit.um(1.5)))
    for p in sh.each():
        top.shapes(kit._li(ly, "Metal5")).insert(p)
    shield_region = sh
    kit.label(top, "TEXT", kit.SHIELD_PREFIX + "biquad:Metal5", ring_in[0] - RING_W / 2, ring_in[1] + 5.0, 0.1)
    for (x, yy) in [(ring_in[0] - RING_W / 2, ring_in[1] - RING_W / 2), (ring_in[2] + RING_W / 2, ring_in[1] - RING_W / 2),
                    (ring_in[0] - RING_W / 2, ring_in[3] + RING_W / 2), (ring_in[2] + RING_W / 2, ring_in[3] + RING_W / 2)]:
        kit.via(top, x, yy, "Metal1", "Metal5")
    slits(top, shield_region, "Metal5", keepout=kit.region(top, "Via4") + kit.region(top, "TopVia1"),
          pitch_x=12.0, pitch_y=14.0, w=3.0, h=10.0)
    # ---- resistors right of the array, above the channel
    xr0 = ring_in[2] + RING_W + 6.0
    yrb = CH1 + 2.0
    vcm_top = []
    # grounded resistors (far end on vcm) first, then the series ones (integrator phase
    # lead RC1/RC2: far end on the capacitor's own net, taken down beside the body)
    rnet_b = max((d["nets"][1] for d in T["res"]), key=lambda n: sum(x["nets"][1] == n for x in T["res"]))
    res_sorted = [d for d in T["res"] if d["nets"][1] == rnet_b] + [d for d in T["res"] if d["nets"][1] != rnet_b]
    vcm_res = []
    for k, d in enumerate(res_sorted):
        a, b, sub = d["nets"]
        x = xr0 + k * 3.2
        kit.rppd(top, x, yrb, float(d["w"]), float(d["l"]), b=0)
        xc = x + float(d["w"]) / 2
        yb, yt = yrb - 0.28, yrb + float(d["l"]) + 0.28
        kit.via(top, xc, yb, "Metal1", "Metal4")
        kit.box(top, "Metal4", xc - 0.2, ty[a] - 0.3, xc + 0.2, yb)
        kit.box(top, "Via3", xc - 0.095, ty[a] - 0.095, xc + 0.095, ty[a] + 0.095)
        conn[a].append(xc)
        if b == rnet_b:
            kit.via(top, xc, yt, "Metal1", "Metal2")
            vcm_top.append(xc)
            vcm_res.append(d)
        else:
            xj = x + float(d["w"]) + 0.6
            kit.via(top, xc, yt, "Metal1", "Metal4")
            kit.box(top, "Metal4", xc - 0.2, yt - 0.2, xj + 0.2, yt + 0.2)
            kit.box(top, "Metal4", xj - 0.2, ty[b] - 0.3, xj + 0.2, yt + 0.2)
            kit.box(top, "Via3", xj - 0.095, ty[b] - 0.095, xj + 0.095, ty[b] + 0.095)
            conn[b].append(xj)
    x_res_end = xr0 + (len(res_sorted) - 1) * 3.2 + 1.0
    ymax_r = max(yrb + float(d["l"]) for d in T["res"]) + 0.28
    xv = xr0 - 2.0
    ybar = ymax_r + 1.5
    for xc, d in zip(vcm_top, vcm_res):
        kit.box(top, "Metal2", xc - 0.2, yrb + float(d["l"]) + 0.28, xc + 0.2, ybar)
    kit.box(top, "Metal2", xv - 0.2, ybar - 0.2, vcm_top[-1] + 0.2, ybar + 0.2)
    kit.box(top, "Metal2", xv - 0.2, ty[rnet_b], xv + 0.2, ybar)
    kit.via(top, xv, ty[rnet_b], "Metal2", "Metal3")
    conn[rnet_b].append(xv)
    x_right = x_res_end + 3.0
    # ---- capacitors right of the array, below the channel, over a Metal4 vss plate
    cx0 = xr0
    cap_plates_m4 = []
    plates = {}
    for c in sorted(T["caps"], key=lambda c: -float(c["w"]) * float(c["l"])):
        plates.setdefault(c["nets"][0], []).append(c)
    cap_y_top = H0 - 2.0
    x_up, x_dn = x_res_end + 6.0 + 2.6, cx0 - 1.55
    for col, (tnet, cs) in enumerate(plates.items()):
        w = float(cs[0]["w"])
        up = col % 2 == 1                      # odd columns above the channel, right of the resistors
        # (the lower column sits left of the resistor stubs: its vss strap must not cross them)
        # columns alternate below / above the channel; each side packs left to right
        if up:
            x = x_up
            x_up += w + 12.0
        else:
            x = x_dn
            x_dn += w + 12.0
        yb = CH1 + 2.6 if up else cap_y_top
        ys_ = []
        for c in cs:
            l = float(c["l"])
            if up:
                yo = yb
                yb += l + 2.6
            else:
                yb -= l + 0.6
                yo = yb
                yb -= 2.0
            kit.cmim(top, x, yo, w, l)
            ys_.append((yo, l))
            # Metal4 shield under the plate (vss), joined to the Metal5 plate by Via4 in a tab
            # (Metal4 slits are not allowed under a MIM, Slt.e1; a plate wider than 30 µm
            # needs them, Slt.c: so the shield is a comb of strips <= 20 µm on a spine)
            n_s = max(1, int((l + 1.2 + 2.0) // 20.0) + 1)
            hs = (l + 1.2 - 2.0 * (n_s - 1)) / n_s
            for k_ in range(n_s):
                y1 = yo - 0.6 + k_ * (hs + 2.0)
                kit.box(top, "Metal4", x - 0.6, round(y1 / 0.005) * 0.005, x + w + 0.6, round((y1 + hs) / 0.005) * 0.005)
            kit.box(top, "Metal4", x - 2.3, yo - 0.6, x - 0.6, yo + l + 0.6)
            kit.box(top, "Metal5", x - 2.5, yo + l / 2 - 1.0, x - 0.5, yo + l / 2 + 1.0)
            for dy in (-0.5, 0.0, 0.5):
                kit.box(top, "Via4", x - 1.6, yo + l / 2 + dy - 0.095, x - 1.41, yo + l / 2 + dy + 0.095)
            kit.box(top, "Metal4", x - 2.3, yo + l / 2 - 0.9, x - 0.6, yo + l / 2 + 0.9)
        # top plates joined by a TopMetal1 strip on the right, to an island next to the channel
        xs_ = x + w + 2.6
        for (yb_, l) in ys_:
            kit.box(top, "TopMetal1", x + w / 2, yb_ + l / 2 - 0.82, xs_ + 0.82, yb_ + l / 2 + 0.82)
        yi = CH1 + 0.2 if up else cap_y_top + 2.0
        yfar = ys_[-1][0] + ys_[-1][1] / 2
        kit.box(top, "TopMetal1", xs_ - 0.82, min(yi, yfar) - 0.82, xs_ + 0.82, max(yi, yfar) + 0.82)
        kit.box(top, "Metal5", xs_ - 0.9, yi - 0.9, xs_ + 0.9, yi + 0.9)
        kit.box(top, "TopVia1", xs_ - 0.21, yi - 0.21, xs_ + 0.21, yi + 0.21)
        kit.via(top, xs_, yi, "Metal4", "Metal5")
        kit.box(top, "Metal4", xs_ - 0.2, min(yi, ty[tnet] - 0.3), xs_ + 0.2, max(yi, ty[tnet] + 0.3))
        kit.box(top, "Via3", xs_ - 0.095, ty[tnet] - 0.095, xs_ + 0.095, ty[tnet] + 0.095)
        conn[tnet].append(xs_)
        # vss: the plates' Metal4 tabs joined on the left by a Metal4 strap to the vss track
        xl = x - 1.45
        kit.box(top, "Metal4", xl - 0.85, min(yfar - 0.9, ty["vss"] - 0.8), xl + 0.85, max(yfar + 0.9, ty["vss"] + 0.8))
        kit.box(top, "Via3", xl - 0.095, ty["vss"] - 0.095, xl + 0.095, ty["vss"] + 0.095)
        conn["vss"].append(xl)
        x_right = max(x_right, xs_ + 3.0)
    cap_m4 = kit.db.Region()
    for c_ in top.each_inst():
        pass
    for bx in cap_plates_m4:
        cap_m4.insert(bx)
    # ---- channel tracks and pin labels
    xl0 = 0.5
    for n in nets:
        if not conn[n]:
            # a port nothing connects to (the references and output of a conveyor the
            # section does not hold): no track, no pin (LVS and PEX expect none)
            continue
        xs = conn[n] + [xl0]
        kit.box(top, "Metal3", min(xs) - 0.2, ty[n] - tw[n] / 2, max(xs) + 0.2, ty[n] + tw[n] / 2)
        if n in T["ports"] or n in T["probes"]:
            kit.label(top, "Metal3.text", n, xl0, ty[n])
    if block:
        add_block(ly, top, plan, ty, tw, conn)
    kit.write(ly, out)
    return out


def build_cell(out, name):
    """One block cell (biasgen, idac) alone, as the top cell of its own GDS."""
    plan = run_plan(os.path.dirname(os.path.abspath(out)))
    ly = kit.db.Layout()
    ly.dbu = kit.DBU
    ly.technology_name = kit.TECH
    build_eccii(ly, plan["block_cells"][name])
    kit.write(ly, out)
    return out


# ---------------------------------------------------------------------- block (biquad_top)
def add_block(ly, core, plan, ty_core, tw_core, conn_core):
    """biquad_top: the core `biquad` placed as is, the bias tree and the seven DACs in a row
    below it, their pins (Metal4 straps at each cell's top) on a channel of Metal3 tracks
    (one per block net) between the row and the core; the nets the core shares (ia*, ib*,
    vdd, vss) leave the core's central channel to the left and come down Metal4 verticals
    to the same tracks. Block pins: labels at the left end of the tracks (the core's
    in/out/vcm pins on its own channel)."""
    B = plan["block"]
    top = ly.create_cell("biquad_top")
    kit.place(top, core, 0.0, 0.0)
    cb = core.dbbox()
    cells = {n: build_eccii(ly, p) for n, p in plan["block_cells"].items()}
    loose = {}
    for n, p in B["loose"].items():
        c = build_eccii(ly, p)
        c["cell"].shapes(ly.layer(50, 25)).clear()        # no labels inside the flattened device
        loose[n] = c
    insts = [(d["model"], d["nets"], cells[d["model"]]) for d in B["insts"] if d["model"] in cells]
    insts += [(n, None, loose[n]) for n in loose]
    mos_nets = {d["name"]: d["nets"] for d in B["mos"]}
    # channel nets
    nets = []
    for model, nn, c in insts:
        ports = plan["block_cells"][model]["ports"] if nn else B["loose"][model]["ports"]
        if not nn:
            nn = [mos_nets[model][list(mos_nets[model]).index(p)] for p in ports]
        for x in nn:
            if x not in nets:
                nets.append(x)
    for p in B["ports"]:
        if p not in nets and p not in ty_core:
            nets.append(p)
    shared = [n for n in nets if n in ty_core and conn_core.get(n)]
    y = cb.bottom - 3.0
    ty, tw = {}, {}
    for n in nets:
        w = 1.6 if n in PWR else TRK_W
        y -= w / 2 + 0.2
        ty[n], tw[n] = y, w
        y -= w / 2 + 0.2
    ytop_cells = y - 2.0
    conn = {n: [] for n in nets}
    x = cb.left
    for model, nn, c in insts:
        cell = c["cell"]
        bb = cell.dbbox()
        ports = plan["block_cells"][model]["ports"] if nn else B["loose"][model]["ports"]
        if not nn:
            nn = [mos_nets[model][list(mos_nets[model]).index(p)] for p in ports]
        ox, oy = x - bb.left, ytop_cells - c["top"]
        inst = kit.place(top, cell, ox, oy)
        for p, n in zip(ports, nn):
            px = ox + c["pin_x"][p]
            kit.box(top, "Metal4", px - STRAP_W / 2, oy + c["top"] - 0.3, px + STRAP_W / 2, ty[n] + 0.3)
            kit.box(top, "Via3", px - 0.095, ty[n] - 0.095, px + 0.095, ty[n] + 0.095)
            conn[n].append(px)
        if not nn or model in loose:
            pass
        if model in loose:
            inst.flatten()
        x = ox + bb.right + 4.0
    # shared nets: from the core's channel to the left, down to the block channel
    xl = cb.left - 3.0
    for k, n in enumerate(shared):
        wv = 1.2 if n in PWR else STRAP_W
        xl -= wv / 2 + 0.5
        xv = xl
        xl -= wv / 2
        kit.box(top, "Metal3", xv - wv / 2 - 0.1, ty_core[n] - tw_core[n] / 2, 0.8, ty_core[n] + tw_core[n] / 2)
        e = 0.7 if n in PWR else 0.3
        kit.box(top, "Metal4", xv - wv / 2, ty[n] - e, xv + wv / 2, ty_core[n] + e)
        for dy in ((-0.4, 0.4) if n in PWR else (0.0,)):
            kit.box(top, "Via3", xv - 0.095, ty_core[n] + dy - 0.095, xv + 0.095, ty_core[n] + dy + 0.095)
            kit.box(top, "Via3", xv - 0.095, ty[n] + dy - 0.095, xv + 0.095, ty[n] + dy + 0.095)
        conn[n].append(xv)
    xlab = xl - 1.0
    for n in nets:
        if not conn[n]:
            continue
        x1 = min(conn[n] + [xlab]) - 0.2
        kit.box(top, "Metal3", x1, ty[n] - tw[n] / 2, max(conn[n]) + 0.2, ty[n] + tw[n] / 2)
        if n in B["ports"]:
            kit.label(top, "Metal3.text", n, x1 + 0.3, ty[n])
    # the core's own pins, labelled again at the top level
    for n in B["ports"]:
        if n in ty_core and n not in ty:
            kit.box(top, "Metal3", 0.3, ty_core[n] - TRK_W / 2, 0.9, ty_core[n] + TRK_W / 2)
            kit.label(top, "Metal3.text", n, 0.5, ty_core[n])
    return top


if (__name__ == "__main__" or "out" in globals()) and globals().get("cell"):
    build_cell(globals()["out"], globals()["cell"])
    print("wrote", globals()["out"])
elif __name__ == "__main__" or "out" in globals():
    _out = globals().get("out") or os.path.join(REPO, "build", "signoff", "biquad", "biquad.gds")
    build(_out, block=bool(globals().get("block")))
    print("wrote", _out)
    if not globals().get("block"):
        # a small picture of the clean layout for reports/biquad/ (KLayout LayoutView)
        try:
            # a user's sized section (EVAS_SPEC, evas.active) keeps its picture in
            # reports/<spec name>/; the worked section's is reports/biquad/
            _name = "biquad"
            if os.environ.get("EVAS_SPEC"):
                import re as _re
                with open(os.environ["EVAS_SPEC"]) as _f:
                    _m = _re.search(r"(?m)^name:\s*([A-Za-z0-9_.-]+)", _f.read())
                from evas.active import WORKED
                if _m and _m.group(1) != WORKED["biquad"].stem:
                    _name = _m.group(1)
            _png = os.path.join(REPO, "reports", _name, "layout.png")
            os.makedirs(os.path.dirname(_png), exist_ok=True)
            _lv = kit.db.LayoutView()
            _lv.load_layout(_out, True)
            _lyp = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
            if os.path.exists(_lyp):
                _lv.load_layer_props(_lyp)
            _lv.set_config("text-visible", "false")
            _lv.max_hier()
            _lv.zoom_fit()
            _lv.save_image(_png, 900, 600)
            print("picture", _png)
        except Exception as _e:          # noqa: BLE001 (a picture is not worth a failed run)
            print("no picture:", type(_e).__name__)
