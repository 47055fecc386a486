"""The gaps list holds two kinds of entry (issue 25 item 4): figures not met (rows of the
spec table) and rows, cells, views and faults of the brief not built yet. Validation,
rendering with both counts, find/stale on figures only, the committed list and the
printers (`python -m evas.gaps`, the time report of evas.steps)."""
from __future__ import annotations

import re
import subprocess
import sys

import pytest
import yaml

from evas import ROOT, check, gaps, limits, steps

# a stand-in spec table for the validation tests (membership is all gaps.py asks of it)
TABLE = {("mirror", "mirror_ratio"): None, ("biquad", "area"): None, ("sh", "sfdr"): None}

FIG = dict(block="mirror", parameter="mirror_ratio", corner="slow", brief="-", limit="1.9 .. 2.1",
           measured="1.5", why="w", fix="f")
NB = dict(kind="not_built", block="sh", item="layout", brief="each layout has zero errors",
          missing="no layout of the S/H", build="a generator", done_when="make signoff BLOCK=sh in CI")


@pytest.fixture
def table(monkeypatch):
    monkeypatch.setattr(limits, "load", lambda: TABLE)


def _write(tmp_path, entries, name="g.yaml"):
    p = tmp_path / name
    p.write_text(yaml.safe_dump({"gaps": entries}, sort_keys=False))
    return p


def _row(block, param, corner, status):
    return dict(block=block, parameter=param, corner=corner, brief="-", limit="x",
                measured="1", unit="", status=status, _note="")


# ------------------------------------------------------------------ loading, validation
def test_both_kinds_load_apart(tmp_path, table):
    p = _write(tmp_path, [FIG, dict(FIG, kind="figure", corner="tt"), NB,
                          dict(NB, block="biquad", item="antenna")])
    figs, miss = gaps.load_all(p)
    assert [g.key for g in figs] == ["mirror.mirror_ratio@slow", "mirror.mirror_ratio@tt"]
    assert all(isinstance(g, gaps.Gap) for g in figs)
    assert [m.key for m in miss] == ["sh.layout", "biquad.antenna"]
    assert miss[0] == gaps.Missing(block="sh", item="layout", brief="each layout has zero errors",
                                   missing="no layout of the S/H", build="a generator",
                                   done_when="make signoff BLOCK=sh in CI")
    # load() keeps its meaning for the checker: the figure entries only
    assert gaps.load(p) == figs
    assert gaps.not_built(p) == miss


def test_missing_or_empty_file_is_an_empty_list(tmp_path, table):
    assert gaps.load_all(tmp_path / "none.yaml") == ([], [])
    assert gaps.load_all(_write(tmp_path, [])) == ([], [])


@pytest.mark.parametrize("field", gaps.MISSING_FIELDS)
def test_not_built_entry_without_a_field_is_refused(tmp_path, table, field):
    e = dict(NB)
    del e[field]
    with pytest.raises(gaps.GapsError, match=rf"^gaps\[1\]\.{field}: missing or empty$"):
        gaps.load_all(_write(tmp_path, [FIG, e]))
    with pytest.raises(gaps.GapsError, match=rf"^gaps\[0\]\.{field}: missing or empty$"):
        gaps.load_all(_write(tmp_path, [dict(NB, **{field: "  "})]))


def test_not_built_entry_with_an_unknown_field_is_refused(tmp_path, table):
    with pytest.raises(gaps.GapsError, match=r"^gaps\[0\]\.why: unknown field"):
        gaps.load_all(_write(tmp_path, [dict(NB, why="w")]))
    with pytest.raises(gaps.GapsError, match=r"^gaps\[0\]\.status: unknown field"):
        gaps.load_all(_write(tmp_path, [dict(NB, status="open")]))
    # and a figure entry does not take the not_built fields
    with pytest.raises(gaps.GapsError, match=r"^gaps\[0\]\.missing: unknown field$"):
        gaps.load_all(_write(tmp_path, [dict(FIG, missing="m")]))


@pytest.mark.parametrize("field", ["parameter", "corner"])
def test_not_built_entry_names_no_table_row(tmp_path, table, field):
    with pytest.raises(gaps.GapsError, match=rf"^gaps\[0\]\.{field}: a not_built entry names no row"):
        gaps.load_all(_write(tmp_path, [dict(NB, **{field: "sfdr"})]))
    # an item that is a row of the table is a figure in disguise
    with pytest.raises(gaps.GapsError, match=r"^gaps\[0\]\.item: sh\.sfdr is a row of specs/limits\.yaml"):
        gaps.load_all(_write(tmp_path, [dict(NB, item="sfdr")]))


