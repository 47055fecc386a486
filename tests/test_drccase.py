"""The DRC gate on layouts with known answers (evas.drccase, issue 58).

`make test` runs `evas drc --case ../shared/cases/c-drc-m1/expected.csv` (two Metal1 squares
0.10 um apart: M1.b once) and `evas drc --planted` (a width, space and cut-size structure of
every layer, at its rule and one grid past it). Here: the judge at its edges (a rule
dropped, one more or one less violation, another rule named, a short deck, a clean layout
that names one), the case table as bad input (exit 2, one line `field: reason`, nothing
written), the planted table against the kit's rule values, the past layout against the
kit's deck with every layer's rules dropped in turn, and the second reader of the report
database against the first."""
import json
import os
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

import klayout.db as kdb
import pytest

from evas import ROOT, drccase, signoff

WORKER = os.environ.get("PYTEST_XDIST_WORKER", "main")
OUT = ROOT / "build" / "test_drccase" / WORKER
FIXTURE = ROOT / "tests" / "fixtures" / "c-drc-m1"
SHARED = ROOT.parent / "shared" / "cases" / "c-drc-m1"
FULL = frozenset({"M1.a", "M1.b", "M2.a", "M2.b", "V1.a", "CntB.a"})
KIT_JSON = signoff.kit_tech() / "drc" / "rule_decks" / "sg13g2_tech_default.json"


def _result(errors, whole=True, problem=""):
    r = signoff.DRCResult("x.gds", "x", "x.lyrdb", dict(errors), 893 if whole else 892, 0.0, "",
                          problem, 893, [] if whole else ["Ant.a"])
    assert r.whole == (whole and not problem)
    return r


def _lay(want, clean=False):
    return drccase.Layout(Path("x.gds"), "x", dict(want), clean)


# ------------------------------------------------------------------ the judge at its edges
@pytest.mark.parametrize("want,clean,errors,whole,passes", [
    ({"M1.b": 1}, False, {"M1.b": 1}, True, True),                 # the case's answer
    ({"M1.b": 1}, False, {}, True, False),                         # M1 rules dropped by the reader
    ({"M1.b": 1}, False, {"M1.b": 2}, True, False),                # one more
    ({"M1.b": 2}, False, {"M1.b": 1}, True, False),                # one less
    ({"M1.b": 1}, False, {"M1.b": 1, "M2.b": 1}, True, False),     # another rule named too
    ({"M1.b": 1}, False, {"M1.a": 1}, True, False),                # another rule instead
    ({"M1.b": 1}, False, {"M1.b": 1}, False, False),               # the deck did not run whole
    ({"M1.b": 1, "M2.a": 0}, False, {"M1.b": 1}, True, True),      # a rule that must not be named
    ({"M1.b": 1, "M2.a": 0}, False, {"M1.b": 1, "M2.a": 1}, True, False),
    ({}, True, {}, True, True),                                    # a clean layout
    ({}, True, {"M1.b": 1}, True, False),                          # a clean layout that names one
    ({}, True, {}, False, False),                                  # clean, but a short deck
])
def test_judge(want, clean, errors, whole, passes):
    assert (drccase.judge(_lay(want, clean), _result(errors, whole)) is None) == passes


def test_judge_on_readers_that_disagree():
    r = _result({"M1.b": 1}, problem="the two readers of the report database disagree: M1.b 0 against 1")
    assert "did not run whole" in drccase.judge(_lay({"M1.b": 1}), r)


