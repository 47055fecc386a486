"""Post-layout figures of the biquad: the AC bench of evas.blocks.biquad run on the
extracted netlist (drop-in wrapper from evas.signoff.post_layout_netlist) next to the
schematic, at tt/slow/fast.

    .venv/bin/python cells/biquad/post.py [--pex build/signoff/biquad/pex/biquad_pex.spice]

Rows (evas.blocks.Measurement): f0_pex, q_pex, lp_gain_pex in the state the tester's
trim finds on the extracted core inside the block (bias tree and DACs as drawn in the
schematic: their layout is not drawn yet), f0_pex_untrimmed, with the schematic value and
the shift in the note. Written to reports/biquad/pex_rows.csv; the lead adds the limits rows.
"""
from __future__ import annotations

import argparse
import csv
import math
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
REPO = HERE.parent.parent
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

from evas import active, corners as cs, signoff, sim  # noqa: E402
from evas.blocks import Measurement, biquad  # noqa: E402

PEX = REPO / "build" / "signoff" / "biquad" / "pex" / "biquad_pex.spice"
CDL = HERE / "biquad.cdl"


def post_layout_lib(pex_netlist, biquad_lib) -> Path:
    """Drop-in for `biquad` in the rendered biquad.lib: the extracted netlist wrapped with
    the schematic subckt's port order (probe pins stay internal nodes)."""
    return signoff.post_layout_netlist(pex_netlist, biquad_lib, "biquad", Path(biquad_lib).parent / "biquad_pex.lib")


def _fits(corner_list, d, net, tag, trim=True):
    """The block's bench `net` (biquad.top_net of the libs eccii, core, bias, top): the
    tester's trim (evas.blocks.biquad_bias.tester_trim) at each corner, as on the
    schematic; trim=False measures the untrimmed state only."""
    from evas.blocks import biquad_bias as bb
    res = biquad.trim_corners(corner_list, d, net, tag,
                              max_meas=bb.MAX_MEAS if trim else 1)
    return {c.name: _as_fits(res[c.name], trim) for c in corner_list}


def _post_fits(B, corner_list, net, tag, trim):
    """(_fits of the post-layout bench `net`, wire_checks of that same bench); the fits are
    None (not simulated) when a check fails."""
    checks = wire_checks(B, corner_list[0].name, net=net)
    if not all(c.ok for c in checks):
        return None, checks
    return _fits(corner_list, B.d, net, tag, trim=trim), checks


def _as_fits(r, trim: bool) -> dict:
    """One corner's TrimResult as the rows read it: untrimmed fit, trimmed fit, codes."""
    # a trim that ends with a code at a rail is judged (the rows fail by their limits); a
    # failed measurement is not
    return {"nom": r.untrimmed, "trim": r.fit if trim and r.judged else None, "codes": r.codes,
            "rails": list(r.rails), "steps": r.measurements, "err": r.error, "note": r.note()}


def _kept(pex_netlist, corner_names, trim, schematic) -> Path:
    """Where the rows of exactly this extraction are kept: the extracted netlist's text,
    the corners and options, and the fingerprint of EVAS's sources (evas.check) name the
    file. The extraction is deterministic (the same GDS gives the same netlist, byte for
    byte), so the check step's post-layout rows serve the sign-off step of the same
    sources; any change in the layout, the extraction or the benches runs them again."""
    import hashlib
    from evas import check
    h = hashlib.sha256(Path(pex_netlist).read_bytes())
    h.update(repr((tuple(corner_names), trim, schematic, active.build_tag(), check.fingerprint())).encode())
    return check.MEAS_DIR / f"biquad_post_{h.hexdigest()[:16]}.json"


