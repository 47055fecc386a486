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


# ------------------------------------------------------------------ port order
def _port_tree(tmp_path: Path) -> Path:
    """A copy of every file views.port_problems reads (views.PORT_FILES) under tmp_path."""
    import shutil
    for rel in views.PORT_FILES:
        (tmp_path / rel).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / rel, tmp_path / rel)
    return tmp_path


def _edit(path: Path, old: str, new: str, count: int = 1):
    txt = path.read_text()
    assert txt.count(old) >= count, (path, old)
    path.write_text(txt.replace(old, new, count))


def test_ports_committed_tree_agrees(tmp_path):
    """The committed views agree on every block's port order, and so does a plain copy of
    them (the damage tests below start from that copy)."""
    assert views.port_problems() == []
    assert views.port_problems(_port_tree(tmp_path)) == []


BQ_LINE = ".SUBCKT biquad in zlp zbp zhp vcm "
BQJ2 = "tests/cases/biquad/biquad.subckt.j2 (rendered)"


def _sub(old: str, new: str):
    return lambda txt: txt.replace(old, new, 1) if old in txt else pytest.fail(f"not found: {old!r}")


def _swap_sym_pins(a: str, b: str):
    """Two pin boxes of an xschem symbol trade names (B 5 ... {name=a ...} lines)."""
    return lambda txt: (txt.replace(f"{{name={a} ", "{name=@tmp ", 1).replace(f"{{name={b} ", f"{{name={a} ", 1)
                        .replace("{name=@tmp ", f"{{name={b} ", 1))


def _drop_lef_pin(pin: str):
    """The whole PIN ... END block of one pin leaves the LEF."""
    def f(txt):
        out, n = re.subn(rf"^  PIN {pin}\n.*?^  END {pin}\n", "", txt, count=1, flags=re.M | re.S)
        assert n == 1
        return out
    return f


# case -> (file, damage, the exact problem lines measured when written)
PORT_DAMAGE = {
    "biquad_cdl_swap": (
        "cells/biquad/biquad.cdl", _sub(BQ_LINE, ".SUBCKT biquad in zbp zlp zhp vcm "),
        ["biquad: cells/biquad/biquad.cdl port 2 is zbp, cells/biquad/biquad.sym pin 2 is zlp",
         "biquad: cells/biquad/biquad_top.cdl port 2 is zlp, cells/biquad/biquad.cdl port 2 is zbp"]),
    "biquad_sym_swap": (
        "cells/biquad/biquad.sym", _swap_sym_pins("zhp", "vcm"),
        [f"{blk}: {f} {kind} 4 is zhp, cells/biquad/biquad.sym pin 4 is vcm"
         for blk, f, kind in (("biquad", "cells/biquad/biquad.cdl", "port"),
                              ("biquad", "cells/biquad/biquad.spice", "port"),
                              ("biquad", BQJ2, "port"),
                              ("video4", "cells/video4/section1.sym", "pin"),
                              ("video4", "cells/video4/section2.sym", "pin"))]),
    "biquad_spice_swap": (
        "cells/biquad/biquad.spice", _sub(".subckt biquad in zlp zbp ", ".subckt biquad zlp in zbp "),
        ["biquad: cells/biquad/biquad.spice port 1 is zlp, cells/biquad/biquad.sym pin 1 is in"]),
    "biquad_lef_pin_missing": (
        "cells/biquad/biquad.lef", _drop_lef_pin("zbp"),
        ["biquad: cells/biquad/biquad.lef pins differ from cells/biquad/biquad.cdl ports: missing zbp"]),
    "eccii_p_cdl_yx": (
        "cells/biquad/biquad.cdl", _sub(".SUBCKT eccii_p y x z ", ".SUBCKT eccii_p x y z "),
        ["eccii: cells/biquad/biquad.cdl eccii_p port 1 is x, cells/eccii/eccii.sym pin 1 is y"]),
    "eccii_va_xy": (
        "cells/eccii/eccii.va", _sub("module eccii_va(y, x, z, ref)", "module eccii_va(x, y, z, ref)"),
        ["eccii: cells/eccii/eccii.va eccii_va port 1 is x, cells/eccii/eccii.sym pin 1 is y"]),
    # beyond the committed cells: the simulation template itself, and a pin the LEF adds
    "biquad_template_swap": (
        "tests/cases/biquad/biquad.subckt.j2", _sub(" in zlp zbp zhp vcm ", " in zlp zbp vcm zhp "),
        [f"biquad: {BQJ2} port 4 is vcm, cells/biquad/biquad.sym pin 4 is zhp"]),
    "sh_sym_swap": (
        "cells/sh/sh.sym", _swap_sym_pins("vout", "voutb"),
        ["sh: tests/cases/sh/sh.subckt.j2 (rendered) port 2 is vout, cells/sh/sh.sym pin 2 is voutb"]),
    "mirror_lef_extra": (
        "cells/mirror/mirror.lef", _sub("  PIN o\n", "  PIN spare\n  END spare\n  PIN o\n"),
        ["mirror: cells/mirror/mirror.lef pins differ from cells/mirror/mirror.cdl ports: extra spare"]),
}


