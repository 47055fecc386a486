"""The layout gates of the sign-off steps held against specs/gaps.yaml (`kind: layout`):
a failing DRC / LVS / layout check passes its step only when listed with exactly its
count; an entry whose gate passes, or reads another count, fails the step."""
from __future__ import annotations

import pytest
import yaml

from evas import gaps, signoff

ENTRY = dict(kind="layout", block="cellx", check="drc", count=5, measured="5 antenna markers",
             why="long bias tracks into small gates", fix="antenna diodes")


def _drc(n, problem=""):
    errs = {"M2.ant": n} if n else {}
    return signoff.DRCResult("x.gds", "cellx", None if problem else "x.lyrdb", errs, 900, 1.0, "log", problem,
                             full_deck=900)


def _lvs(match, nets=(), lvsdb="x.lvsdb"):
    return signoff.LVSResult("x.gds", "cellx", match, "PASS" if match else "FAIL", nets=list(nets), lvsdb=lvsdb)


def _lc(problems):
    return signoff.LayoutCheckResult("cellx", [], [], {}, list(problems), 0.0)


def _gaps(tmp_path, *entries):
    p = tmp_path / "gaps.yaml"
    p.write_text(yaml.safe_dump({"gaps": list(entries)}))
    return gaps.layout_gaps(p)


@pytest.mark.parametrize("n, ok", [(4, False), (5, True), (6, False)])
def test_drc_count_must_equal_the_listed_count(tmp_path, n, ok):
    g = _gaps(tmp_path, ENTRY)
    good, lines = signoff.held_by_gaps([_drc(n)], g)
    assert good is ok, lines
    assert ("GAP  cellx drc: 5" in lines[0]) if ok else lines[0].startswith("FAIL cellx drc: reads")


def test_unlisted_failing_gate_fails_and_clean_gate_passes(tmp_path):
    assert signoff.held_by_gaps([_drc(1)], []) == (False, ["FAIL cellx drc: 1 (not in specs/gaps.yaml)"])
    assert signoff.held_by_gaps([_drc(0)], []) == (True, ["cellx drc: pass"])


def test_listed_gate_that_passes_is_stale(tmp_path):
    g = _gaps(tmp_path, ENTRY)
    good, lines = signoff.held_by_gaps([_drc(0)], g)
    assert not good and lines[0].startswith("STALE gap cellx.drc")


def test_listed_gate_not_run_is_stale(tmp_path):
    g = _gaps(tmp_path, dict(ENTRY, check="layout_check", count=2))
    good, lines = signoff.held_by_gaps([_drc(0)], g)
    assert not good and lines[-1] == "STALE gap cellx.layout_check: no such gate was run for cellx"


def test_unreadable_drc_is_never_held(tmp_path):
    # a DRC that wrote no database, or checked fewer categories than the full deck,
    # fails even when listed with its count
    g = _gaps(tmp_path, dict(ENTRY, count=1))
    good, lines = signoff.held_by_gaps([_drc(0, problem="no .lyrdb (exit 1)")], g)
    assert not good and lines[0].startswith("FAIL cellx drc")
    short = _drc(1)
    short.rules_checked = 899
    good, lines = signoff.held_by_gaps([short], g)
    assert not good and lines[0].startswith("FAIL cellx drc")
    short.rules_checked = 900
    assert signoff.held_by_gaps([short], g)[0] is True


@pytest.mark.parametrize("nets, ok", [(["a", "b"], False), (["a", "b", "c"], True), (["a"] * 4, False)])
def test_lvs_and_layout_check_counts(tmp_path, nets, ok):
    g = _gaps(tmp_path, dict(ENTRY, check="lvs", count=3), dict(ENTRY, check="layout_check", count=3))
    assert signoff.held_by_gaps([_lvs(False, nets)], [x for x in g if x.check == "lvs"])[0] is ok
    assert signoff.held_by_gaps([_lc(nets)], [x for x in g if x.check == "layout_check"])[0] is ok
    # an LVS that matched is clean; one without a database is never held
    assert signoff.held_by_gaps([_lvs(True)], [])[0] is True
    assert signoff.held_by_gaps([_lvs(False, nets, lvsdb=None)], g)[0] is False


@pytest.mark.parametrize("field, value, msg", [
    ("check", "dcr", "gaps[0].check: must be one of drc, lvs, layout_check"),
    ("count", 0, "gaps[0].count: must be a whole number >= 1"),
    ("count", 2.5, "gaps[0].count: must be a whole number >= 1"),
    ("block", "Biquad Top", "gaps[0].block: 'Biquad Top' is not a cell name"),
    ("corner", "tt", "gaps[0].corner: unknown field"),
])
def test_bad_layout_entries_are_refused(tmp_path, field, value, msg):
    with pytest.raises(gaps.GapsError, match="^" + msg.replace("[", r"\[").replace("]", r"\]").replace(".", r"\.")):
        _gaps(tmp_path, dict(ENTRY, **{field: value}))
