"""Hand-over views: Verilog-A section vs transistor level, xschem netlists vs the EVAS
template, LEF pins vs CDL, datasheet generation."""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest
from conftest import require

from evas import ROOT, corners, sim, views

KB0 = (0.5, 1.0, 2.0)


@pytest.mark.spice          # in make test: 20 s with the warm-started section bench
def test_va_section_matches_transistor_level():
    """Verilog-A section (8 x eccii_va, kit R/C) vs the transistor-level section, same
    bench, tt, kb0 = 0.5 / 1 / 2. Stated tolerance (views.VA_TOL): f0, Q, LP/BP/HP gains
    each within 10 %. Measured when written: f0 -5..-6 %, Q <= 3 %, g_lp/g_bp <= 2 %,
    g_hp -6..-8 % (the transistor cell's HF peaking in-circuit is not fully modelled)."""
    require("openvaf")
    for r in views.compare_va_tl(KB0):
        for x, tol in views.VA_TOL.items():
            assert abs(r["err"][x]) < tol, (r["kb0"], x, r["va"][x], r["tl"][x])


def _osdi_spiceinit(tmp: Path) -> Path:
    """The kit's .spiceinit plus the compiled eccii_va model (what run_va_ac uses)."""
    si = tmp / "spiceinit"
    si.write_text(sim.spiceinit().read_text() + f"\nosdi {views.compile_va()}\n")
    return si


@pytest.mark.spice
def test_va_compiles_and_committed_section_is_current(tmp_path, monkeypatch):
    """The compiled eccii_va runs in ngspice (OSDI) and gives its hand values; the
    committed cells/biquad/biquad.spice is the current render and, simulated on the
    section bench, gives the hand f0 and Q.

    Conveyor alone (ECCII+ and ECCII-, the tt parameters of views.ECCII_TT), AC, X driven
    through 10 kOhm, Z into 0 V: iz/ix = sgn k at 1 kHz for k = 0.5, 1, 2; |iz/ix| at fp
    = k qp (the pole pair's peak value); Zx = rx at 1 kHz and |rx + j w lx| at 10 MHz.
    Section (committed view, 8 x eccii_va, kit R/C, tt): f0 and Q within views.VA_TOL of
    the hand design (1 MHz, 0.707), LP gain within VA_TOL of 1, and kb0 = 2 moves f0 by
    sqrt(2) (eq. 6) within 3 %."""
    require("openvaf")
    require("ngspice")
    assert views.compile_va().exists()
    assert views.BIQUAD_VA.read_text() == views.render_biquad_va()
    si = _osdi_spiceinit(tmp_path)
    monkeypatch.setattr(sim, "spiceinit", lambda: si)
    c = views.ECCII_TT
    deck = "\n".join([
        "* eccii_va alone: X driven through 10k, Z into 0 V, ref at 0.6 V",
        ".param kk=1",
        f".model mp eccii_va k={{kk}} sgn=1 rx={c['rx']:g} lx={c['lx']:g} rz={c['rz']:g} fp={c['fp_p']:g} qp={c['qp_p']:g}",
        f".model mn eccii_va k={{kk}} sgn=-1 rx={c['rx']:g} lx={c['lx']:g} rz={c['rz']:g} fp={c['fp_n']:g} qp={c['qp_n']:g}",
        "Vr r 0 DC 0.6",
        "Vy y 0 DC 0.6", "Vin s 0 DC 0.6 AC 1", "Rin s xm 10k", "Vmx xm x 0", "Vz z 0 DC 0.6",
        "N1 y x z r mp",
        "Vy2 y2 0 DC 0.6", "Vin2 s2 0 DC 0.6 AC 1", "Rin2 s2 xm2 10k", "Vmx2 xm2 x2 0", "Vz2 z2 0 DC 0.6",
        "N2 y2 x2 z2 r mn", ""])
    ks = (0.5, 1.0, 2.0)
    r = sim.run_batch(corners.get("tt"), deck, [{"kk": k} for k in ks],
                      [sim.Analysis("ac dec 50 1e3 1e9", ["i(vz)", "v(x)", "i(vmx)", "i(vz2)", "v(x2)", "i(vmx2)"], "ac")],
                      "t_va_cell")
    for k, p in zip(ks, r.points):
        assert p.ok, p.error or r.log[-2000:]
        a = p["ac"]
        f = a["frequency"].real
        for sfx, sgn, fp, qp in (("", 1, c["fp_p"], c["qp_p"]), ("2", -1, c["fp_n"], c["qp_n"])):
            ix = a[f"i(vmx{sfx})"]                         # current into X
            g = -a[f"i(vz{sfx})"] / ix                      # current into Z / current into X
            assert g[0].real == pytest.approx(sgn * k, rel=1e-3), (k, sgn, g[0])
            assert abs(np.interp(fp, f, np.abs(g))) == pytest.approx(k * qp, rel=0.02), (k, sgn)
            zx = a[f"v(x{sfx})"] / ix
            assert zx[0].real == pytest.approx(c["rx"], rel=1e-3)
            w = 2 * np.pi * 10e6
            assert np.interp(10e6, f, np.abs(zx)) == pytest.approx(abs(c["rx"] + 1j * w * c["lx"]), rel=0.01)
    # the committed section on the section bench
    from evas.blocks import biquad
    d = biquad.design()
    empty = tmp_path / "empty.lib"
    empty.write_text("* no transistor-level conveyors\n")
    tt = corners.get("tt")
    b = sim.run_batch(tt, biquad._ac_net(d, (empty, views.BIQUAD_VA))(tt), [{}, {"kb0": 2.0}],
                      [sim.Analysis(biquad.AC_CMD, biquad.AC_SAVE, "ac")], "t_va_section")
    fits = []
    for p in b.points:
        assert p.ok, p.error or b.log[-2000:]
        fits.append(biquad._fit(p, d, d["f0"]))
    nom, k2 = fits
    assert abs(nom["f0"] / d["f0"] - 1) < views.VA_TOL["f0"], nom["f0"]
    assert abs(nom["q"] / d["q"] - 1) < views.VA_TOL["q"], nom["q"]
    assert abs(nom["g_lp"] - 1) < views.VA_TOL["g_lp"], nom["g_lp"]
    assert k2["f0"] / nom["f0"] == pytest.approx(2 ** 0.5, rel=0.03)