@pytest.mark.parametrize("case", sorted(PORT_DAMAGE))
def test_ports_damage_fails(tmp_path, case):
    """Each damage of one view's port order (or pin set, for LEF) gives exactly the
    measured problem lines, naming the block, both files and the first differing position
    (from 1)."""
    root = _port_tree(tmp_path)
    rel, damage, want = PORT_DAMAGE[case]
    f = root / rel
    before = f.read_text()
    f.write_text(damage(before))
    assert f.read_text() != before
    assert views.port_problems(root) == want


def test_ports_cli(tmp_path, capsys):
    """`python -m evas.views ports`: one summary line and 0 on agreeing views, the
    problem lines and 1 otherwise (--root: the tree to check)."""
    assert views.main(["ports"]) == 0
    out = capsys.readouterr().out
    assert re.fullmatch(r"ports: \d+ views of 5 blocks agree\n", out), out
    root = _port_tree(tmp_path)
    _edit(root / "cells/eccii/eccii_n.sym", "{name=y ", "{name=q ")
    assert views.main(["ports", "--root", str(root)]) == 1
    out = capsys.readouterr().out.splitlines()
    assert out[0] == "eccii: cells/biquad/biquad.cdl eccii_n port 1 is y, cells/eccii/eccii_n.sym pin 1 is q", out
    assert all(line.startswith("eccii: ") for line in out), out


def test_ports_order_kept_passes(tmp_path):
    """Just inside: damages that keep every order pass (case of keyword, cell and port
    names, extra blanks and tabs, a `+` continuation line, Verilog-A spacing)."""
    root = _port_tree(tmp_path)
    _edit(root / "cells/biquad/biquad.cdl", BQ_LINE, ".subckt   BIQUAD\tIN  ZLP zbp\n+  zhp   vcm ")
    _edit(root / "cells/biquad/biquad.cdl", ".SUBCKT eccii_p y x z ", ".Subckt ECCII_P  Y X\tz ")
    _edit(root / "cells/biquad/biquad.spice", ".subckt biquad in zlp ", ".SUBCKT  biquad  in  zlp ")
    _edit(root / "cells/eccii/eccii.va", "module eccii_va(y, x, z, ref)", "module eccii_va ( y,x ,\n  z, ref )")
    # LEF has no port order: a pin block moved to the end of the macro is the same view
    lef = root / "cells/biquad/biquad.lef"
    txt = lef.read_text()
    blk = re.search(r"^  PIN zbp\n.*?^  END zbp\n", txt, re.M | re.S).group(0)
    lef.write_text(txt.replace(blk, "", 1).replace("  OBS", blk + "  OBS", 1))
    assert views.lef_pins(lef.read_text()).keys() == views.lef_pins((ROOT / "cells/biquad/biquad.lef").read_text()).keys()
    assert list(views.lef_pins(lef.read_text()))[-1] == "zbp"
    assert views.port_problems(root) == []
