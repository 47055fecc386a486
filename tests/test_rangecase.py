"""`evas validate --case EXPECTED.csv` (evas.rangecase, issue 43): the case of specs at the
range's edges, each `evas validate` held to its exit code, one line and the field named.

The case is the copy of ../shared/cases/c-range in tests/fixtures/c-range (`make test`'s
step `range case` runs the one beside the checkout). Each gate has a case just past it
that must fail and one inside that must pass; a malformed case is bad input (exit 2)."""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from evas import rangecase

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "fixtures" / "c-range"


def test_the_case_answers_as_expected(capsys):
    assert rangecase.run(CASE / "expected.csv") == 0
    out = capsys.readouterr().out.splitlines()
    assert out[-1].endswith("11 of 11 files answered as expected")
    refused = [ln for ln in out if ": exit 2: " in ln]
    assert len(refused) == 7 and all(ln.startswith("ok   b") for ln in refused)
    # each refusal names the limiting figure: the range's bound
    assert any("section.f0: 50 kHz is below EVAS's range 100 kHz" in ln for ln in refused)
    assert any("sfdr: 71 dB is above EVAS's range 50 dB..70 dB" in ln for ln in refused)


# ------------------------------------------------------------------ the gates of one answer
REFUSAL = "section.f0: 50 kHz is below EVAS's range 100 kHz..5 MHz (limit 100 kHz: ...)\n"
OK = "spec.yaml: ok (biquad 'x')\n"


@pytest.mark.parametrize("code,out,err,want,fields,passes", [
    (2, "", REFUSAL, 2, ["section.f0"], True),                    # as expected
    (0, OK, "", 0, [], True),
    (0, OK, "", 2, ["section.f0"], False),                        # accepted, expected refused
    (2, "", REFUSAL, 0, [], False),                               # refused, expected accepted
    (1, "", REFUSAL, 2, ["section.f0"], False),                   # another non-zero exit
    (2, "", REFUSAL + "more\n", 2, ["section.f0"], False),        # two lines
    (0, OK + OK, "", 0, [], False),
    (0, "", "", 0, [], False),                                    # no reply
    (2, "", REFUSAL, 2, ["section.q"], False),                    # another field
    (2, "", REFUSAL, 2, ["section.f0x"], False),                  # a prefix is not the field
    (2, "", REFUSAL, 2, ["tuning.f0_min", "section.f0"], True),   # one of two named
    (2, "", REFUSAL, 2, [], True),                                # none named: any field
    (2, "", "refused\n", 2, [], False),                           # not 'field: reason'
    (2, REFUSAL, "", 2, ["section.f0"], False),                   # a refusal on stdout
])
def test_judge(code, out, err, want, fields, passes):
    assert (rangecase.judge(code, out, err, want, fields) is None) == passes


# ------------------------------------------------------------------ whole runs on a made case
def _case(tmp_path, lines, files=("e01_tune_100k.yaml", "b06_f0_50k.yaml")):
    d = tmp_path / "case"
    d.mkdir()
    for f in files:
        shutil.copy(CASE / f, d / f)
    (d / "expected.csv").write_text("\n".join(lines) + "\n")
    return d / "expected.csv"


@pytest.mark.parametrize("lines,rc", [
    (["file,evas_validate_exit,field_named", "e01_tune_100k.yaml,0,", "b06_f0_50k.yaml,2,section.f0"], 0),
    (["file,evas_validate_exit,field_named", "e01_tune_100k.yaml,2,section.f0"], 1),
    (["file,evas_validate_exit,field_named", "b06_f0_50k.yaml,0,"], 1),
    (["file,evas_validate_exit,field_named", "b06_f0_50k.yaml,2,tuning.f0_min"], 1),
])
def test_run_exit(tmp_path, capsys, lines, rc):
    assert rangecase.run(_case(tmp_path, lines)) == rc
    out = capsys.readouterr().out.splitlines()
    assert sum(ln.startswith("FAIL") for ln in out) == (1 if rc else 0)


