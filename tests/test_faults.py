"""Planted-fault bookkeeping (evas.faults, cells/biquad/post.py): a crashed or value-less
result is `not judged`, never a catch. No simulator: the crashed results are fed in."""
from __future__ import annotations

import math

import numpy as np
import pytest

from evas import corners as cs, faults, limits, sim
from evas.blocks import Measurement


def _crashed_point(error="doAnalyses: TRAN: Timestep too small"):
    return sim.PointResult(0, {}, False, {}, error)


def _batch(points):
    return sim.BatchResult(cs.get("tt"), points, 0.0, "", None)


def test_limit_check_on_nan_or_failed_sim_is_not_judged():
    for kw in (dict(value=math.nan), dict(value=None), dict(value=1.0, sim_ok=False)):
        c = faults._limit_check("biquad", "lp_gain", "tt", **kw)
        assert not c.failed and not c.judged, (kw, c)
        assert "not judged" in c.detail
    # a real value outside the limit is a judged failure; inside, a judged pass
    row = limits.load()[("biquad", "lp_gain")]
    bad = faults._limit_check("biquad", "lp_gain", "tt", row.min * 0.5)
    good = faults._limit_check("biquad", "lp_gain", "tt", 0.5 * (row.min + row.max))
    assert bad.failed and bad.judged and not good.failed and good.judged


def test_crashed_post_layout_q_never_catches_open_r5():
    """The q_pex row of a crashed post-layout run (sim failed) or a nan Q after a run that
    'finished' is not judged; only a measured Q outside the limit fails the check."""
    crashed = Measurement("biquad", "q_pex", "tt", math.nan, "", False, "Timestep too small")
    nan_q = Measurement("biquad", "q_pex", "tt", math.nan, "", True, "")
    for q in (crashed, nan_q, None):
        c = faults.q_pex_check(q)
        assert not c.failed and not c.judged, c
    row = limits.load()[("biquad", "q")]
    assert faults.q_pex_check(Measurement("biquad", "q_pex", "tt", 40 * row.max)).failed
    assert not faults.q_pex_check(Measurement("biquad", "q_pex", "tt", 0.5 * (row.min + row.max))).failed
    # the fault with a crashed q row and a real LVS catch is not caught
    f = faults.Fault("open_r5", "x", ["LVS", "biquad.q_pex @tt"], None, layout=True,
                     checks=[faults.Check("LVS", True, "net x5 mismatch"), faults.q_pex_check(crashed)])
    assert not f.caught and f.status == "not judged"


def test_crashed_simulation_is_not_judged_in_the_fault_runners(monkeypatch, tmp_path):
    """The block's trim and the S/H's sine (the checks of n1_biquad and no_boot) fed a
    crashed point: the check is not judged."""
    from evas.blocks import biquad, sh
    monkeypatch.setattr(biquad, "write_all_libs", lambda *a, **k: tuple(
        tmp_path / f for f in ("e.lib", "b.lib", "bias.lib", "top.lib")))
    monkeypatch.setattr(biquad, "top_net", lambda *a, **k: (lambda c: "* deck"))
    # the block's trim measures through sim.run_corners: every measurement crashes
    monkeypatch.setattr(sim, "run_corners", lambda corners, *a, **k: {
        c.name: _batch([_crashed_point()]) for c in corners})
    (c,) = faults._biquad_block(tmp_path)
    assert c.name == "biquad.lp_gain_untrimmed @tt" and not c.failed and not c.judged
    # an ngspice run that 'succeeded' with nan data: no fit, not judged
    nan_ac = {"frequency": np.logspace(4, 8, 50) + 0j,
              **{v: np.full(50, np.nan + 0j) for v in ("i(vlp)", "i(vbp)", "i(vhp)")}}
    monkeypatch.setattr(sim, "run_corners", lambda corners, *a, **k: {
        c.name: _batch([sim.PointResult(0, {}, True, {"ac": nan_ac})]) for c in corners})
    (c,) = faults._biquad_block(tmp_path)
    assert not c.failed and not c.judged, c
    monkeypatch.setattr(sh, "run_sine", lambda corners, *a, **k: {
        c.name: [(None, _crashed_point())] for c in corners})
    (c,) = faults._sh_sfdr(tmp_path)
    assert c.name == "sh.sfdr @tt" and not c.failed and not c.judged


