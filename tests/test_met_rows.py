"""A row once met must not be missed again (issue 40, blocked: see README, "What does not hold").

specs/met_rows.csv records every row of reports/spec_table.csv that has passed; `evas met`
holds a table against it (absent, not measured or not `pass`: exit 1, whatever the gaps
list says; bad input: exit 2 with one line `field: reason`, nothing written), and `evas met
--record` appends the rows a table newly passes and never removes one. `make test` does
not run it yet: the committed table misses 8 met biquad rows (README).

No simulator runs: the tables are written here, or made by the checker's own table() from
given values (a step of the table's resolution inside or past a limit, as in
tests/test_gates.py). Every file is a temporary one except in the last tests, which hold
the committed record against the committed table and the case file."""
from __future__ import annotations

import csv
import subprocess
import sys

import pytest
import yaml

from evas import ROOT, active, check, cli, gaps, limits, met
from evas.blocks import Measurement
from test_gates import STEP, _gap, _nominal, _off

CASE = ROOT / ".." / "shared" / "cases" / "c-met-rows" / "met_rows.csv"
MET = [  # four rows of the seed (the table at 40dc5ff)
    dict(block="mirror", parameter="mirror_ratio", corner="tt", limit="1.9 .. 2.1", measured="2.04059",
         unit="", commit="40dc5ff"),
    dict(block="mirror", parameter="mirror_ratio", corner="slow", limit="1.9 .. 2.1", measured="2.01899",
         unit="", commit="40dc5ff"),
    dict(block="mirror", parameter="mirror_ratio", corner="fast", limit="1.9 .. 2.1", measured="2.06701",
         unit="", commit="40dc5ff"),
    dict(block="mirror", parameter="mirror_vin", corner="tt", limit="0.2 .. 0.7 V", measured="0.386662",
         unit="V", commit="921b0c7"),
]


def _write(path, rows, columns):
    with open(path, "w", newline="") as f:
        w = csv.DictWriter(f, columns, lineterminator="\n", extrasaction="ignore")
        w.writeheader()
        w.writerows(rows)
    return path


@pytest.fixture
def world(tmp_path, monkeypatch):
    """A temporary record (MET) as specs/met_rows.csv and an empty gaps list; the worked
    examples active. -> tmp_path."""
    monkeypatch.delenv(active.ENV, raising=False)
    monkeypatch.setattr(met, "MET_ROWS", _write(tmp_path / "met_rows.csv", MET, met.COLUMNS))
    g = tmp_path / "gaps.yaml"
    g.write_text("gaps: []\n")
    monkeypatch.setattr(gaps, "GAPS", g)
    return tmp_path


def _mirror(over=None) -> list[dict]:
    """The mirror's rows of a short-form check, as the checker makes them, each measured
    at its nominal value or the given one: {(parameter, corner): value}."""
    over = over or {}
    meas = [Measurement("mirror", r.parameter, c, over.get((r.parameter, c), _nominal(r)), r.unit)
            for r in limits.rows_for("mirror") for c in check.expected_corners(r, "short")]
    return check.table("mirror", meas, "short")


def _table(tmp_path, rows, name="spec_table.csv"):
    return _write(tmp_path / name, rows, check.FIELDS)


def _met(capsys, *args) -> tuple[int, list[str], list[str]]:
    """`evas met ARGS` through evas.cli: (exit code, stdout lines, stderr lines)."""
    with pytest.raises(SystemExit) as e:
        cli.main(["met", *map(str, args)])
    out, err = capsys.readouterr()
    return e.value.code, out.splitlines(), err.splitlines()


def _row(param, corner, status, measured="1", block="mirror"):
    return dict(block=block, parameter=param, corner=corner, brief="-", limit="x", measured=measured,
                unit="", status=status, _note="")


# ------------------------------------------------------------------ evas met: the table
def test_every_met_row_passing_exits_0(world, capsys):
    t = _table(world, _mirror())
    code, out, err = _met(capsys, "--rows", met.MET_ROWS, "--table", t)
    assert code == 0 and err == []
    assert out == [f"met rows: 4 held, 0 failing ({met.MET_ROWS})"]