def test_a_spec_the_range_refuses_fails_an_accepting_case(tmp_path, capsys):
    """The fault of issue 43 itself: a spec inside the fields' bounds but outside EVAS's
    range (f0 50 kHz) expected accepted fails the case; before the mend `evas validate`
    answered 'ok' for it."""
    d = yaml.safe_load((CASE / "b06_f0_50k.yaml").read_text())
    assert d["section"]["f0"] == "50 kHz"
    exp = _case(tmp_path, ["file,evas_validate_exit,field_named", "b06_f0_50k.yaml,0,"])
    assert rangecase.run(exp) == 1
    assert "FAIL b06_f0_50k.yaml: exit 2, expected 0: section.f0: 50 kHz" in capsys.readouterr().out


@pytest.mark.parametrize("lines,why", [
    (["file,exit"], "missing column evas_validate_exit, field_named"),
    (["file,evas_validate_exit,field_named"], "no lines after the header"),
    (["file,evas_validate_exit,field_named", "nosuch.yaml,0,"], "nosuch.yaml: no such file"),
    (["file,evas_validate_exit,field_named", "../x.yaml,0,"], "is not a file name beside the case"),
    (["file,evas_validate_exit,field_named", "e01_tune_100k.yaml,1,"], "is not 0 or 2"),
    (["file,evas_validate_exit,field_named", "e01_tune_100k.yaml,0,section.f0"], "names no field"),
    (["file,evas_validate_exit,field_named", "e01_tune_100k.yaml,0,", "e01_tune_100k.yaml,0,"], "twice"),
    (["file,evas_validate_exit,field_named", "e01_tune_100k.yaml,0"], "3 fields expected"),
])
def test_bad_case_is_bad_input(tmp_path, lines, why):
    exp = _case(tmp_path, lines)
    p = subprocess.run([sys.executable, "-m", "evas.cli", "validate", "--case", str(exp)],
                       capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 2 and p.stdout == ""
    err = p.stderr.splitlines()
    assert len(err) == 1 and err[0].startswith("case: ") and why in err[0], p.stderr


def test_missing_case_is_bad_input(tmp_path):
    p = subprocess.run([sys.executable, "-m", "evas.cli", "validate", "--case",
                        str(tmp_path / "expected.csv")], capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 2 and p.stderr.startswith("case: ") and "no such file" in p.stderr


def test_the_fixture_is_the_shared_case():
    """tests/fixtures/c-range is a copy of ../shared/cases/c-range (when it is beside the
    checkout, as in CI): the test reads what `make test`'s step holds."""
    shared = ROOT.parent / "shared" / "cases" / "c-range"
    assert shared.is_dir(), f"{shared}: the shared cases sit beside the checkout in CI"
    for f in sorted(shared.iterdir()):
        assert (CASE / f.name).read_bytes() == f.read_bytes(), f.name
    assert sorted(p.name for p in CASE.iterdir()) == sorted(p.name for p in shared.iterdir())


def test_make_test_runs_the_case():
    mk = (ROOT / "Makefile").read_text()
    assert "RANGE_CASE ?= ../shared/cases/c-range/expected.csv" in mk
    assert '"range case=$(EVAS) validate --case $(RANGE_CASE)"' in mk


def test_a_relative_case_path_from_another_folder(tmp_path):
    """The runs start in the checkout; a case named relative to where the user stands is
    found all the same."""
    import os
    rel = os.path.relpath(CASE / "expected.csv", tmp_path)
    p = subprocess.run([sys.executable, "-m", "evas.cli", "validate", "--case", rel],
                       capture_output=True, text=True, cwd=tmp_path,
                       env=dict(os.environ, PYTHONPATH=str(ROOT)))
    assert p.returncode == 0, p.stdout + p.stderr
    assert p.stdout.splitlines()[-1].endswith("11 of 11 files answered as expected")