def test_crashed_fault_run_is_reported_not_judged(monkeypatch, tmp_path):
    """A fault run that raises, or whose must-fail check crashed, is `not judged` in the
    matrix and the exit code; a judged pass is `missed`; a judged failure `caught`."""
    def boom(out):
        raise RuntimeError("ngspice died")
    fs = [faults.Fault("crash", "raises", ["A"], boom),
          faults.Fault("nan", "nan value", ["A"], lambda out: [faults.not_judged("A", "nan")]),
          faults.Fault("pass", "check passes", ["A"], lambda out: [faults.Check("A", False, "ok")]),
          faults.Fault("hit", "check fails", ["A"], lambda out: [faults.Check("A", True, "bad")])]
    monkeypatch.setattr(faults, "FAULTS", fs)
    monkeypatch.setattr(faults, "BUILD", tmp_path / "build")
    rep = tmp_path / "faults.md"
    assert faults.main(["--report", str(rep)]) == 1
    st = {f.name: f.status for f in fs}
    assert st == {"crash": "not judged", "nan": "not judged", "pass": "missed", "hit": "caught"}
    assert [f.name for f in fs if f.caught] == ["hit"]
    md = rep.read_text()
    assert "| crash |" in md and "**not judged**" in md and "ngspice died" in md
    assert md.count("**not judged**") == 2 and md.count("**missed**") == 1
    # the only judged-failing fault alone: exit 0
    monkeypatch.setattr(faults, "FAULTS", [faults.Fault("hit", "x", ["A"], lambda out: [faults.Check("A", True, "bad")])])
    assert faults.main(["--report", str(rep)]) == 0
    # a check built as 'failed' but not judged never counts
    assert not faults.Check("A", True, "x", judged=False).failed


def test_lvs_and_drc_without_a_result_database_are_not_judged():
    from types import SimpleNamespace as NS
    crashed = NS(lvsdb=None, match=False, devices=[], nets=[], pins=[], circuits={},
                 summary=lambda **k: "klayout exited 1")
    c = faults.lvs_verdict(crashed)
    assert not c.failed and not c.judged
    nameless = NS(lvsdb="x.lvsdb", match=False, devices=[], nets=[], pins=[], circuits={"biquad": "Match"},
                  summary=lambda **k: "no match")
    assert not faults.lvs_verdict(nameless).judged
    named = NS(lvsdb="x.lvsdb", match=False, devices=[], nets=["x5"], pins=[], circuits={},
               summary=lambda **k: "1 net")
    assert faults.lvs_verdict(named).failed


def test_post_layout_rows_of_a_crashed_run_have_no_value(monkeypatch, tmp_path):
    """cells/biquad/post.py: a failed point or nan data gives rows with sim_ok False and
    no value (so the open_r5 fault sees 'not judged'), not an exception or a number."""
    from evas.blocks import biquad
    post = faults.load_post()
    monkeypatch.setattr(biquad, "write_all_libs", lambda *a, **k: tuple(
        tmp_path / f for f in ("e.lib", "b.lib", "bias.lib", "top.lib")))
    monkeypatch.setattr(post, "post_layout_lib", lambda *a: tmp_path / "w.lib")
    # the bench's wire C is held by its own gate (tests/test_wire_c.py): passed here
    monkeypatch.setattr(post, "wire_checks", lambda *a, **k: [])
    nan_ac = {"frequency": np.logspace(4, 8, 50) + 0j,
              **{v: np.full(50, np.nan + 0j) for v in ("i(vlp)", "i(vbp)", "i(vhp)")}}
    calls = []
    for pt in (_crashed_point(), sim.PointResult(0, {}, True, {"ac": nan_ac})):
        # the block's trim measures through sim.run_corners: every measurement gets pt
        def fake(corners, net, points, an, tag, pt=pt):
            calls.append(tag)
            return {c.name: _batch([pt]) for c in corners}
        monkeypatch.setattr(sim, "run_corners", fake)
        for trim in (False, True):
            rows = {r.parameter: r for r in post.pex_rows(tmp_path / "x.spice", ("tt",), trim=trim, schematic=False)}
            q = rows["q_pex"]
            assert not q.sim_ok and not q.valid and q.note, q
            assert not faults.q_pex_check(q).judged
    assert calls, "the post-layout rows did not go through the simulator"


