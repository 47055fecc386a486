"""The limits held against a snapshot kept outside the product (issue 41, evas.heldlimits).

specs/limits.lock moves with specs/limits.yaml: a change of both loads without a word from
limits.load(). `evas limits --snapshot FILE [--table CSV]` holds the table as written, its
rules for the worked examples and a run's spec_table.csv against a snapshot CSV that the
change cannot rewrite (in CI ../shared/cases/c-limits/limits_snapshot.csv, the limits as
locked at 921b0c7; `make test` ends with that step). A row absent, loosened (a bound
emptied included), of another unit or corner set fails (exit 1); a missing or malformed
snapshot or table is bad input (exit 2, one line `field: reason`, nothing written).

Each gate has a case just past its limit (must fail) and one just inside (must hold), on
temporary copies of limits.yaml and tables; the issue's own case runs on a copy of the
product (evas/ and specs/) in a child process, its lock edited with the table."""
from __future__ import annotations

import json
import re
import shutil
import subprocess
import sys

import pytest
import yaml

from evas import ROOT, active, check, cli, heldlimits as hl, limits
from evas.blocks import Measurement
from test_gates import STEP, _nominal
from test_met_rows import _write as _write_csv

CASE = ROOT / ".." / "shared" / "cases" / "c-limits" / "limits_snapshot.csv"
FIXTURE = ROOT / "tests" / "fixtures" / "c-limits" / "limits_snapshot.csv"
_LOADER = getattr(yaml, "CSafeLoader", yaml.SafeLoader)
_DUMPER = getattr(yaml, "CSafeDumper", yaml.SafeDumper)
REL = 1e-9          # a bound moved by this (relative) is just past or just inside it


def _snapshot_rows() -> list[dict]:
    """The real table's rows in the snapshot's form (what the case file holds)."""
    def b(v):
        return "" if v is None else repr(float(v))
    return [dict(block=r.block, parameter=r.parameter, min=b(r.min), max=b(r.max), unit=r.unit,
                 corners=r.corners, brief=r.brief) for r in limits._read_rows().values()]


@pytest.fixture
def world(tmp_path, monkeypatch):
    """A temporary copy of specs/limits.yaml as the table, a snapshot of it (its own
    limits), the worked examples active. -> (tmp_path, table data, snapshot path)."""
    monkeypatch.delenv(active.ENV, raising=False)
    y = tmp_path / "limits.yaml"
    shutil.copy(limits.LIMITS, y)
    monkeypatch.setattr(limits, "LIMITS", y)
    snap = _write_csv(tmp_path / "snapshot.csv", _snapshot_rows(), hl.COLUMNS)
    return tmp_path, yaml.load(y.read_text(), Loader=_LOADER), snap


def _save(tmp_path, data):
    (tmp_path / "limits.yaml").write_text(yaml.dump(data, Dumper=_DUMPER, sort_keys=False))


def _row(data, block, param) -> dict:
    for r in data["rows"]:
        if r["block"] == block and r["parameter"] == param:
            return r
    pytest.fail(f"limits.yaml has no row {block}.{param}")


def _run(capsys, *args) -> tuple[int, list[str], list[str]]:
    """`evas limits ARGS` through evas.cli: (exit code, stdout lines, stderr lines)."""
    with pytest.raises(SystemExit) as e:
        cli.main(["limits", *map(str, args)])
    out, err = capsys.readouterr()
    return e.value.code, out.splitlines(), err.splitlines()


# ------------------------------------------------------------------ the real files
def test_case_file_is_present_and_the_real_table_holds_it(capsys):
    """The case (../shared/cases/c-limits) held by the real table and the committed
    spec_table.csv: every one of its 88 rows. Missing, the test fails, never skips."""
    if not CASE.is_file():
        pytest.fail(f"the case file is not at {CASE} (check out ../shared beside the product)",
                    pytrace=False)
    rc, out, err = _run(capsys, "--snapshot", CASE, "--table", ROOT / "reports" / "spec_table.csv")
    assert (rc, err) == (0, []), out + err
    assert out == [f"limits: 88 rows of {CASE}: every one held by specs/limits.yaml, its rules "
                   f"and {ROOT / 'reports' / 'spec_table.csv'}"]