def _assert_current(files, cell):
    """The committed cells/<cell>/ view equals a fresh generation (symbol paths aside)."""
    for f in files:
        rel = views._eccii_rel(f.parent)
        assert (ROOT / "cells" / cell / f.name).read_text() == f.read_text().replace(rel + "/", "../eccii/"), f.name


def test_xschem_biquad_matches_template(tmp_path):
    """cells/biquad/biquad.sch (kit rppd/cap_cmim + eccii symbols) netlists to the same
    devices (model, w, l, m, ng; counts), section and conveyors, as the EVAS render."""
    require("xschem")
    from evas.blocks import biquad
    d = biquad.design()
    files = views.write_xschem_biquad(tmp_path / "biquad", d)
    _assert_current(files, "biquad")
    e, b = biquad.write_libs(d, "views_xs", fixed=True)
    diffs = views.compare_xschem(files[0], e.read_text() + b.read_text(), "biquad", tmp_path / "net")
    assert diffs == []


def test_xschem_video4_matches_template(tmp_path):
    require("xschem")
    from evas.blocks import biquad, video4
    d = video4.design()
    files = views.write_xschem_video4(tmp_path / "video4", d)
    _assert_current(files, "video4")
    tpl = biquad.eccii_lib(None)
    for i, s in enumerate(d["sections"], 1):
        tpl += sim.render("biquad/biquad.subckt.j2", bq=biquad.bq_context(s, True), name=f"section{i}")
    # top level as tests/cases/video4/bench_ac.cir.j2 wires XS1/XS2 and the lag RM/CM
    lag = video4._lag_ctx(d)
    assert lag, "video4.design() has the inter-section lag"
    from evas import corners as cs
    # the bench as rendered for the worked cascade (its section lines come from
    # video4.bench_sections)
    bench = video4._net(d, ["e.lib", "s1.lib", "s2.lib"], nodesets={})(cs.get("tt"))
    assert re.search(r"^XRM s1o s1m 0 rppd ", bench, re.M) and re.search(r"^XCM s1o 0 cap_cmim ", bench, re.M)
    assert re.search(r"^VM1 s1m mid 0$", bench, re.M) and re.search(r"^XS2 mid out ", bench, re.M)
    tpl += (".subckt video4 " + " ".join(views.VIDEO4_PINS) + "\n"
            + "".join(f"XS{i} {c} {n}\n" for i, (n, c) in enumerate(views.v4_conn(d).items(), 1))
            + f"XRM s1o s1m vss rppd w={lag['RM']['w']} l={lag['RM']['l']} b=0\n"
            + f"XCM s1o vss cap_cmim w={lag['CM']['w']} l={lag['CM']['l']}\n"
            + ".ends video4\n")
    sch = tmp_path / "video4" / "video4.sch"
    assert views.compare_xschem(sch, tpl, "video4", tmp_path / "net") == []
    net = (tmp_path / "net" / "video4.spice").read_text()
    assert re.search(r"^XS1 in s1o bp1 s1o vcm .* section1$", net, re.M)
    assert re.search(r"^XS2 s1m out hp2 bp2 vcm .* section2$", net, re.M)