@pytest.mark.parametrize("bound,outward", [("min", -1), ("max", +1)])
@pytest.mark.parametrize("where", ["inside", "past"])
def test_a_met_row_just_past_its_limit_fails_just_inside_holds(world, capsys, bound, outward, where):
    """mirror_ratio at slow, one step of the table's resolution inside or past each bound
    (1.9 .. 2.1), with a gaps entry naming it: the list is not consulted."""
    world.joinpath("gaps.yaml").write_text(yaml.safe_dump({"gaps": [_gap("mirror_ratio", "all", "mirror")]}))
    lim = getattr(limits.rows_for("mirror")[0], bound)
    v = _off(lim, outward if where == "past" else -outward, STEP)
    rows = _mirror({("mirror_ratio", "slow"): v})
    got = next(r for r in rows if (r["parameter"], r["corner"]) == ("mirror_ratio", "slow"))
    assert got["status"] == ("fail" if where == "past" else "pass")
    code, out, err = _met(capsys, "--rows", met.MET_ROWS, "--table", _table(world, rows))
    assert err == []
    if where == "inside":
        assert code == 0 and out == [f"met rows: 4 held, 0 failing ({met.MET_ROWS})"]
    else:
        assert code == 1
        assert out == [f"met: mirror mirror_ratio slow: status fail (measured {v:.6g}, limit 1.9 .. 2.1)",
                       f"met rows: 3 held, 1 failing ({met.MET_ROWS})"]


def test_a_met_row_absent_from_the_table_fails(world, capsys):
    rows = [r for r in _mirror() if (r["parameter"], r["corner"]) != ("mirror_vin", "tt")]
    code, out, _ = _met(capsys, "--rows", met.MET_ROWS, "--table", _table(world, rows))
    assert code == 1
    assert out == ["met: mirror mirror_vin tt: absent", f"met rows: 3 held, 1 failing ({met.MET_ROWS})"]
    # a table of another block only: every met row absent
    code, out, _ = _met(capsys, "--rows", met.MET_ROWS, "--table", _table(world, [_row("x", "tt", "pass", block="sh")]))
    assert code == 1 and sum(line.endswith(": absent") for line in out) == 4


@pytest.mark.parametrize("measured", ["nan", "", "inf", "-inf", "not measured", "sim failed",
                                      "2.0 (unit 'V' != '')"])
@pytest.mark.parametrize("status", ["pass", "fail"])
def test_a_met_row_not_measured_fails_whatever_its_status(world, capsys, measured, status):
    rows = [dict(r, measured=measured, status=status) if (r["parameter"], r["corner"]) == ("mirror_ratio", "tt")
            else r for r in _mirror()]
    code, out, _ = _met(capsys, "--rows", met.MET_ROWS, "--table", _table(world, rows))
    assert code == 1
    assert out[0].startswith("met: mirror mirror_ratio tt: not measured") and len(out) == 2
    assert out[1] == f"met rows: 3 held, 1 failing ({met.MET_ROWS})"


def test_the_checker_nan_row_is_not_measured(world):
    """What the checker writes for a measurement that gave nan is not measured, not held."""
    rows = _mirror({("mirror_ratio", "fast"): float("nan")})
    assert [(m["corner"], why) for m, why in met.hold(met.load(met.MET_ROWS), rows)] == [
        ("fast", "not measured (nan)")]


def test_several_rows_files_each_held_and_summed(world, capsys):
    other = _write(world / "case.csv", MET[:1], met.COLUMNS)
    rows = _mirror({("mirror_ratio", "tt"): 2.2})
    code, out, _ = _met(capsys, "--rows", met.MET_ROWS, other, "--table", _table(world, rows))
    assert code == 1
    assert out == ["met: mirror mirror_ratio tt: status fail (measured 2.2, limit 1.9 .. 2.1)",
                   f"met rows: 3 held, 1 failing ({met.MET_ROWS})",
                   "met: mirror mirror_ratio tt: status fail (measured 2.2, limit 1.9 .. 2.1)",
                   f"met rows: 0 held, 1 failing ({other})"]


# ------------------------------------------------------------------ evas met: bad input
def test_a_rows_file_missing_is_bad_input(world, capsys):
    t = _table(world, _mirror())
    code, out, err = _met(capsys, "--rows", met.MET_ROWS, world / "none.csv", "--table", t)
    assert code == 2 and out == []
    assert err == [f"rows: {world / 'none.csv'}: no such file"]
    # the path as given, relative too (the CI step's ../shared/... when `shared` is absent)
    code, _, err = _met(capsys, "--rows", "../no_such_dir_xyz/met_rows.csv", "--table", t)
    assert code == 2 and err == ["rows: ../no_such_dir_xyz/met_rows.csv: no such file"]


def test_a_table_missing_is_bad_input(world, capsys):
    code, out, err = _met(capsys, "--rows", met.MET_ROWS, "--table", world / "none.csv")
    assert code == 2 and out == [] and err == [f"table: {world / 'none.csv'}: no such file"]