def _trim(untrimmed_lp, fit=None, codes=None, rails=(), error=""):
    from evas.blocks import biquad_bias as bb
    r = bb.TrimResult()
    r.untrimmed = None if untrimmed_lp is None else dict(f0=1e6, q=0.707, g_lp=untrimmed_lp)
    r.fit, r.codes, r.rails = fit, codes, list(rails)
    r.error = error or r.rail_error()
    return r


def test_n1_is_judged_by_the_untrimmed_lp_gain_at_both_edges():
    """Issue 25: the n = 1 fault is judged on biquad_top by lp_gain_untrimmed (0.85..1.15):
    just outside either edge fails, just inside passes; the trimmed rows and codes of the
    same run are listed beside it."""
    row = limits.load()[("biquad", "lp_gain_untrimmed")]
    assert (row.min, row.max) == (0.85, 1.15) and "untrimmed" in row.trim
    fit = dict(f0=1.0e6, q=0.706, g_lp=0.9993)
    codes = dict(ktr=481, kb0=160, kb1=219, ka0=328, ka1=480, ka2=511)
    for v, fails in ((0.4991, True), (0.8499, True), (0.8501, False), (1.1499, False), (1.1501, True)):
        cs_ = faults.trim_checks(_trim(v, fit, codes, rails=["ka2"]), "tt", "n = 1")
        first = cs_[0]
        assert first.name == "biquad.lp_gain_untrimmed @tt" and first.judged and first.failed == fails, (v, first)
        by = {c.name: c for c in cs_}
        assert not by["biquad.lp_gain @tt"].failed            # the trim hides it ...
        assert by["biquad.ka2_code @tt"].failed               # ... but its HP code sits at the rail
        assert not by["biquad.kb0_code @tt"].failed
    f = faults.Fault("n1_biquad", "x", ["biquad.lp_gain_untrimmed @tt"], None,
                     checks=faults.trim_checks(_trim(0.4991, fit, codes, rails=["ka2"]), "tt", "n = 1"))
    assert f.caught
    # no first measurement: not judged, never caught
    c = faults.trim_checks(_trim(None, error="measurement 1 failed: x"), "tt", "n = 1")
    assert len(c) == 1 and not c[0].judged
    # a trim whose measurement failed later: the raw row is judged, the trimmed rows are not
    c = faults.trim_checks(_trim(0.5, None, None, error="measurement 2 failed: x"), "tt", "n = 1")
    assert c[0].failed and c[0].judged and not c[1].judged


def test_n1_and_open_r5_are_judged_on_the_block_a_user_gets():
    by = {f.name: f for f in faults.FAULTS}
    assert by["n1_biquad"].must_fail == ["biquad.lp_gain_untrimmed @tt"]
    assert "biquad_top" in by["n1_biquad"].planted
    assert by["open_r5"].must_fail == ["LVS", "biquad.q_pex @tt"]
    import inspect
    src = inspect.getsource(faults._q_pex)
    assert "trim=True" in src and "trim=False" not in src


def test_a_railed_post_layout_trim_keeps_its_value_for_faults_and_fails_in_the_table(monkeypatch):
    """cells/biquad/post.py keeps the measured value of a trim that ended with a code at a
    rail (a planted fault is judged by it: q_pex 39.6 with R5 open fails Q), and the checker
    (biquad.post_layout_rows) fails such a row: a railed trim never passes."""
    from types import SimpleNamespace as NS
    from evas import signoff
    from evas.blocks import biquad
    rows = [Measurement("biquad", "q_pex", "tt", 0.70, "", True, "x", {"rails": ["kb1"]}),
            Measurement("biquad", "f0_pex", "tt", 1.0, "MHz", True, "x", {"rails": []})]
    monkeypatch.setattr(signoff, "pex", lambda *a, **k: NS(netlist="n.spice", ok=True, summary=lambda **k: ""))
    monkeypatch.setattr(biquad, "post_module", lambda: NS(pex_rows=lambda *a, **k: rows,
                                                           write_csv=lambda r: None))
    out = {m.parameter: m for m in biquad.post_layout_rows([cs.get("tt")])}
    assert not out["q_pex"].valid and out["f0_pex"].valid
    # the fault check reads the value the post-layout bench measured
    q = Measurement("biquad", "q_pex", "tt", 39.63, "", True, "trim failed: code at a rail: kb1=511",
                    {"rails": ["kb1"]})
    c = faults.q_pex_check(q)
    assert c.judged and c.failed