# ------------------------------------------------------------------ the case table
def draw_m1_space(path):
    """The case's layout as its README draws it: two 1 x 1 um Metal1 (8/0) squares 0.10 um
    apart, top cell chk_m1_space, database unit 1 nm."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("chk_m1_space")
    li = ly.layer(8, 0)
    top.shapes(li).insert(kdb.Box(0, 0, 1000, 1000))
    top.shapes(li).insert(kdb.Box(1100, 0, 2100, 1000))
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))
    return path


def _shapes(path):
    ly = kdb.Layout()
    ly.read(str(path))
    top = ly.top_cell()
    return top.name, {(li.layer, li.datatype): sorted(str(s.bbox()) for s in top.shapes(ly.layer(li)).each())
                      for li in (ly.get_info(i) for i in ly.layer_indexes())
                      if not top.shapes(ly.layer(li)).is_empty()}


def test_fixture_is_the_shared_case():
    """tests/fixtures/c-drc-m1 holds the case's table and README as they came; its layout (no
    GDS is committed) is drawn by draw_m1_space, the same shapes as the shared file."""
    assert (FIXTURE / "expected.csv").read_text() == "file,cell,rule,violations\nm1_space.gds,chk_m1_space,M1.b,1\n"
    assert SHARED.is_dir(), f"{SHARED}: the shared cases sit beside the checkout in CI"
    for f in ("expected.csv", "README.md"):
        assert (SHARED / f).read_bytes() == (FIXTURE / f).read_bytes(), f
    drawn = draw_m1_space(OUT / "fixture" / "m1_space.gds")
    assert _shapes(drawn) == _shapes(SHARED / "m1_space.gds")


@pytest.fixture(scope="module")
def m1_case():
    """The case (fixture table, layout drawn here) run whole through `evas drc --case`."""
    d = OUT / "m1_case"
    if d.exists():
        shutil.rmtree(d)
    shutil.copytree(FIXTURE, d)
    draw_m1_space(d / "m1_space.gds")
    p = subprocess.run([sys.executable, "-m", "evas.cli", "drc", "--case", str(d / "expected.csv"),
                        "--out", str(d / "runs")], capture_output=True, text=True, cwd=ROOT)
    return d, p


def test_the_case_answers_as_expected(m1_case):
    d, p = m1_case
    assert p.returncode == 0, p.stdout + p.stderr
    lines = p.stdout.splitlines()
    assert lines[0].startswith("ok   m1_space.gds chk_m1_space: DRC chk_m1_space: FAIL 1 errors in 1 rules")
    assert lines[0].endswith("— M1.b:1") and "(893/893 categories checked)" in lines[0]
    assert lines[-1].endswith("1 of 1 layouts answered as expected")
    res = json.loads((d / "runs" / "result.json").read_text())["layouts"]
    assert res == [{"file": "m1_space.gds", "cell": "chk_m1_space", "ok": True, "why": "",
                    "errors": {"M1.b": 1}, "summary": lines[0].split(": ", 1)[1]}]


@pytest.mark.parametrize("table,why", [
    ("m1_space.gds,chk_m1_space,M1.b,2\n", "expected M1.b:2 (named 1)"),        # one more expected
    ("m1_space.gds,chk_m1_space,M1.b,0\n", "also named M1.b:1"),                 # must not be named
    ("m1_space.gds,chk_m1_space,,0\n", "also named M1.b:1"),                     # said clean
    ("m1_space.gds,chk_m1_space,M1.a,1\n", "expected M1.a:1 (named 0); also named M1.b:1"),
])
def test_a_wrong_answer_fails_the_case(m1_case, table, why, capsys):
    """The same run judged against tables just past the answer: each fails (exit 1)."""
    d, _ = m1_case
    lay, = drccase.read_case(_table(d, table), FULL)
    from evas.signoff import drc_verdict
    import glob
    r = drc_verdict(sorted(glob.glob(str(d / "runs" / "m1_space_chk_m1_space" / "*.lyrdb"))), "g", "chk_m1_space")
    assert r.errors == {"M1.b": 1} and r.whole
    assert drccase.judge(lay, r) == why


def _table(d, body):
    p = d / "t.csv"
    p.write_text("file,cell,rule,violations\n" + body)
    return p


@pytest.mark.parametrize("body,line", [
    ("m1_space.gds,chk_m1_space,M1.b,x\n", "violations: line 2: 'x' is not a whole number of violations"),
    ("m1_space.gds,chk_m1_space,M1.b,-1\n", "violations: line 2: '-1' is not a whole number of violations"),
    ("m1_space.gds,nocell,M1.b,1\n", "cell: line 2: nocell is not a cell of m1_space.gds (has chk_m1_space)"),
    ("m1_space.gds,,M1.b,1\n", "cell: line 2: empty"),
    ("none.gds,chk_m1_space,M1.b,1\n", "file: line 2: none.gds: no such file beside the case"),
    ("../m1_space.gds,chk_m1_space,M1.b,1\n", "file: line 2: '../m1_space.gds' is not a file name beside the case"),
    ("m1_space.gds,chk_m1_space,M9.z,1\n", "rule: M9.z is no rule category of the kit's full deck (6 categories)"),
    ("m1_space.gds,chk_m1_space,,1\n", "rule: line 2: empty, with 1 violations (an empty rule says the layout is clean: 0)"),
    ("m1_space.gds,chk_m1_space,M1.b,1\nm1_space.gds,chk_m1_space,M1.b,1\n",
     "rule: line 3: M1.b twice for m1_space.gds chk_m1_space"),
    ("m1_space.gds,chk_m1_space,,0\nm1_space.gds,chk_m1_space,M1.b,1\n",
     "rule: line 3: m1_space.gds chk_m1_space is said clean on an earlier line"),
    ("", "no lines after the header"),
])
def test_bad_table(m1_case, body, line):
    d, _ = m1_case
    with pytest.raises(drccase.CaseError) as e:
        drccase.read_case(_table(d, body), FULL)
    assert str(e.value).endswith(line) and "\n" not in str(e.value)


def test_bad_input_exits_2_with_one_line_and_writes_nothing(m1_case, tmp_path):
    d, _ = m1_case
    case = tmp_path / "case"
    case.mkdir()
    shutil.copy(d / "m1_space.gds", case)
    (case / "bad.gds").write_text("not a layout\n")
    for body, start in [("m1_space.gds,chk_m1_space,M9.z,1\n", "rule: M9.z is no rule category"),
                        ("bad.gds,x,M1.b,1\n", "file: bad.gds is not a layout KLayout reads"),
                        ("m1_space.gds,chk_m1_space,M1.b,one\n", "violations: line 2:")]:
        t = _table(case, body)
        before = sorted(p.name for p in case.iterdir())
        p = subprocess.run([sys.executable, "-m", "evas.cli", "drc", "--case", str(t), "--out",
                            str(tmp_path / "out")], capture_output=True, text=True, cwd=ROOT)
        assert p.returncode == 2 and p.stdout == "", p.stdout + p.stderr
        assert len(p.stderr.splitlines()) == 1 and p.stderr.startswith(start), p.stderr
        assert not (tmp_path / "out").exists() and sorted(q.name for q in case.iterdir()) == before
    p = subprocess.run([sys.executable, "-m", "evas.cli", "drc", "--case", str(tmp_path / "none.csv")],
                       capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 2 and p.stderr.strip() == f"case: {tmp_path / 'none.csv'}: no such file"


def test_make_test_runs_the_cases():
    mk = (ROOT / "Makefile").read_text()
    assert "DRC_CASE ?= ../shared/cases/c-drc-m1/expected.csv" in mk
    steps = subprocess.run(["make", "-s", "steps"], capture_output=True, text=True, cwd=ROOT).stdout.splitlines()
    assert "drc|drc case=.venv/bin/evas drc --case ../shared/cases/c-drc-m1/expected.csv" in steps
    assert "drc|drc planted=.venv/bin/evas drc --planted" in steps


# ------------------------------------------------------------------ the planted layer cases
LAYERS = ["NWell", "pSD", "Activ", "GatPoly", "Cont", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5",
          "Via1", "Via2", "Via3", "Via4", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2", "MIM"]
CUTS = {"Cont", "Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"}
# the kit's values from its rule deck's own table (sg13g2_tech_default.json; the drawing
# reads the published tables, drc/docs/*.md)
JSON_KEY = {"NWell": "NW", "pSD": "pSD", "Activ": "Act", "GatPoly": "Gat", "Cont": "Cnt", "Metal1": "M1",
            "Metal2": "Mn", "Metal3": "Mn", "Metal4": "Mn", "Metal5": "Mn", "Via1": "V1", "Via2": "Vn",
            "Via3": "Vn", "Via4": "Vn", "TopVia1": "TV1", "TopMetal1": "TM1", "TopVia2": "TV2",
            "TopMetal2": "TM2", "MIM": "Mim"}


def test_planted_covers_every_layer_and_kind_at_the_kits_values():
    rules = json.loads(KIT_JSON.read_text())["drc_rules"]
    ps = drccase.planted()
    got = {(p.layer, p.kind): p for p in ps}
    assert len(got) == len(ps)
    for layer in LAYERS:
        kinds = ["size-", "size+", "space"] if layer in CUTS else ["width", "space"]
        assert sorted(k for (ly, k) in got if ly == layer) == sorted(kinds), layer
        for k in kinds:
            p = got[(layer, k)]
            key = f"{JSON_KEY[layer]}_{'b' if k == 'space' else 'a'}"
            assert p.value == pytest.approx(rules[key], abs=1e-9), (layer, k)
            assert p.rule.endswith(".b" if k == "space" else ".a") and p.past[0][0] == p.rule
    assert {p.layer for p in ps} == set(LAYERS)
    assert got[("Metal1", "space")].value == 0.18 and got[("TopMetal2", "width")].value == 2.0


@pytest.fixture(scope="module")
def past():
    """past.gds of the planted cases through the gate (at.gds, clean, is the step's and
    the fault check's: `drc planted`, DRC planted)."""
    table = drccase.draw_planted(OUT / "planted")
    lay = next(x for x in drccase.read_case(table) if x.path.name == "past.gds")
    return lay, signoff.drc(lay.path, lay.cell, OUT / "planted_run")


def test_past_names_every_planted_rule(past):
    lay, r = past
    assert r.whole, r.summary()
    assert drccase.judge(lay, r) is None, drccase.judge(lay, r)
    assert r.errors == lay.want and len(r.errors) == 40 and r.total == 59
    for p in drccase.planted():
        assert r.errors.get(p.rule, 0) >= 1, p


@pytest.mark.parametrize("prefix", sorted({drccase.PREFIX[x] for x in LAYERS}))
def test_past_fails_with_any_layers_rules_dropped(past, prefix):
    """The issue's reader, for every layer: the result without that layer's rules fails."""
    lay, r = past
    cut = signoff.DRCResult(r.gds, r.cell, r.lyrdb, {k: v for k, v in r.errors.items()
                                                     if not k.startswith(prefix + ".")},
                            r.rules_checked, r.wall, r.log, r.problem, r.full_deck, r.missing)
    assert cut.errors != r.errors
    assert drccase.judge(lay, cut).startswith("expected ")


def test_second_reader_counts_what_the_first_does(past, tmp_path):
    lay, r = past
    dbs = r.lyrdb.split(";")
    e, cats = signoff.parse_lyrdb(dbs[0], names=True)
    e2, cats2 = signoff.rdb_counts(dbs[0])
    assert e == e2 == r.errors and cats == cats2 and len(cats) == 893
    assert signoff.readers_disagree(dbs, e, cats) == ""
    no_m1 = {k: v for k, v in e.items() if not k.startswith("M1.")}
    why = signoff.readers_disagree(dbs, no_m1, cats)
    assert why.endswith("M1.a 0 against 1, M1.b 0 against 1")
    # the database with its M1 items removed: both readers see it, and agree
    tree = ET.parse(dbs[0])
    items = tree.getroot().find("items")
    for it in list(items):
        if it.findtext("category", "").strip("'").startswith("M1."):
            items.remove(it)
    cut = tmp_path / "no_m1.lyrdb"
    tree.write(cut)
    v = signoff.drc_verdict([cut], "x.gds", lay.cell)
    assert v.errors == no_m1 and v.whole
    assert drccase.judge(lay, v) == "expected M1.a:1 (named 0), M1.b:1 (named 0)"