def pex_rows(pex_netlist=PEX, corner_names=("tt", "slow", "fast"),
             trim: bool = True, sch=None, schematic: bool = True) -> list[Measurement]:
    """trim=False: untrimmed fits only (f0_pex then has no value). schematic=False: the
    extracted core alone, no schematic run beside it (a planted fault needs its own rows only).
    sch: the schematic's trim results of the same design ({corner: TrimResult}, from the
    checker's own run), so they are not simulated twice. The rows of an extraction already
    measured from the same sources are read back (_kept), not simulated again."""
    import json
    B = Benches(pex_netlist, schematic)
    if not Path(pex_netlist).is_file():      # nothing to key the rows by: measured, not kept
        return _pex_rows(B, corner_names, trim, sch, schematic)
    kept = _kept(pex_netlist, corner_names, trim, schematic)
    if kept.exists():
        # kept only from a run whose bench passed wire_checks; held again (and printed)
        bad = [c for c in wire_checks(B, corner_names[0]) if not c.ok]
        if bad:
            return _not_post_layout(bad, corner_names)
        return [Measurement(**r) for r in json.loads(kept.read_text())]
    rows = _pex_rows(B, corner_names, trim, sch, schematic)
    if all(m.sim_ok for m in rows):          # a failed run is never kept
        kept.parent.mkdir(parents=True, exist_ok=True)
        kept.write_text(json.dumps([dict(block=m.block, parameter=m.parameter, corner=m.corner,
                                         value=m.value, unit=m.unit, sim_ok=m.sim_ok, note=m.note,
                                         extra=m.extra) for m in rows], indent=1))
    return rows


def _not_post_layout(bad, corner_names) -> list[Measurement]:
    """Every row failed: the bench does not carry the extraction's wire C."""
    why = "not a post-layout simulation: " + "; ".join(c.summary() for c in bad)
    return [Measurement("biquad", p, n, math.nan, u, False, why)
            for n in corner_names for p, u in (("f0_pex", "MHz"), ("f0_pex_untrimmed", "MHz"),
                                               ("q_pex", ""), ("lp_gain_pex", ""))]


class Benches:
    """The post-layout rows' benches of one extraction: `post` the block with the extracted
    core (what the rows simulate, and what wire_checks expands), `schematic` the same block
    with the schematic core; libs in the order eccii, core, bias, top."""
    def __init__(self, pex_netlist, schematic=True):
        self.pex_netlist = pex_netlist
        self.d = biquad.design()
        self.tag = "biquad_pex" + ("" if schematic else "_alone") + active.build_tag()
        self.libs = biquad.write_all_libs(self.d, self.tag, fixed=True)
        wrap = post_layout_lib(pex_netlist, self.libs[1])
        self.post = biquad.top_net(self.d, (self.libs[0], wrap) + self.libs[2:])
        self.schematic = biquad.top_net(self.d, self.libs)


def wire_checks(benches, corner="tt", schematic=True, quiet=False, net=None):
    """The wire C that ngspice expands in a post-layout bench (`net`, by default
    Benches.post; _pex_rows passes the very bench it simulates) against the extracted
    netlist and against the second extraction (Magic) pex() kept beside it:
    evas.signoff.check_simulated_wire_c. `benches`: a Benches or the extracted netlist's
    path."""
    B = benches if isinstance(benches, Benches) else Benches(benches, schematic)
    c = cs.get(corner)
    try:
        res = signoff.check_simulated_wire_c(B.pex_netlist, "biquad", (net or B.post)(c), B.schematic(c),
                                             sim.BUILD / "runs" / f"{B.tag}_wire_c")
    except (RuntimeError, ValueError, OSError, subprocess.SubprocessError) as e:
        ref = signoff.WireC("the simulated bench", {}, problem=f"{type(e).__name__}: {e}")
        res = [signoff.compare_wire_c({}, ref, "simulated bench")]
    if not quiet:
        for r in res:
            print("post-layout", r.summary())
    return res