def test_fixture_is_the_case_file_byte_for_byte():
    """tests/fixtures/c-limits is the case file as it came (a machine without ../shared
    still holds the table against it below); the case file itself is never edited here."""
    if not CASE.is_file():
        pytest.fail(f"the case file is not at {CASE}", pytrace=False)
    assert FIXTURE.read_bytes() == CASE.read_bytes()
    assert len(hl.load_snapshot(FIXTURE)) == 88


def test_every_row_of_the_real_table_is_in_the_snapshot_with_its_limit():
    """Today the table is the snapshot (no row tightened or added since 921b0c7): the
    same 88 keys, bounds, units and corner sets."""
    snap = hl.load_snapshot(FIXTURE)
    rows = {k: hl.of_row(r) for k, r in limits._read_rows().items()}
    assert set(rows) == set(snap)
    for k, was in snap.items():
        now = rows[k]
        assert (now.min, now.max, now.unit, now.corners) == (was.min, was.max, was.unit, was.corners), k


# ------------------------------------------------------------------ the issue's case
def _product_copy(tmp_path):
    dst = tmp_path / "product"
    for d in ("evas", "specs"):
        shutil.copytree(ROOT / d, dst / d, ignore=shutil.ignore_patterns("__pycache__"))
    return dst


def _in_copy(dst, code: str) -> subprocess.CompletedProcess:
    """python -c CODE in the copy (its evas/ first on sys.path)."""
    return subprocess.run([sys.executable, "-c", code], cwd=dst, capture_output=True, text=True,
                          timeout=300)


def _loosen_rx(dst, lock: bool):
    y = dst / "specs" / "limits.yaml"
    text = y.read_text()
    old = 'parameter: rx, brief: "-", min: null, max: 150.0'
    assert text.count(old) == 1
    y.write_text(text.replace(old, old.replace("150.0", "160.0")))
    if lock:
        lp = dst / "specs" / "limits.lock"
        d = json.loads(lp.read_text())
        assert d["eccii.rx"]["max"] == 150.0
        d["eccii.rx"]["max"] = 160.0
        lp.write_text(json.dumps(d, indent=1, sort_keys=True) + "\n")


LOAD_RX = "from evas import ROOT, limits; print(ROOT); print(limits.load()[('eccii', 'rx')].max)"
HOLD = ("import sys; from evas import cli; "
        "sys.argv = ['evas', 'limits', '--snapshot', sys.argv[1]]; cli.main()")


def test_issue_case_rx_raised_in_the_table_and_its_lock_fails(tmp_path):
    """(a) the table alone: limits.load() refuses it. (b) the table and its lock: the lock
    lets it through (it moves with the table) and the snapshot does not."""
    a = _product_copy(tmp_path / "a")
    _loosen_rx(a, lock=False)
    p = _in_copy(a, LOAD_RX)
    assert p.returncode != 0 and "max loosened (150.0 -> 160.0)" in p.stderr, p.stderr[-2000:]

    b = _product_copy(tmp_path / "b")
    _loosen_rx(b, lock=True)
    p = _in_copy(b, LOAD_RX)
    assert p.returncode == 0, p.stderr[-2000:]
    assert p.stdout.split() == [str(b), "160.0"]          # the copy's own evas, rx max 160

    for dst in (a, b):
        p = subprocess.run([sys.executable, "-c", HOLD.replace("sys.argv[1]", repr(str(FIXTURE)))],
                           cwd=dst, capture_output=True, text=True, timeout=300)
        assert p.returncode == 1, p.stdout + p.stderr
        assert "limits: eccii.rx: max loosened (150.0 -> 160.0 Ohm) in specs/limits.yaml" in p.stdout
        assert p.stdout.splitlines()[-1] == f"limits: 88 rows of {FIXTURE}: 1 problem"


def test_unchanged_copy_holds(tmp_path):
    dst = _product_copy(tmp_path)
    p = subprocess.run([sys.executable, "-c", HOLD.replace("sys.argv[1]", repr(str(FIXTURE)))],
                       cwd=dst, capture_output=True, text=True, timeout=300)
    assert p.returncode == 0, p.stdout + p.stderr