def test_lef_mirror_pins_match_cdl(tmp_path):
    """Magic writes the mirror proof cell's LEF; its pins are the CDL pins, on metal; the
    committed cells/mirror/mirror.lef has the same pins."""
    require("magic")
    require("klayout")
    gds = tmp_path / "mirror.gds"
    subprocess.run([str(ROOT / ".venv/bin/python"), "-m", "evas.signoff", "draw", "mirror", "--out", str(gds)],
                   check=True, cwd=ROOT, capture_output=True)
    lef = views.write_lef(gds, "mirror", tmp_path / "mirror.lef")
    pins = views.lef_pins(lef.read_text())
    want = views.cdl_pins((ROOT / "cells/mirror/mirror.cdl").read_text(), "mirror")
    assert sorted(pins) == sorted(want)
    assert all(any(l.startswith("Metal") for l in ls) for ls in pins.values())
    assert sorted(views.lef_pins((ROOT / "cells/mirror/mirror.lef").read_text())) == sorted(want)


BQ_GDS = ROOT / "build/signoff/biquad/biquad.gds"


def test_lef_biquad_pins_match_symbol(tmp_path):
    require("magic")
    require("klayout")
    from evas import signoff
    gds = signoff.draw("biquad", tmp_path / "biquad.gds")     # the layout of the current sizing
    lef = views.write_lef(gds, "biquad", tmp_path / "biquad.lef", hide=True)
    pins = set(views.lef_pins(lef.read_text()))
    assert set(views.sym_pins(ROOT / "cells/biquad/biquad.sym")) <= pins
    # the committed view (make views) carries the same pins
    assert set(views.lef_pins((ROOT / "cells/biquad/biquad.lef").read_text())) == pins


# the figures each block's datasheet must link (written by the block's benches and the
# layout script in CI); eccii has none. `make yield`'s histograms (mc_*.png) are not
# committed: no CI step writes them (issue 42)
DATASHEET_PNGS = {
    "biquad": ["bode.png", "layout.png"],
    "sh": ["spectrum.png"],
    "video4": ["response.png", "thd.png"],
    "eccii": [],
}


def test_datasheet_from_table(tmp_path):
    """min/typ/max over corners with the limit and brief beside, pins from the symbol,
    and every expected PNG of each block present in reports/<block>/ and linked with a
    numbered caption; a known figure's caption names its bench and corner."""
    table = tmp_path / "spec_table.csv"
    table.write_text("block,parameter,corner,brief,limit,measured,unit,status\n"
                     "eccii,rx,tt,-,<= 150 ohm,89,ohm,pass\n"
                     "eccii,rx,slow,-,<= 150 ohm,146,ohm,pass\n"
                     "eccii,rx,fast,-,<= 150 ohm,50,ohm,pass\n"
                     "mirror,mirror_ratio,tt,-,1.9 .. 2.1,2.0,,pass\n")
    out = views.datasheet("eccii", table=table, out=tmp_path / "datasheet.md")
    md = out.read_text()
    # the row, then its definition (limits.yaml measures) and its second measurement
    assert re.search(r"^\| rx \| ohm \| 50 \| 89 \| 146 \| tt, slow, fast \| <= 150 ohm \| - \| pass \| "
                     r"dvx/dix at X \(DC step\) \| [^|]+ \|$", md, re.M)
    assert "mirror_ratio" not in md
    for p in ("`y`", "`x`", "`z`", "`ia`", "`ib`", "`vdd`", "`vss`"):
        assert p in md
    for block, pngs in DATASHEET_PNGS.items():
        missing = [p for p in pngs if not (ROOT / "reports" / block / p).is_file()]
        assert not missing, f"reports/{block}/: expected figures missing: {missing}"
        md = views.datasheet(block, table=table, out=tmp_path / f"{block}.md").read_text()
        links = re.findall(r"^!\[[^\]]*\]\(([^)]+\.png)\)$", md, re.M)
        assert sorted(links) == sorted(pngs), (block, links)
        for i, p in enumerate(sorted(pngs), 1):
            assert re.search(rf"^!\[{re.escape(p[:-4])}\]\({re.escape(p)}\)\n\n\*Figure {i}: .+\.\*$", md, re.M), (block, p)
    bq = views.datasheet("biquad", table=table, out=tmp_path / "bq.md").read_text()
    cap = re.search(r"^\*Figure \d+: (.*)$", bq.split("(bode.png)", 1)[1], re.M).group(1)
    assert "tests/cases/biquad/bench_ac.cir.j2" in cap and "tt" in cap