def _pex_rows(B, corner_names, trim, sch, schematic) -> list[Measurement]:
    corner_list = [cs.get(n) for n in corner_names]
    d, tag = B.d, B.tag
    if not schematic:          # the layout alone (a planted fault): no schematic beside it
        sch = {n: {"nom": None, "trim": None} for n in corner_names}
    elif sch is not None and all(n in sch for n in corner_names):
        sch = {n: _as_fits(r, trim) for n, r in sch.items()}
    else:
        sch = _fits(corner_list, d, B.schematic, tag + "_sch", trim=trim)
    # the extracted core inside the block (bias tree and DACs from the schematic): the
    # bench is held by wire_checks before it is simulated
    pex, checks = _post_fits(B, corner_list, B.post, tag + "_lay", trim)
    if pex is None:
        return _not_post_layout([c for c in checks if not c.ok], corner_names)
    rows = []
    nan = math.nan
    for c in corner_list:
        s, p = sch[c.name], pex[c.name]
        ok = p["nom"] is not None and p["trim"] is not None and s["trim"] is not None

        def row(param, key, src, scale, unit):
            v = p[src][key] * scale if p[src] else nan
            sv = s[src][key] * scale if s[src] else nan
            note = f"schematic {sv:.4g}, shift {100 * (v / sv - 1):+.2f} %" if ok and s[src] else (p["err"] or "")
            # a trim that ends with a code at a rail keeps its measured value (a planted fault
            # is judged by it) and names the rail; the checker fails such a row
            # (evas.blocks.biquad.post_layout_rows)
            rails = p["rails"] if src == "trim" else []
            if rails:
                note += f"; trim failed: {p['err']}"
            rows.append(Measurement("biquad", param, c.name, v, unit, p[src] is not None, note,
                                    {"rails": rails}))

        row("f0_pex", "f0", "trim", 1e-6, "MHz")
        rows[-1].note += f"; {p['note']}"
        row("f0_pex_untrimmed", "f0", "nom", 1e-6, "MHz")
        # trim=False: the untrimmed state, the only one measured
        row("q_pex", "q", "trim" if trim else "nom", 1.0, "")
        row("lp_gain_pex", "g_lp", "trim" if trim else "nom", 1.0, "")
        if trim and p["codes"]:
            for bus, code in p["codes"].items():
                rows.append(Measurement("biquad", f"{bus}_code_pex", c.name, float(code), "", True,
                                        "the tester's trim on the extracted core inside the block"))
    return rows


def write_csv(rows, path=None) -> Path:
    """reports/biquad/pex_rows.csv (reports/<spec>/ for a user's sized section)."""
    path = Path(path) if path else active.reports_dir("biquad") / "pex_rows.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["block", "parameter", "corner", "value", "unit", "sim_ok", "note"])
        for r in rows:
            w.writerow([r.block, r.parameter, r.corner, f"{r.value:.6g}", r.unit, r.sim_ok, r.note])
    return path


def hold(rows, table=None, check: bool = True, excuse: bool = True) -> int:
    """Print each row; with check, hold those the limits table has (active.table()) and
    return how many fail. A failing row that stands in the gaps list (active.gaps(): every
    entry for the worked example, `specs: all` ones for a user's spec) is held there, as in
    `evas check` (GAP, not counted); with excuse False (the sign-off of a user's sizing) it
    is counted and printed FAIL with the entry named: the list never passes a user's row."""
    from evas import gaps as gapslist
    lim = (table or active.table()) if check else {}
    held_by = active.gaps() if check else []
    bad = 0
    for r in rows:
        verdict = ""
        row = lim.get(("biquad", r.parameter))
        if row is not None:
            ok = r.valid and row.passes(r.value)
            g = None if ok else gapslist.find(held_by, dict(block="biquad", parameter=r.parameter,
                                                            corner=r.corner))
            held = g is not None and excuse
            bad += not ok and not held
            verdict = ("pass" if ok else "GAP" if held else "FAIL") + f" ({row.limit_text()})" \
                + ("" if held else gapslist.held_mark(g))
        print(f"{r.parameter:18s} {r.corner:5s} {r.value:10.5g} {r.unit:4s} {verdict} {r.note}")
    return bad


if __name__ == "__main__":
    ap = argparse.ArgumentParser()
    ap.add_argument("--pex", default=str(PEX))
    ap.add_argument("--corners", default="tt,slow,fast")
    ap.add_argument("--csv", default=None, help="default reports/biquad/pex_rows.csv (reports/<spec>/ with EVAS_SPEC)")
    ap.add_argument("--check", action="store_true",
                    help="hold f0_pex/q_pex/lp_gain_pex against specs/limits.yaml; exit 1 on a failure")
    a = ap.parse_args()
    rows = pex_rows(a.pex, tuple(a.corners.split(",")))
    bad = hold(rows, check=a.check)
    print("wrote", write_csv(rows, a.csv))
    if a.check:
        print(f"post-layout: {'PASS' if not bad else f'FAIL ({bad} rows)'}")
        sys.exit(1 if bad else 0)