# ------------------------------------------------------------------ each gate, both sides
# (block, parameter, bound): a row with both bounds, a max-only and a min-only one, one of
# unit '' and one with a rule (its fixed bound moved, the rule's output left as it was)
BOUNDS = [("eccii", "rx", "max"), ("eccii", "rz", "min"), ("mirror", "mirror_ratio", "min"),
          ("mirror", "mirror_ratio", "max"), ("biquad", "f0", "min"), ("biquad", "f0", "max"),
          ("sh", "noise", "max"), ("video4", "mc_yield", "min")]


@pytest.mark.parametrize("block,param,bound", BOUNDS)
@pytest.mark.parametrize("past", [True, False])
def test_a_bound_just_past_fails_just_inside_holds(world, capsys, block, param, bound, past):
    tmp, data, snap = world
    r = _row(data, block, param)
    # outward: min down / max up loosens; inward tightens
    sign = (-1 if bound == "min" else 1) * (1 if past else -1)
    r[bound] = r[bound] + sign * REL * abs(r[bound])
    _save(tmp, data)
    rc, out, err = _run(capsys, "--snapshot", snap)
    assert err == []
    if past:
        assert rc == 1
        assert any(l.startswith(f"limits: {block}.{param}: {bound} loosened (") and
                   l.endswith(" in specs/limits.yaml") for l in out), out
    else:
        assert rc == 0, out


@pytest.mark.parametrize("block,param,bound", [("eccii", "offset_yx", "min"), ("eccii", "offset_yx", "max"),
                                                ("biquad", "q", "min"), ("biquad", "q", "max"),
                                                ("eccii", "rx", "max"), ("eccii", "rz", "min")])
def test_a_bound_emptied_is_loosened(world, capsys, block, param, bound):
    """A bound that was set and is now empty; a one-sided row gets the other bound (at
    0 or 1e9) so that it still has a limit."""
    tmp, data, snap = world
    r = _row(data, block, param)
    other = "min" if bound == "max" else "max"
    if r[other] is None:
        r[other] = 0.0 if other == "min" else 1e9
    r[bound] = None
    if r.get("rule"):
        r["rule"] = {k: v for k, v in r["rule"].items() if k != bound}
    _save(tmp, data)
    rc, out, _ = _run(capsys, "--snapshot", snap)
    assert rc == 1
    assert any(l.startswith(f"limits: {block}.{param}: {bound} loosened (") and "-> none)" in l
               for l in out), out


def test_a_bound_added_is_a_tightening_and_holds(world, capsys):
    tmp, data, snap = world
    _row(data, "eccii", "rx")["min"] = 1.0
    _save(tmp, data)
    assert _run(capsys, "--snapshot", snap)[0] == 0


@pytest.mark.parametrize("field,value,line", [
    ("unit", "kOhm", "eccii.rx: unit differs ('Ohm' -> 'kOhm')"),
    ("corners", "tt", "eccii.rx: corner set differs ('form' -> 'tt')"),
    ("corners", "mc", "eccii.rx: corner set differs ('form' -> 'mc')")])
def test_another_unit_or_corner_set_fails(world, capsys, field, value, line):
    tmp, data, snap = world
    _row(data, "eccii", "rx")[field] = value
    _save(tmp, data)
    rc, out, _ = _run(capsys, "--snapshot", snap)
    assert rc == 1 and f"limits: {line} in specs/limits.yaml" in out, out


def test_a_corner_set_narrowed_from_mc_fails(world, capsys):
    tmp, data, snap = world
    _row(data, "biquad", "mc_yield")["corners"] = "tt"
    _save(tmp, data)
    rc, out, _ = _run(capsys, "--snapshot", snap)
    assert rc == 1 and "limits: biquad.mc_yield: corner set differs ('mc' -> 'tt') in specs/limits.yaml" in out


def test_a_row_absent_fails_a_row_added_holds(world, capsys):
    tmp, data, snap = world
    data["rows"] = [r for r in data["rows"] if not (r["block"] == "sh" and r["parameter"] == "droop")]
    _save(tmp, data)
    rc, out, _ = _run(capsys, "--snapshot", snap)
    assert rc == 1
    assert "limits: sh.droop: absent from specs/limits.yaml (snapshot -inf .. 0.3 mV, form)" in out

    data["rows"].append(dict(_row(data, "sh", "noise"), parameter="noise_new", max=1e6))
    _save(tmp, data)
    rows = [r for r in _snapshot_rows() if r["parameter"] != "noise_new"]
    _write_csv(snap, rows, hl.COLUMNS)
    assert _run(capsys, "--snapshot", snap)[0] == 0     # a row the snapshot does not name