def test_duplicate_not_built_entry_is_refused(tmp_path, table):
    with pytest.raises(gaps.GapsError, match=r"^gaps\[2\]: duplicate entry sh\.layout$"):
        gaps.load_all(_write(tmp_path, [NB, FIG, dict(NB, missing="other words")]))
    # the same item under another block is another entry
    _, miss = gaps.load_all(_write(tmp_path, [NB, dict(NB, block="video4")]))
    assert [m.key for m in miss] == ["sh.layout", "video4.layout"]


def test_unknown_kind_and_bad_names_are_refused(tmp_path, table):
    with pytest.raises(gaps.GapsError, match=r"^gaps\[0\]\.kind: must be one of figure, not_built, layout$"):
        gaps.load_all(_write(tmp_path, [dict(NB, kind="todo")]))
    with pytest.raises(gaps.GapsError, match=r"^gaps\[0\]\.item: 'Output Pin' is not a short"):
        gaps.load_all(_write(tmp_path, [dict(NB, item="Output Pin")]))
    with pytest.raises(gaps.GapsError, match=r"^gaps\[0\]\.block: 'S/H' is not a short"):
        gaps.load_all(_write(tmp_path, [dict(NB, block="S/H")]))


# ------------------------------------------------------------------ find / stale
def test_find_and_stale_ignore_not_built_entries(tmp_path, table):
    figs, miss = gaps.load_all(_write(tmp_path, [FIG, dict(NB, block="mirror", item="layout")]))
    both = figs + miss
    rows = [_row("mirror", "mirror_ratio", "slow", "fail"), _row("mirror", "layout", "tt", "fail"),
            _row("mirror", "mirror_ratio", "tt", "pass")]
    assert gaps.find(both, rows[0]) is figs[0]
    assert gaps.find(both, rows[1]) is None          # a not_built entry covers no row
    assert gaps.find(miss, rows[0]) is None
    assert [r["parameter"] for r in check.failing(rows, both)] == ["layout"]
    assert [r["corner"] for r in check.gapped(rows, both)] == ["slow"]
    # never stale by a table, whatever the rows; the figure's staleness is judged as before
    assert gaps.stale(miss, rows, ["mirror"]) == []
    assert gaps.stale(both, rows, ["mirror"]) == []
    passing = [_row("mirror", "mirror_ratio", "slow", "pass")]
    st = gaps.stale(both, passing, ["mirror"])
    assert [(g.key, why) for g, why in st] == [("mirror.mirror_ratio@slow",
                                                "every covered row passes now: remove the entry")]


# ------------------------------------------------------------------ render
def test_render_counts_both_kinds_and_prints_every_not_built_entry(tmp_path, table):
    figs, miss = gaps.load_all(_write(tmp_path, [FIG, NB, dict(NB, block="biquad", item="antenna",
                                                               missing="no antenna rules")]))
    text = gaps.render(figs, miss, table=tmp_path / "no_table.csv")
    lines = text.splitlines()
    assert lines[0] == ("gaps: 3 entries (1 figure(s) not met, 0 layout gate(s) failing, 2 not built) in specs/gaps.yaml; "
                        "no release while any stands")
    assert lines[1] == "figures not met (1):"
    assert lines[2] == " 1. mirror.mirror_ratio@slow: limit 1.9 .. 2.1 (brief: -)"
    assert lines[3:7] == ["    measured (list): 1.5", "    measured (last table): not in the table",
                          "    why: w", "    fix: f"]
    assert lines[7] == "not built (2):"
    assert lines[8:13] == [" 2. sh.layout (not built)",
                           "    brief: each layout has zero errors",
                           "    missing: no layout of the S/H",
                           "    build: a generator",
                           "    done_when: make signoff BLOCK=sh in CI"]
    assert lines[13] == " 3. biquad.antenna (not built)"
    assert lines[15] == "    missing: no antenna rules"
    assert len(lines) == 18


def test_gaps_none_only_when_both_kinds_are_empty(tmp_path, table):
    figs, miss = gaps.load_all(_write(tmp_path, [FIG, NB]))
    assert gaps.render([], []) == "gaps: none"
    assert gaps.render(*gaps.load_all(_write(tmp_path, [], "empty.yaml"))) == "gaps: none"
    only_nb = gaps.render([], miss)
    assert only_nb.splitlines()[0].startswith("gaps: 1 entries (0 figure(s) not met, 0 layout gate(s) failing, 1 not built)")
    assert "figures not met" not in only_nb and " 1. sh.layout (not built)" in only_nb
    only_fig = gaps.render(figs, [], table=tmp_path / "no_table.csv")
    assert only_fig.splitlines()[0].startswith("gaps: 1 entries (1 figure(s) not met, 0 layout gate(s) failing, 0 not built)")
    assert "not built (" not in only_fig


