"""Runner proof: a 1:2 sg13_lv_nmos current mirror measured at every corner."""
from __future__ import annotations

import math

from .. import corners as cs, sim
from . import Measurement, register

SIZING = dict(w=4e-6, l=2e-6, ratio=2, iref=10e-6)


@register("mirror")
def run(corners, form):
    sz = dict(SIZING)

    def net(c):
        return sim.render("mirror/bench.cir.j2", corner=c, corner_libs=sim.lib_lines(c),
                          vout=0.45, **sz)

    # the output held at the diode voltage of each point: two-pass per point
    pts = [{"iref": i} for i in (5e-6, 10e-6, 20e-6)]
    an = [sim.Analysis("op", ["i(vmeas)", "v(d)"], "op")]
    res = sim.run_corners(corners, net, pts, an, tag="mirror")
    out = []
    for c in corners:
        r = res[c.name]
        p = r.points[1]   # 10 uA point
        if p.ok:
            ratio = float(-p["op"]["i(vmeas)"][0]) / 10e-6
            vin = float(p["op"]["v(d)"][0])
            ratio = abs(ratio)
        else:
            ratio = vin = math.nan
        out.append(Measurement("mirror", "mirror_ratio", c.name, ratio, "", p.ok, p.error))
        out.append(Measurement("mirror", "mirror_vin", c.name, vin, "V", p.ok, p.error))
    return out
