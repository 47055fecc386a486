"""evas.figures (issue 42): the README's figures tied to the files a run writes, and the
committed reports held to what a run wrote. Each gate is seen failing just past its limit
and passing just inside; bad input is one line and exit 2."""
from __future__ import annotations

import os
import re
import subprocess
import time
from pathlib import Path

import pytest

from evas import ROOT, figures
from evas.figures import FiguresError, Num, Sources, agrees, hold_readme, hold_reports, numbers


# ------------------------------------------------------------------ numbers

def test_numbers_reads_signs_decimals_and_skips_names():
    got = [(n.text, n.decimals) for n in numbers("f0 1.039 / +11.2 / -3 dB at R5, kb0 0.50, 3-4 %")]
    assert got == [("1.039", 3), ("+11.2", 1), ("-3", 0), ("0.50", 2), ("3", 0), ("4", 0)]


@pytest.mark.parametrize("written,value,ok", [
    ("0.6996", 0.69965, True),           # half a unit of the last digit: inside
    ("0.6996", 0.699551, True),
    ("0.6996", 0.69966, False),          # just past on the high side
    ("0.6996", 0.69954, False),          # just past on the low side
    ("16.09", 16.09, True),
    ("39.6", 16.09, False),              # the issue's stale q_pex
    ("1.430", 1.44352, False),           # the issue's stale tuning end
    ("0.5", 1.0, False),                 # a factor of 2
    ("2.0", 1.0, False),
    ("-1.2", 1.2, False),                # a swapped sign
])
def test_agrees_half_a_unit_of_the_last_digit(written, value, ok):
    n = numbers(written)[0]
    assert agrees(n, value) is ok


@pytest.mark.parametrize("written,value,ok", [("26", 26.0, True), ("26", 25.0, False), ("26", 27.0, False)])
def test_a_count_agrees_exactly(written, value, ok):
    assert agrees(numbers(written)[0], value, exact=True) is ok


def test_agrees_refuses_nothing_measured():
    n = numbers("1.0")[0]
    assert not agrees(n, None) and not agrees(n, float("nan"))


# ------------------------------------------------------------------ the README, on a made-up tree

TABLE = """block,parameter,corner,brief,limit,measured,unit,status
biquad,f0_tune_min,tt,x,<= 0.707 MHz,0.699647,MHz,pass
biquad,f0_tune_max,tt,x,>= 1.41 MHz,1.44352,MHz,pass
biquad,q,mc,x,0.636 .. 0.778,,,fail
sh,noise,tt,x,<= 64 uV,58.9074,uV,pass
"""


def _tree(tmp: Path) -> Path:
    (tmp / "reports").mkdir(parents=True)
    (tmp / "reports" / "spec_table.csv").write_text(TABLE)
    (tmp / "specs" / "examples").mkdir(parents=True)
    (tmp / "specs" / "limits.yaml").write_text("rows: [{min: 0.98, max: 1.02, f0: 1 MHz}]\n")
    (tmp / "evas").mkdir()
    (tmp / "evas" / "feasible.py").write_text("RANGES = {'f0': (100e3, 5e6)}\n")
    return tmp


def _readme(tmp, text):
    p = tmp / "README.md"
    p.write_text(text)
    os.environ["EVAS_BRIEF"] = str(tmp / "no-brief.md")
    try:
        return hold_readme(p, Sources(tmp), tmp)
    finally:
        del os.environ["EVAS_BRIEF"]


def test_a_marked_figure_that_agrees_holds(tmp_path):
    t = _tree(tmp_path)
    assert _readme(t, "ends 0.6996 / 1.4435 MHz<!--fig biquad.f0_tune_min@tt biquad.f0_tune_max@tt--> at tt\n") == []


@pytest.mark.parametrize("text", [
    "ends 0.697 / 1.430 MHz<!--fig biquad.f0_tune_min@tt biquad.f0_tune_max@tt-->\n",      # the issue's figures
    "ends 1.4435 / 0.6996 MHz<!--fig biquad.f0_tune_min@tt biquad.f0_tune_max@tt-->\n",    # min for max
    "noise 117.8 uV<!--fig sh.noise@tt-->\n",                                               # x2
    "noise 29.5 uV<!--fig sh.noise@tt-->\n",                                                # a half
])
def test_a_marked_figure_that_disagrees_fails(tmp_path, text):
    t = _tree(tmp_path)
    probs = _readme(t, text)
    assert probs and all("written" in p for p in probs)