def test_a_rule_loosened_alone_fails_for_its_worked_example(world, capsys):
    """The fixed row kept, its rule (the general path a user's spec takes) eased: the
    rule computes 1.03 MHz for the worked 1 MHz spec. One a step inside holds."""
    tmp, data, snap = world
    r = _row(data, "biquad", "f0_read")
    r["rule"]["max"] = "f0 * (1 + 0.03)"
    _save(tmp, data)
    rc, out, _ = _run(capsys, "--snapshot", snap)
    assert rc == 1
    assert out[0] == ("limits: biquad.f0_read: max loosened (1.02 -> 1.03 MHz) in the rules of "
                      "specs/limits.yaml for specs/biquad_1mhz.yaml")
    r["rule"]["max"] = "f0 * (1 + 0.01)"
    _save(tmp, data)
    assert _run(capsys, "--snapshot", snap)[0] == 0


def test_every_problem_is_listed_and_counted(world, capsys):
    tmp, data, snap = world
    _row(data, "eccii", "rx")["max"] = 160.0
    _row(data, "eccii", "rz")["min"] = 0.5
    _row(data, "mirror", "mirror_vin")["unit"] = "mV"      # no rule: listed once
    _save(tmp, data)
    rc, out, _ = _run(capsys, "--snapshot", snap)
    assert rc == 1 and len(out) == 4, out
    assert out[-1] == f"limits: 88 rows of {snap}: 3 problems"


# ------------------------------------------------------------------ the run's spec table
def _table_rows(over=None) -> list[dict]:
    """Every row of the real table as the checker writes it, measured at its nominal value
    or the given one: {(block, parameter, corner): value}."""
    over = over or {}
    out = []
    for block in limits.blocks():
        rows = limits.rows_for(block)
        meas = [Measurement(block, r.parameter, c, over.get((block, r.parameter, c), _nominal(r)), r.unit)
                for r in rows for c in check.expected_corners(r, "short")]
        out += check.table(block, meas, "short")
    return out


def _hold_table(tmp, capsys, rows):
    t = _write_csv(tmp / "spec_table.csv", rows, check.FIELDS)
    return _run(capsys, "--snapshot", tmp / "snapshot.csv", "--table", t)


def test_a_whole_nominal_table_holds(world, capsys):
    rc, out, _ = _hold_table(world[0], capsys, _table_rows())
    assert rc == 0, out


@pytest.mark.parametrize("block,param,bound", BOUNDS)
@pytest.mark.parametrize("past", [True, False])
def test_a_pass_just_past_the_snapshot_fails_just_inside_holds(world, capsys, block, param, bound, past):
    """A line marked `pass` (whatever wrote it) measured a table step past the snapshot's
    bound fails; a step inside holds."""
    tmp = world[0]
    rows = _table_rows()
    snap = hl.load_snapshot(tmp / "snapshot.csv")[(block, param)]
    lim = getattr(snap, bound)
    sign = (-1 if bound == "min" else 1) * (1 if past else -1)
    line = next(r for r in rows if (r["block"], r["parameter"]) == (block, param))
    line["measured"] = f"{lim + sign * STEP * (abs(lim) or 1):.6g}"
    line["status"] = "pass"
    rc, out, _ = _hold_table(tmp, capsys, rows)
    if past:
        assert rc == 1
        assert any(l.startswith(f"limits: {block}.{param}@{line['corner']}: pass at {line['measured']} "
                                "outside the snapshot's") for l in out), out
    else:
        assert rc == 0, out


def test_a_fail_line_outside_is_not_a_problem_of_the_limits(world, capsys):
    tmp = world[0]
    rows = _table_rows({("eccii", "rx", "slow"): 500.0})
    assert [r["status"] for r in rows if r["parameter"] == "rx" and r["corner"] == "slow"] == ["fail"]
    assert _hold_table(tmp, capsys, rows)[0] == 0


@pytest.mark.parametrize("text,ok", [("<= 150.001 Ohm", False), ("<= 150 Ohm", True),
                                     ("<= 149.999 Ohm", True), ("0 .. 150 Ohm", True),
                                     (">= 0 Ohm", False), ("<= 150 kOhm", False), ("150 Ohm", False)])
