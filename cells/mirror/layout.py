"""1:2 NMOS current mirror (proof cell for the sign-off flow).

Run:  klayout -zz -rd out=build/signoff/mirror/mirror.gds -r cells/mirror/layout.py
Devices as tests/cases/mirror/bench.cir.j2: M1 diode (d), M2 = 2 units (o),
sg13_lv_nmos w=4u l=2u. Units placed D B A B D (common centroid, dummies at the
ends, all dummy terminals on vss), a closed p+ guard ring (vss), a Metal3 shield
over the array tied to the ring, pins d, o (Metal2) and vss (Metal1 on the ring).

No fault is planted here: the sign-off tests apply each planted fault as a patch
(tests/faults/mirror_*.patch) to a copy of the product (evas.faults.plant).
"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__)) if "__file__" in globals() else os.getcwd()
REPO = os.path.abspath(os.path.join(HERE, "..", ".."))
if REPO not in sys.path:
    sys.path.insert(0, REPO)

from evas.layout import kit            # noqa: E402
from evas.layout.cc import cc_pattern  # noqa: E402


def build(out: str, w: float = 4.0, l: float = 2.0, ratio: int = 2):
    ly, top = kit.new_layout("mirror")
    pattern = cc_pattern({"A": 1, "B": ratio})[0]          # 'DBABD'
    pitch = 3.4
    devs = []
    for i, ch in enumerate(pattern):
        d = kit.nmos(top, i * pitch, 0.0, w=w, l=l)
        d.role = ch
        devs.append(d)
        kit.mark_unit(top, "mirror", ch, d)
    H = w                                           # Activ height
    xs_end = devs[-1].bbox[2]
    ring_in = (-1.0, -1.0, xs_end + 1.0, H + 1.3)
    rx1, ry1, rx2, ry2 = ring_in
    rw = 0.5

    # vss bus (Metal1) under the array, touching the ring
    kit.box(top, "Metal1", rx1 - 0.1, ry1 - 0.1, rx2 + 0.1, -0.6)
    gate_pads = {}
    for d in devs:
        s, dr = d.sd[0], d.sd[-1]
        # source stripe down to the vss bus
        kit.box(top, "Metal1", s[0], -0.7, s[2], s[1] + 0.1)
        pad = kit.gate_contact(top, d, "top")
        gate_pads[id(d)] = pad
        xd = (dr[0] + dr[2]) / 2
        if d.role == "D":
            kit.box(top, "Metal1", dr[0], -0.7, dr[2], dr[1] + 0.1)          # drain to vss
            kit.box(top, "Metal1", pad[0], pad[1], pad[2], ry2 + 0.1)      # gate to ring
        elif d.role == "A":
            kit.via(top, xd, 2.6)                                           # drain -> d bus
            kit.wire(top, "Metal2", [(xd, 2.6), (xd, (pad[1] + pad[3]) / 2)], 0.4)
        else:
            kit.via(top, xd, 1.4)                                           # drain -> o bus
    act = [d for d in devs if d.role != "D"]
    # gate bus (Metal2) over the gate pads of the matched units
    gy = (gate_pads[id(act[0])][1] + gate_pads[id(act[0])][3]) / 2
    gx = [(gate_pads[id(d)][0] + gate_pads[id(d)][2]) / 2 for d in act]
    for x in gx:
        kit.via(top, x, gy)
    kit.wire(top, "Metal2", [(gx[0], gy), (gx[-1], gy)], 0.3)
    # d and o buses out to the right edge, past the ring
    x0 = (act[0].sd[-1][0] + act[0].sd[-1][2]) / 2
    xpin = rx2 + rw + 1.0
    kit.wire(top, "Metal2", [(x0 - 0.2, 2.6), (xpin, 2.6)], 0.4)
    kit.wire(top, "Metal2", [(x0 - 0.2, 1.4), (xpin, 1.4)], 0.4)
    kit.label(top, "Metal2.text", "d", xpin, 2.6)
    kit.label(top, "Metal2.text", "o", xpin, 1.4)

    kit.guard_ring(top, ring_in, width=rw, kind="p", net="vss", name="mirror")
    # Metal3 shield over the array, tied to the ring by via stacks
    c = rw / 2
    kit.shield(top, "Metal3", rx1 - rw, ry1 - rw, rx2 + rw, ry2 + rw, name="mirror")
    for (x, y) in [(rx1 - c, 2.0), (rx1 - c, 4.5), (rx2 + c, 4.5), (rx2 + c, 0.0)]:
        kit.via(top, x, y, "Metal1", "Metal3")
    kit.write(ly, out)
    return out


if __name__ == "__main__" or "out" in globals():
    _out = globals().get("out") or os.path.join(REPO, "build", "signoff", "mirror", "mirror.gds")
    build(_out)
    print("wrote", _out)