@pytest.mark.parametrize("broken,why", [
    ("drop commit", "missing column commit"),
    ("empty corner", "line 3: empty corner"),
    ("empty parameter", "line 3: empty parameter"),
    ("empty block", "line 3: empty block"),
    ("twice", "line 6: mirror mirror_ratio tt again (line 2)"),
    ("empty file", "empty file"),
    ("not text", "unreadable"),
])
def test_a_malformed_rows_file_is_bad_input(world, capsys, broken, why):
    p = world / "bad.csv"
    if broken == "drop commit":
        _write(p, MET, met.COLUMNS[:-1])
    elif broken.startswith("empty ") and broken != "empty file":
        f = broken.split()[1]
        _write(p, [MET[0], dict(MET[1], **{f: " "})] + MET[2:], met.COLUMNS)
    elif broken == "twice":
        _write(p, MET + [MET[0]], met.COLUMNS)
    elif broken == "empty file":
        p.write_text("")
    else:
        p.write_bytes(b"\xff\xfe\x00block\x00")
    code, out, err = _met(capsys, "--rows", p, "--table", _table(world, _mirror()))
    assert code == 2 and out == [] and len(err) == 1
    assert err[0].startswith(f"rows: {p}: ") and why in err[0]
    with pytest.raises(met.MetError):
        met.load(p)


def test_a_malformed_table_is_bad_input(world, capsys):
    t = _write(world / "t.csv", _mirror(), [f for f in check.FIELDS if f != "status"])
    code, out, err = _met(capsys, "--rows", met.MET_ROWS, "--table", t)
    assert code == 2 and out == [] and err == [f"table: {t}: missing column status (has block, parameter, "
                                               f"corner, brief, limit, measured, unit)"]


def test_met_rows_default_to_the_record_and_the_table(world, capsys, monkeypatch):
    """Without options: specs/met_rows.csv (met.MET_ROWS) against reports/spec_table.csv
    (EVAS_REPORTS_DIR moves reports/, as for the checker)."""
    monkeypatch.setenv("EVAS_REPORTS_DIR", str(world / "rep"))
    code, _, err = _met(capsys)
    assert code == 2 and err == [f"table: {world / 'rep' / 'spec_table.csv'}: no such file"]
    (world / "rep").mkdir()
    _table(world / "rep", _mirror())
    code, out, _ = _met(capsys)
    assert code == 0 and out == [f"met rows: 4 held, 0 failing ({met.MET_ROWS})"]
    assert met.main(["--table", str(world / "rep" / "spec_table.csv")]) == 0


# ------------------------------------------------------------------ evas met --record
def test_record_appends_new_pass_rows_and_never_removes_one(world, capsys):
    extra = dict(block="eccii", parameter="gain", corner="tt", limit="x", measured="1", unit="",
                 commit="40dc5ff")                                  # not in the table below
    p = _write(world / "rec.csv", MET + [extra], met.COLUMNS)
    before = p.read_bytes()
    rows = _mirror({("mirror_vin", "fast"): 0.71})                  # vin: slow passes, fast fails
    code, out, _ = _met(capsys, "--rows", p, "--table", _table(world, rows), "--record", "--commit", "abc1234")
    assert code == 1                                               # the eccii row is absent
    assert "met: eccii gain tt: absent" in out
    after = p.read_bytes()
    assert after.startswith(before)                                # every row kept, byte for byte
    got = met.load(p)
    assert [met.key(r) for r in got[:5]] == [met.key(r) for r in MET + [extra]]
    new = {met.key(r): r for r in got[5:]}
    assert ("mirror", "mirror_vin", "slow") in new and ("mirror", "mirror_vin", "fast") not in new
    assert all(r["commit"] == "abc1234" and r["measured"] == next(
        t["measured"] for t in rows if met.key(t) == k) for k, r in new.items())
    assert set(new) == {met.key(r) for r in rows if r["status"] == "pass"} - {met.key(r) for r in MET}
    assert out[-1] == f"met rows: {len(new)} recorded in {p} at abc1234"
    # again: nothing new, nothing rewritten
    code, out, _ = _met(capsys, "--rows", p, "--table", _table(world, rows), "--record", "--commit", "def5678")
    assert p.read_bytes() == after and out[-1] == f"met rows: 0 recorded in {p} at def5678"
    # a table that now fails a recorded row (vin at slow) and passes vin at fast: the
    # failing row stays in the record, and fails; vin at fast is appended after the rest
    worse = _mirror({("mirror_vin", "slow"): 0.19})
    code, out, _ = _met(capsys, "--rows", p, "--table", _table(world, worse), "--record", "--commit", "0ff1ce")
    assert code == 1 and "met: mirror mirror_vin slow: status fail (measured 0.19, limit 0.2 .. 0.7 V)" in out
    assert p.read_bytes().startswith(after)
    assert [(met.key(r), r["commit"]) for r in met.load(p)[len(got):]] == [
        (("mirror", "mirror_vin", "fast"), "0ff1ce")]