# ------------------------------------------------------------------ planted faults are patches
PRODUCT_CODE = ("evas", "cells", "tests/cases", "mk", "Makefile")


def test_every_patch_says_it_is_a_deliberate_test_bug_and_names_its_checks():
    """tests/faults/*.patch: each opens with the words, names itself, and the checks that
    judge it; the matrix's checks each have a measurement, the tests' patches a test that
    plants them; the damages LVS alone must catch on the section are there, on each side
    of W (one grid step), on L, and two ports swapped in a subcircuit line."""
    pls = faults.plants()
    for pl in pls.values():
        assert pl.path.read_text().startswith(faults.FIRST_WORDS), pl.name
        if pl.in_matrix:
            for m in pl.must_fail + pl.must_pass:
                faults._runner(m)                       # raises on a check nothing judges
        else:
            t = faults.ROOT / pl.run_by
            assert t.is_file() and pl.name in t.read_text(), (pl.name, pl.run_by)
    matrix = {f.name: f for f in faults.FAULTS}
    assert set(matrix) == {n for n, pl in pls.items() if pl.in_matrix}
    for name, line in (("w_grid", "w=20.005u"), ("w_grid_narrow", "w=19.995u"), ("l_grid", "l=3.005u")):
        assert matrix[name].must_fail == ["LVS"] and matrix[name].must_pass == ["ports"], name
        assert f"+MMPO" in pls[name].path.read_text() or "+MMNO" in pls[name].path.read_text()
        assert line in pls[name].path.read_text()
    assert matrix["port_swap"].must_fail == ["LVS"]
    assert "+.SUBCKT eccii_p x y z" in pls["port_swap"].path.read_text()
    assert matrix["port_order"].must_fail == ["ports"] and matrix["port_order"].must_pass == ["LVS"]
    # the faults that draw a layout (skipped by --no-layout): every one with LVS, DRC or q_pex
    assert {n for n, f in matrix.items() if not f.layout} == {"n1_biquad", "n1_eccii", "no_boot"}


def test_the_product_carries_no_fault_switch():
    """No generator, template, bench runner or command takes a fault: the damages live in
    tests/faults/ only (evas/faults.py applies them to a copy)."""
    import re
    pat = re.compile(r"""\bfault\s*=|\bfault_(n1|no_boot)\b|["']--fault["']|globals\(\)\.get\(["']fault|\bFAULT\s*\?=|-rd fault""")
    hits = []
    for rel in PRODUCT_CODE:
        base = faults.ROOT / rel
        for f in ([base] if base.is_file() else sorted(base.rglob("*"))):
            if f.is_file() and f.suffix in ("", ".py", ".j2", ".mk", ".tcl", ".sp", ".cir") \
                    and f != faults.ROOT / "evas" / "faults.py" and "__pycache__" not in f.parts:
                for i, ln in enumerate(f.read_text(errors="replace").splitlines(), 1):
                    if pat.search(ln):
                        hits.append(f"{f.relative_to(faults.ROOT)}:{i}: {ln.strip()}")
    assert not hits, hits


def _patch(tmp_path, text, name="x"):
    p = tmp_path / f"{name}.patch"
    p.write_text(text)
    return p