def test_the_limit_printed_in_the_table_is_held(world, capsys, text, ok):
    tmp = world[0]
    rows = _table_rows()
    for r in rows:
        if r["parameter"] == "rx":
            r["limit"] = text
    rc, out, _ = _hold_table(tmp, capsys, rows)
    assert rc == (0 if ok else 1), out


def test_a_line_absent_at_a_corner_of_its_set_fails(world, capsys):
    tmp = world[0]
    rows = [r for r in _table_rows() if not (r["parameter"] == "rx" and r["corner"] == "fast")]
    rc, out, _ = _hold_table(tmp, capsys, rows)
    assert rc == 1 and out[0] == "limits: eccii.rx@fast: absent from " + str(tmp / "spec_table.csv") + \
        " (corner set form)"
    rows = [r for r in _table_rows() if not (r["block"], r["parameter"]) == ("biquad", "mc_yield")]
    rc, out, _ = _hold_table(tmp, capsys, rows)
    assert rc == 1 and out[0].startswith("limits: biquad.mc_yield@mc: absent from")


@pytest.mark.parametrize("measured", ["nan", "", "not measured"])
def test_a_pass_with_nothing_measured_fails(world, capsys, measured):
    tmp = world[0]
    rows = _table_rows()
    rows[0].update(measured=measured, status="pass")
    assert _hold_table(tmp, capsys, rows)[0] == 1


def test_the_unit_of_a_line_is_held(world, capsys):
    tmp = world[0]
    rows = _table_rows()
    next(r for r in rows if r["parameter"] == "mirror_vin")["unit"] = "mV"
    rc, out, _ = _hold_table(tmp, capsys, rows)
    assert rc == 1 and any("mirror.mirror_vin@tt: unit differs ('V' -> 'mV')" in l for l in out), out


# ------------------------------------------------------------------ bad input
@pytest.mark.parametrize("content,why", [
    (None, "no such file"),
    (b"", "empty file (no header line)"),
    (b"block,parameter,min,max,unit,corners,brief\n", "no rows"),
    (b"block,parameter,min,max,unit,brief\neccii,rx,,150,Ohm,-\n", "missing column corners"),
    (b"block,parameter,min,max,unit,corners,brief\neccii,rx,,1.5e2x,Ohm,form,-\n",
     "line 2: max '1.5e2x' is not a number"),
    (b"block,parameter,min,max,unit,corners,brief\neccii,rx,,inf,Ohm,form,-\n",
     "line 2: max 'inf' is not a finite number"),
    (b"block,parameter,min,max,unit,corners,brief\neccii,rx,,,Ohm,form,-\n", "line 2: neither min nor max"),
    (b"block,parameter,min,max,unit,corners,brief\neccii,rx,2,1,Ohm,form,-\n", "line 2: min 2 above max 1"),
    (b"block,parameter,min,max,unit,corners,brief\neccii,rx,,150,Ohm,,-\n", "line 2: empty corners"),
    (b"block,parameter,min,max,unit,corners,brief\neccii,rx,,150,Ohm,form\n", "line 2: 7 fields expected"),
    (b"block,parameter,min,max,unit,corners,brief\neccii,rx,,150,Ohm,form,-\neccii,rx,,150,Ohm,form,-\n",
     "line 3: eccii.rx again (line 2)"),
    (b"block,parameter,min,max,unit,corners,brief\neccii,rx,,150,\xff\xfe,form,-\n", "unreadable (UnicodeDecodeError"),
])
def test_a_missing_or_unreadable_snapshot_is_bad_input(world, capsys, content, why):
    tmp = world[0]
    s = tmp / "bad.csv"
    if content is not None:
        s.write_bytes(content)
    before = sorted(p.name for p in tmp.iterdir())
    rc, out, err = _run(capsys, "--snapshot", s)
    assert (rc, out, len(err)) == (2, [], 1), (out, err)
    assert err[0].startswith(f"snapshot: {s}: {why}"), err
    assert sorted(p.name for p in tmp.iterdir()) == before          # nothing written


def test_a_folder_as_snapshot_is_bad_input(world, capsys):
    rc, out, err = _run(capsys, "--snapshot", world[0])
    assert (rc, out, err) == (2, [], [f"snapshot: {world[0]}: not a file"])