def test_gaps_main_refuses_a_malformed_list(tmp_path, table, monkeypatch, capsys):
    monkeypatch.setattr(gaps, "GAPS", _write(tmp_path, [dict(NB, build=None)]))
    assert gaps.main([]) == 2
    assert capsys.readouterr().err.strip() == "specs/gaps.yaml: gaps[0].build: missing or empty"
    monkeypatch.setattr(gaps, "GAPS", _write(tmp_path, [FIG, NB], "ok.yaml"))
    assert gaps.main(["--table", str(tmp_path / "no_table.csv")]) == 0
    assert capsys.readouterr().out.startswith("gaps: 2 entries (1 figure(s) not met, 0 layout gate(s) failing, 1 not built)")


# ------------------------------------------------------------------ time report
def test_steps_report_prints_both_kinds_and_fails_on_a_broken_list(tmp_path, table, monkeypatch, capsys):
    # a good list whose text holds the word the old check looked for does not fail the run
    monkeypatch.setattr(gaps, "GAPS", _write(tmp_path, [FIG, dict(NB, missing="unreadable words")]))
    assert steps.main(["a=true"]) == 0
    out = capsys.readouterr().out
    assert "gaps: 2 entries (1 figure(s) not met, 0 layout gate(s) failing, 1 not built)" in out
    assert out.rstrip().splitlines()[-1] == "    done_when: make signoff BLOCK=sh in CI"
    monkeypatch.setattr(gaps, "GAPS", _write(tmp_path, [dict(NB, kind="todo")], "bad.yaml"))
    assert steps.main(["a=true"]) == 1
    last = capsys.readouterr().out.rstrip().splitlines()[-1]
    assert last.startswith("gaps: specs/gaps.yaml unreadable (GapsError: gaps[0].kind: must be one of")


# ------------------------------------------------------------------ the committed list
REQUIRED = {"sh.output_pin", "sh.layout", "video4.block", "video4.layout", "biquad.vcmbuf_in_layout",
            "biquad.pex_wire_rc", "eccii.signed_off_cell",
            "next_release.nth_order", "next_release.cccii_active_c"}


def test_committed_list_names_what_is_not_built_and_prints_it():
    figs, miss = gaps.load_all()          # needs specs/limits.yaml and its lock to load
    keys = {m.key for m in miss}
    assert REQUIRED <= keys
    # the block's antenna markers and its layout check stand as layout gates with counts
    assert {g.key for g in gaps.layout_gaps()} >= {"biquad_top.drc", "biquad_top.layout_check"}
    assert all(m.block in limits.blocks() + ["size", "next_release"] for m in miss)
    p = subprocess.run([sys.executable, "-m", "evas.gaps"], capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 0, p.stderr
    first = p.stdout.splitlines()[0]
    lay = gaps.layout_gaps()
    assert first == (f"gaps: {len(figs) + len(miss) + len(lay)} entries ({len(figs)} figure(s) not met, "
                     f"{len(lay)} layout gate(s) failing, {len(miss)} not built) in specs/gaps.yaml; "
                     f"no release while any stands")
    shown = re.findall(r"^\s*\d+\. (\S+) \(not built\)$", p.stdout, re.M)
    assert shown == [m.key for m in miss]
    for m in miss:
        assert f"    done_when: {m.done_when}" in p.stdout


def test_post_layout_rows_are_held_by_the_gaps_list_as_in_check(capsys):
    """The sign-off's post-layout rows (cells/biquad/post.py hold): a failing row that stands
    in specs/gaps.yaml is held (GAP, not counted), one that does not stand there fails, and
    a passing row passes; just inside and just past the f0_pex window."""
    from evas.blocks import Measurement, biquad
    post = biquad.post_module()
    listed = {(g.parameter, g.corner) for g in gaps.load()}
    assert ("f0_pex", "all") in listed and not any(p == "q_pex" for p, _ in listed)
    M = lambda p, v: Measurement("biquad", p, "tt", v, "MHz" if p == "f0_pex" else "")
    assert post.hold([M("f0_pex", 1.0199), M("q_pex", 0.707)]) == 0          # both inside
    assert post.hold([M("f0_pex", 1.0201)]) == 0                              # past, but listed
    assert "GAP" in capsys.readouterr().out
    assert post.hold([M("q_pex", 0.7781)]) == 1                               # past, not listed
    assert post.hold([M("q_pex", 0.6359)]) == 1
    assert post.hold([M("q_pex", 0.6361)]) == 0