def test_plant_damages_a_copy_and_never_the_product(tmp_path):
    cdl = faults.ROOT / "cells" / "biquad" / "biquad.cdl"
    before = cdl.read_bytes()
    tree = faults.plant("w_grid", tmp_path / "tree")
    assert "w=20.005u" in (tree / "cells" / "biquad" / "biquad.cdl").read_text()
    assert cdl.read_bytes() == before and b"w=20.005u" not in before
    # the copy runs its own EVAS
    p = faults.in_copy(tree, ["-c", "import evas; print(evas.__file__)"])
    assert p.stdout.strip() == str((tree / "evas" / "__init__.py").resolve()), p.stdout + p.stderr
    good = faults.plants()["w_grid"].path.read_text()
    diff = good[good.index("diff --git"):]
    head = "fault: x\nplanted: p\nmust fail: LVS\nrun by: make faults\n"
    bad = {
        "first line": "a fault\n" + head + diff,                               # not marked as a test bug
        "fault: 'y'": faults.FIRST_WORDS + "\n" + head.replace("fault: x", "fault: y") + diff,
        "'planted:' missing": faults.FIRST_WORDS + "\n" + head.replace("planted: p\n", "") + diff,
        "'must fail:'": faults.FIRST_WORDS + "\n" + head.replace("must fail: LVS\n", "") + diff,
        "no diff": faults.FIRST_WORDS + "\n" + head,
        "does not apply": faults.FIRST_WORDS + "\n" + head + diff.replace("MMNI4 nb4", "MMNI9 nb4"),
    }
    for why, text in bad.items():
        with pytest.raises(faults.PatchError, match=why):
            faults.plant(_patch(tmp_path, text), tmp_path / "bad")
    # the same header and diff, well formed: plants (the edge just inside)
    assert faults.plant(_patch(tmp_path, faults.FIRST_WORDS + "\n" + head + diff), tmp_path / "ok").is_dir()
    assert cdl.read_bytes() == before


def test_must_pass_checks_fail_the_fault_when_they_fail():
    """A damage LVS alone must see: LVS failed and the views' check passed is caught;
    the views' check failing too (or not judged) is not."""
    ok = [faults.Check("LVS", True, "dev MPO"), faults.Check("ports", False, "agree")]
    f = faults.Fault("w", "x", ["LVS"], None, checks=ok, must_pass=["ports"])
    assert f.caught and f.status == "caught"
    f = faults.Fault("w", "x", ["LVS"], None, must_pass=["ports"],
                     checks=[ok[0], faults.Check("ports", True, "zbp")])
    assert not f.caught and f.status == "missed"
    f = faults.Fault("w", "x", ["LVS"], None, must_pass=["ports"],
                     checks=[ok[0], faults.not_judged("ports", "crash")])
    assert f.status == "not judged"
    f = faults.Fault("w", "x", ["LVS"], None, must_pass=["ports"], checks=[faults.Check("LVS", False, "match"), ok[1]])
    assert f.status == "missed"


def test_faults_refuses_a_malformed_patch_with_one_line(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(faults, "PATCHES", tmp_path)
    _patch(tmp_path, "not a test bug\n", "nokit")
    assert faults.main(["--report", str(tmp_path / "r.md")]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and err[0].startswith("faults: nokit.patch:")
    assert not (tmp_path / "r.md").exists()


def test_evas_faults_takes_its_options_first(tmp_path):
    """`evas faults --report F NAME`: the options reach evas.faults (argparse's REMAINDER
    once dropped a leading one); an unknown fault is one line, exit 2, nothing written."""
    import subprocess
    import sys
    rep = tmp_path / "r.md"
    p = subprocess.run([sys.executable, "-c", "from evas.cli import main; main()", "faults", "--report",
                        str(rep), "nokit"], capture_output=True, text=True, cwd=faults.ROOT, timeout=120)
    assert p.returncode == 2, p.stdout + p.stderr
    assert p.stderr.strip().splitlines() == [p.stderr.strip()] and "unknown fault 'nokit'" in p.stderr
    assert not rep.exists()


def test_a_bar_in_a_checks_detail_keeps_the_matrix_row_whole(tmp_path):
    """Issue 57: a check's detail that holds '|' (two summaries joined) is escaped in
    reports/faults.md, and the README's fault counts read the row whole."""
    from evas import figures
    f = faults.Fault("x_bar", "a | b", ["PEX wire C"], None,
                     checks=[faults.Check("PEX wire C", True, "first | second")])
    g = faults.Fault("y_ok", "c", ["LVS"], None, checks=[faults.Check("LVS", True, "d")])
    (tmp_path / "reports").mkdir()
    faults.write_md([f, g], tmp_path / "reports" / "faults.md")
    src = figures.Sources(tmp_path)
    assert src.value("faults:planted")[0] == 2 and src.value("faults:caught")[0] == 2
    row = next(ln for ln in (tmp_path / "reports" / "faults.md").read_text().splitlines() if ln.startswith("| x_bar"))
    assert "first \\| second" in row and row.endswith("| caught |")