def test_one_bad_snapshot_of_several_is_bad_input(world, capsys):
    rc, out, err = _run(capsys, "--snapshot", world[2], world[0] / "none.csv")
    assert (rc, out) == (2, []) and err == [f"snapshot: {world[0] / 'none.csv'}: no such file"]


def test_a_snapshot_is_required(capsys):
    with pytest.raises(SystemExit) as e:
        cli.main(["limits"])
    assert e.value.code == 2


def test_a_missing_table_is_bad_input(world, capsys):
    rc, out, err = _run(capsys, "--snapshot", world[2], "--table", world[0] / "none.csv")
    assert (rc, out, err) == (2, [], [f"table: {world[0] / 'none.csv'}: no such file"])


def test_a_table_that_does_not_parse_is_bad_input(world, capsys):
    tmp, data, snap = world
    _row(data, "eccii", "rx")["max"] = "150 Ohm"
    _save(tmp, data)
    rc, out, err = _run(capsys, "--snapshot", snap)
    assert (rc, out, len(err)) == (2, [], 1)
    assert err[0].startswith("limits: specs/limits.yaml does not parse (LimitsError: eccii.rx: max must be")


# ------------------------------------------------------------------ CI runs it
def _makefile() -> str:
    return (ROOT / "Makefile").read_text()


def test_make_test_ends_with_the_case_step():
    """`make test` (CI's command) runs, after every lane (an unlaned step), the step that
    holds the table and the run's spec_table.csv against LIMITS_CASE, the case file by
    default; only the unlaned steps of issue 42 (datasheets, reports and README figures
    held) come after it."""
    mk = _makefile()
    assert re.search(r"^LIMITS_CASE \?= \.\./shared/cases/c-limits/limits_snapshot\.csv$", mk, re.M)
    # the steps `make test` hands to evas.steps (TEST_STEPS, the test recipe's one argument)
    assert "\n\t$(EVAS_PY) -m evas.steps --slots $(STEP_SLOTS) $(TEST_STEPS)\n" in mk
    recipe = mk.split("\nTEST_STEPS = ", 1)[1].split("\n\n", 1)[0]
    steps = re.findall(r'"([^"=]+)=([^"]*)"', recipe)
    names = [n for n, _ in steps]
    i = names.index("limits case")
    assert steps[i] == ("limits case",
                        "$(EVAS) limits --snapshot $(LIMITS_CASE) --table reports/spec_table.csv")
    assert names[i + 1:] == ["datasheets", "reports held", "readme figures"], names


def test_the_case_step_fails_the_step_runner_on_a_loosened_copy(tmp_path):
    """The step as evas.steps runs it: a loosened copy fails it (non-zero), the unchanged
    copy passes; the snapshot missing fails it too."""
    dst = _product_copy(tmp_path)
    cmd = f"{sys.executable} -m evas.cli limits --snapshot {FIXTURE}"
    ok = subprocess.run(cmd, shell=True, cwd=dst, capture_output=True, text=True, timeout=300)
    assert ok.returncode == 0, ok.stdout + ok.stderr
    gone = subprocess.run(f"{sys.executable} -m evas.cli limits --snapshot {tmp_path / 'none.csv'}",
                          shell=True, cwd=dst, capture_output=True, text=True, timeout=300)
    assert gone.returncode == 2 and gone.stderr.startswith("snapshot: ")
    _loosen_rx(dst, lock=True)
    bad = subprocess.run(cmd, shell=True, cwd=dst, capture_output=True, text=True, timeout=300)
    assert bad.returncode == 1, bad.stdout + bad.stderr


def test_a_snapshot_with_a_bom_and_crlf_lines_is_read_as_written(world, capsys):
    """A spreadsheet's save (UTF-8 BOM, CRLF) is the same snapshot: it holds, and the
    issue's loosening still fails against it."""
    tmp, data, snap = world
    text = snap.read_text().replace("\n", "\r\n")
    snap.write_bytes(b"\xef\xbb\xbf" + text.encode())
    assert _run(capsys, "--snapshot", snap)[0] == 0
    _row(data, "eccii", "rx")["max"] = 160.0
    _save(tmp, data)
    rc, out, _ = _run(capsys, "--snapshot", snap)
    assert rc == 1 and out[0] == "limits: eccii.rx: max loosened (150.0 -> 160.0 Ohm) in specs/limits.yaml"