def test_a_row_with_nothing_measured_fails_its_figure(tmp_path):
    t = _tree(tmp_path)
    assert any("nothing measured" in p for p in _readme(t, "Q 0.70<!--fig biquad.q@mc-->\n"))


def test_counts_of_a_table(tmp_path):
    t = _tree(tmp_path)
    assert _readme(t, "3 pass, 1 fail<!--fig count:pass count:fail-->, 4 rows<!--fig count:rows-->\n") == []
    assert _readme(t, "2 pass, 1 fail<!--fig count:pass count:fail-->\n")
    assert _readme(t, "2 pass<!--fig count:pass:biquad-->, 1 pass<!--fig count:pass:sh-->\n") == []
    assert _readme(t, "3 pass<!--fig count:pass:biquad-->\n")


def test_an_unmarked_measured_figure_fails_the_lint(tmp_path):
    t = _tree(tmp_path)
    probs = _readme(t, "The section reads 0.697 MHz at tt.\n")
    assert len(probs) == 1 and "0.697" in probs[0] and "tied to no run" in probs[0]
    for text in ("It reads 95.8 % (958/1000) today.\n", "It gives 114 pass and 12 fail.\n",
                 "VA is 0.9 V.\n"):
        assert _readme(t, text), text


@pytest.mark.parametrize("text", [
    "The section read 0.697 MHz at tt at 921b0c7.\n",     # the commit it was measured at
    "The limit is 0.98 .. 1.02 MHz.\n",                   # figures of the specs
    "The range is 100 kHz - 5 MHz.\n",                     # evas/feasible.py, in SI scaling
    "Run `make yield N=1000 -> 95.8 %` to see.\n",        # a code span is a command
    "```\nmake size   # 26 rows fail\n```\n",               # so is a code block
])
def test_figures_the_lint_lets_pass(tmp_path, text):
    t = _tree(tmp_path)
    assert _readme(t, text) == []


def test_the_commit_marks_only_its_own_sentence(tmp_path):
    t = _tree(tmp_path)
    probs = _readme(t, "At 921b0c7 it read 0.697 MHz. Today it reads 0.712 MHz.\n")
    assert len(probs) == 1 and "0.712" in probs[0]


@pytest.mark.parametrize("text,why", [
    ("f0 1.0 MHz<!--fig-->\n", "names no key"),
    ("f0 MHz<!--fig biquad.f0_tune_min@tt-->\n", "after 0 numbers"),
    ("f0 0.7 MHz<!--fig biquad.nothing@tt-->\n", "no row biquad.nothing"),
    ("f0 0.7 MHz<!--fig nokey-->\n", "not a key"),
    ("f0 0.7 MHz<!--fig nospec/biquad.f0@tt-->\n", "no such file"),
    ("3 cells<!--fig gaps:cells-->\n", "gaps:entries"),
    ("3 agree<!--fig pairs:nokit:agree-->\n", "no such file"),
])
def test_a_marker_that_names_nothing_is_bad_input(tmp_path, text, why):
    t = _tree(tmp_path)
    (t / "specs" / "gaps.yaml").write_text("gaps: []\n")
    with pytest.raises(FiguresError, match=re.escape(why)):
        _readme(t, text)