def test_record_keeps_the_files_line_ends(world):
    p = world / "crlf.csv"
    _write(p, MET[:1], met.COLUMNS)
    p.write_bytes(p.read_bytes().replace(b"\n", b"\r\n"))
    before = p.read_bytes()
    met.record(p, _mirror(), "abc1234")
    assert p.read_bytes().startswith(before) and b"\n" not in p.read_bytes().replace(b"\r\n", b"")


def test_record_writes_nothing_on_bad_input(world, capsys):
    p = _write(world / "rec.csv", MET, met.COLUMNS)
    before = p.read_bytes()
    t = _table(world, _mirror())
    for args, field in [(["--table", world / "none.csv"], "table"),
                        (["--commit", "has space"], "commit"),
                        (["--commit", ""], "commit")]:
        code, out, err = _met(capsys, "--rows", p, "--record", *args, *(["--table", t] if field != "table" else []))
        assert code == 2 and out == [] and len(err) == 1 and err[0].startswith(f"{field}: "), err
        assert p.read_bytes() == before
    code, _, err = _met(capsys, "--rows", p, met.MET_ROWS, "--table", t, "--record")
    assert code == 2 and err == ["record: appends to one rows file, 2 given"]
    code, _, err = _met(capsys, "--rows", p, "--table", t, "--commit", "abc1234")
    assert code == 2 and err == ["commit: goes with --record"]
    assert p.read_bytes() == before


def test_record_commit_defaults_to_head(world, capsys):
    p = _write(world / "rec.csv", MET[:1], met.COLUMNS)
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True, check=True).stdout.strip()
    code, out, _ = _met(capsys, "--rows", p, "--table", _table(world, _mirror()), "--record")
    assert code == 0 and out[-1].endswith(f" at {head}")
    assert {r["commit"] for r in met.load(p)[1:]} == {head}


# ------------------------------------------------------------------ the committed record
def _git_show(rel: str) -> str | None:
    p = subprocess.run(["git", "show", f"HEAD:{rel}"], cwd=ROOT, capture_output=True, text=True)
    return p.stdout if p.returncode == 0 else None


def test_committed_record_covers_the_committed_table():
    """Every `pass` row of the committed reports/spec_table.csv is in specs/met_rows.csv:
    a table that newly passes a row is committed with the row recorded (`git show
    HEAD:reports/spec_table.csv > t.csv; evas met --record --table t.csv`)."""
    text = _git_show("reports/spec_table.csv")
    assert text is not None, "reports/spec_table.csv is not in the commit checked out"
    table = list(csv.DictReader(text.splitlines()))
    have = met.keys(ROOT / "specs" / "met_rows.csv")
    missing = [" ".join(met.key(r)) for r in table if r["status"] == "pass" and met.key(r) not in have]
    assert not missing, ("rows the committed table passes, not in specs/met_rows.csv (run `evas met "
                         f"--record --table <the committed table>`): {missing}")


def test_record_is_append_only_against_the_commit():
    """The record checked out keeps every row of the committed one, unchanged and first."""
    now = (ROOT / "specs" / "met_rows.csv").read_text()
    before = _git_show("specs/met_rows.csv")
    if before is None:                     # not committed yet: it is the seed, the case file
        before = CASE.read_text().replace("\r\n", "\n")
    assert now.startswith(before) and now.splitlines()[0] == ",".join(met.COLUMNS)
    met.load(ROOT / "specs" / "met_rows.csv")


def test_record_holds_every_row_of_the_case_file():
    """../shared/cases/c-met-rows/met_rows.csv (beside the checkout, as in CI): its every
    row is in specs/met_rows.csv with the same limit, value and commit. The file missing
    fails this test."""
    assert CASE.exists(), f"the case file {CASE} is missing: CI holds the table against it"
    case = met.load(CASE)
    assert len(case) >= 223
    have = met.keys(ROOT / "specs" / "met_rows.csv")
    lost = [" ".join(met.key(r)) for r in case if have.get(met.key(r)) != r]
    assert not lost, f"rows of the case file not in specs/met_rows.csv as they are there: {lost}"