def test_the_cli_bad_input_is_one_line_exit_2(tmp_path, capsys):
    p = tmp_path / "R.md"
    p.write_text("f0 0.7 MHz<!--fig nokey-->\n")
    assert figures.main(["--readme", str(p)]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and err[0].startswith("figures: ")
    assert figures.main(["--readme", str(tmp_path / "absent.md")]) == 2


# ------------------------------------------------------------------ the committed reports

def _git(root, *a):
    subprocess.run(["git", *a], cwd=root, check=True, capture_output=True)


def _repo(tmp: Path, index: str = "") -> Path:
    r = tmp / "repo"
    (r / "reports" / "b").mkdir(parents=True)
    (r / "reports" / "spec_table.csv").write_text(TABLE)
    (r / "reports" / "b" / "datasheet.md").write_text("| f0 | 0.6996 | pass |\n")
    (r / "reports" / "b" / "old.md").write_text("yield 95.8 %\n")
    (r / "reports" / "README.md").write_text(index)
    _git(r, "init", "-q")
    _git(r, "add", "-A")
    _git(r, "-c", "user.email=t@t", "-c", "user.name=t", "commit", "-qm", "x")
    return r


def _run(r: Path, write: dict[str, str]) -> list[str]:
    """A run: the stamp, then the files it writes."""
    stamp = r / "build" / "steps" / "started"
    stamp.parent.mkdir(parents=True, exist_ok=True)
    stamp.write_text("")
    t = time.time() - 5
    os.utime(stamp, (t, t))
    for f in r.joinpath("reports").rglob("*"):
        if f.is_file():
            os.utime(f, (t - 100, t - 100))
    for p, text in write.items():
        (r / p).write_text(text)
    return hold_reports(r, "HEAD", stamp)


INDEX = "| file | command | commit |\n|---|---|---|\n| `reports/b/old.md` | make yield | 921b0c7 |\n"


def test_reports_written_as_committed_hold(tmp_path):
    r = _repo(tmp_path, INDEX)
    assert _run(r, {"reports/spec_table.csv": TABLE, "reports/b/datasheet.md": "| f0 | 0.6996 | pass |\n"}) == []


@pytest.mark.parametrize("new,ok", [
    ("0.69965", True),       # half a unit of the committed last digit: inside
    ("0.699551", True),
    ("0.69971", True),       # and 1e-4 relative (a sixth digit differing between machines)
    ("0.69973", False),      # just past
    ("0.69945", False),
    ("1.3992", False),       # x2
])
def test_a_report_number_held_to_its_last_digit(tmp_path, new, ok):
    r = _repo(tmp_path, INDEX)
    probs = _run(r, {"reports/spec_table.csv": TABLE, "reports/b/datasheet.md": f"| f0 | {new} | pass |\n"})
    assert (probs == []) is ok, probs


def test_the_issues_stale_table_row_fails(tmp_path):
    r = _repo(tmp_path, INDEX)
    probs = _run(r, {"reports/spec_table.csv": TABLE.replace("58.9074", "13.5269"),
                     "reports/b/datasheet.md": "| f0 | 0.6996 | pass |\n"})
    assert len(probs) == 1 and "58.9074" in probs[0] and "13.5269" in probs[0]


@pytest.mark.parametrize("new", ["| f0 | 0.6996 | fail |\n", "| f0 | 0.6996 | pass |\n| q | 1 | pass |\n"])
def test_a_report_whose_words_or_lines_differ_fails(tmp_path, new):
    r = _repo(tmp_path, INDEX)
    assert _run(r, {"reports/spec_table.csv": TABLE, "reports/b/datasheet.md": new})


def test_a_report_the_run_did_not_write_must_be_indexed(tmp_path):
    r = _repo(tmp_path, "")
    probs = _run(r, {"reports/spec_table.csv": TABLE, "reports/b/datasheet.md": "| f0 | 0.6996 | pass |\n"})
    assert len(probs) == 1 and "reports/b/old.md" in probs[0] and "did not write" in probs[0]
    r2 = _repo(tmp_path / "2", INDEX)
    probs = _run(r2, {"reports/spec_table.csv": TABLE})          # datasheet not written, not indexed
    assert len(probs) == 1 and "reports/b/datasheet.md" in probs[0]


def test_an_indexed_report_the_run_wrote_fails(tmp_path):
    r = _repo(tmp_path, INDEX)
    probs = _run(r, {"reports/spec_table.csv": TABLE, "reports/b/datasheet.md": "| f0 | 0.6996 | pass |\n",
                     "reports/b/old.md": "yield 95.8 %\n"})
    assert len(probs) == 1 and "lists it as not re-run" in probs[0]


def test_an_index_line_for_a_file_not_committed_fails(tmp_path):
    r = _repo(tmp_path, INDEX + "| `reports/b/gone.md` | make x | 921b0c7 |\n")
    assert any("gone.md is listed but not committed" in p for p in hold_reports(r, "HEAD", None))


@pytest.mark.parametrize("line,why", [
    ("| `reports/b/other.md` | make yield | today |\n", "not a short sha"),
    ("| `reports/b/old.md` | make yield | 921b0c7 |\n", "listed twice"),
])
def test_a_bad_index_is_bad_input(tmp_path, line, why):
    r = _repo(tmp_path, INDEX + line)
    with pytest.raises(FiguresError, match=why):
        hold_reports(r, "HEAD", None)


def test_a_missing_stamp_is_bad_input(tmp_path):
    r = _repo(tmp_path, INDEX)
    with pytest.raises(FiguresError, match="no such file"):
        hold_reports(r, "HEAD", r / "build" / "steps" / "started")


def test_a_picture_held_by_its_pixels(tmp_path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    r = tmp_path / "repo"
    (r / "reports").mkdir(parents=True)

    def draw(path, y):
        fig, ax = plt.subplots(figsize=(2, 2), dpi=40)
        ax.plot([0, 1], [0, y])
        fig.savefig(path)
        plt.close(fig)
    draw(r / "reports" / "p.png", 1.0)
    _git(r, "init", "-q")
    _git(r, "add", "-A")
    _git(r, "-c", "user.email=t@t", "-c", "user.name=t", "commit", "-qm", "x")
    stamp = r / "s"
    stamp.write_text("")
    t = time.time() - 5
    os.utime(stamp, (t, t))
    draw(r / "reports" / "p.png", 1.0)
    assert hold_reports(r, "HEAD", stamp) == []
    draw(r / "reports" / "p.png", 0.2)
    assert any("picture" in p for p in hold_reports(r, "HEAD", stamp))


# ------------------------------------------------------------------ the product

def test_the_readme_holds_against_the_files_in_the_checkout():
    """Every figure of README.md agrees with the table, reports, gaps list and kit decks
    as they stand (in CI, as the run wrote them; the step `readme figures` holds it again
    after the run)."""
    probs = hold_readme(ROOT / "README.md", Sources(ROOT), ROOT)
    assert probs == [], "\n".join(probs)


def test_the_index_of_reports_holds():
    assert hold_reports(ROOT, "HEAD", None) == []


def test_make_test_ends_with_the_figure_steps():
    # the steps as `make test` runs them (`make steps` prints the same list, runs nothing)
    p = subprocess.run(["make", "-s", "steps"], capture_output=True, text=True, cwd=ROOT)
    steps = [l.split("=", 1)[0] for l in p.stdout.splitlines() if l.strip()]
    assert steps[-4:] == ["limits case", "datasheets", "reports held", "readme figures"], steps
    assert "figures --reports --since build/steps/started" in p.stdout


def test_the_faults_report_holds_no_time(tmp_path):
    """reports/faults.md is committed and held to what the run wrote: no wall time in it."""
    from evas import faults
    f = faults.Fault("x", "planted", ["LVS"], lambda out: [])
    f.checks = [faults.Check("LVS", True, "LVS biquad: FAIL (x)")]
    f.seconds = 81.0
    text = faults.write_md([f], tmp_path / "f.md").read_text()
    assert "| s |" not in text and "81" not in text and "| caught |" in text


def test_the_sign_off_summaries_leave_out_the_time_when_asked():
    from evas import signoff
    for cls in (signoff.LVSResult, signoff.DRCResult, signoff.PEXResult):
        assert "timed" in cls.summary.__code__.co_varnames


def test_the_run_stamp_is_the_outermost_runs(monkeypatch, tmp_path):
    """evas.steps touches build/steps/started as the run begins; a run inside one of its
    steps (a test of evas.steps) leaves it alone, so the stamp still marks the whole run."""
    from evas import steps
    monkeypatch.setattr(steps, "ROOT", tmp_path)
    monkeypatch.delenv("EVAS_STEPS_STARTED", raising=False)
    assert steps.main(["a=true"]) == 0
    stamp = tmp_path / "build" / "steps" / "started"
    assert stamp.is_file() and os.environ["EVAS_STEPS_STARTED"] == str(stamp)
    os.utime(stamp, (1000, 1000))
    assert steps.main(["b=true"]) == 0               # inside the run: the stamp stays
    assert stamp.stat().st_mtime == 1000


def test_the_spec_table_doc_is_the_table():
    """docs/spec-table.md is written by `make spec-doc` from specs/limits.yaml: the page the
    README points to holds every row of the table as it is (it missed the issue-27 rows)."""
    from evas import limits
    doc = (ROOT / "docs" / "spec-table.md").read_text()
    assert doc == limits.render_md(), "docs/spec-table.md differs from specs/limits.yaml: run make spec-doc"
