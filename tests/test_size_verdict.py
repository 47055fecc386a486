"""The verdict of `evas size` and `evas check --spec` (issue 39): a sizing is `accepted`
only when every row of its own table passes; a row that fails is counted as a failure and
listed in sizing.md whether or not specs/gaps.yaml names it. The gaps list may keep CI's
exit code (`--held-by-gaps`, and only when it holds every failing row); it never turns a
failing row of a sizing into a pass.

No simulator runs here: the block's bench runner is stood in by the rows' nominal values
and the given ones, one step of the table's resolution inside or past a limit, as in
tests/test_gates.py. The last test holds the sizings EVAS wrote (reports/*/sizing.yaml,
the CI step `size lp_500k` included) against the tables written beside them."""
from __future__ import annotations

import csv

import pytest
import yaml

from evas import ROOT, active, check, cli, gaps, optimize, size as sizemod
from evas.blocks import BLOCKS, Measurement, load_all
from test_gates import STEP, _gap, _nominal, _off

EXAMPLE = ROOT / "specs" / "examples" / "lp_500k.yaml"


@pytest.fixture
def sizer(tmp_path, monkeypatch, capsys):
    """run(args, over={(parameter, corner): value}, entries=[gap entries], per_call=None)
    -> (exit code, sizing.yaml, {(parameter, corner): table row}, stdout, bench calls) of
    `evas <args>` on a user's spec (a copy of lp_500k named `verdict_lp`), the bench runner
    returning nominal values and the given ones (per_call[i] replaces `over` on call i).
    Reports, kept measurements and the gaps list go to temporary places."""
    load_all()
    monkeypatch.delenv(active.ENV, raising=False)
    rep = tmp_path / "reports"
    monkeypatch.setenv("EVAS_REPORTS_DIR", str(rep))
    monkeypatch.setattr(check, "REPORTS", rep)
    monkeypatch.setattr(check, "MEAS_DIR", tmp_path / "build_check")
    gfile = tmp_path / "gaps.yaml"
    monkeypatch.setattr(gaps, "GAPS", gfile)
    d = yaml.safe_load(EXAMPLE.read_text())
    d["name"] = "verdict_lp"
    spec = tmp_path / "verdict_lp.yaml"
    spec.write_text(yaml.safe_dump(d))

    def run(args, over=None, entries=(), per_call=None):
        gfile.write_text(yaml.safe_dump({"gaps": list(entries)}, sort_keys=False))
        calls = []

        def runner(corners, form, fault=None):
            o = (per_call[len(calls)] if per_call else over) or {}
            calls.append(form)
            out = []
            for r in active.rows_for("biquad"):
                for c in check.expected_corners(r, form):
                    out.append(Measurement("biquad", r.parameter, c, o.get((r.parameter, c), _nominal(r)),
                                           r.unit))
            return out

        monkeypatch.setitem(BLOCKS, "biquad", runner)
        argv = [a if a != "SPEC" else str(spec) for a in args]
        with pytest.raises(SystemExit) as e:
            cli.main(argv)
        out = capsys.readouterr().out
        y = rep / "verdict_lp" / "sizing.yaml"
        sizing = yaml.safe_load(y.read_text()) if y.exists() else None
        with open(rep / "verdict_lp" / "spec_table.csv") as f:
            table = {(r["parameter"], r["corner"]): r for r in csv.DictReader(f)}
        return e.value.code, sizing, table, out, calls

    return run


def _f0(bound: str) -> float:
    with active.use(EXAMPLE):
        return getattr(next(r for r in active.rows_for("biquad") if r.parameter == "f0"), bound)


def _held(parameter="f0", corner="all", specs="all"):
    return dict(_gap(parameter, corner, block="biquad"), specs=specs)


SIZE = ["size", "SPEC", "--no-refine"]
EDGES = [("max", +1), ("min", -1)]


@pytest.mark.parametrize("bound,outward", EDGES)
def test_just_inside_every_row_passes_and_is_accepted(sizer, bound, outward):
    v = _off(_f0(bound), -outward, STEP)
    code, y, table, out, _ = sizer(SIZE, {("f0", "tt"): v}, entries=[_held()])
    assert table[("f0", "tt")]["status"] == "pass" and table[("f0", "tt")]["measured"] == f"{v:.6g}"
    assert all(r["status"] == "pass" for r in table.values())
    assert code == 0 and y["status"] == "accepted" and "failing" not in y
    assert y["table"] == f"{len(table)} pass, 0 fail"
    assert y["acceptance"][-1] == "candidate 1: every row of the table passes"
    assert "sizing accepted" in out and "FAIL" not in out


@pytest.mark.parametrize("bound,outward", EDGES)
@pytest.mark.parametrize("flag", [[], ["--held-by-gaps"]])
def test_a_row_just_past_its_limit_fails_the_sizing_though_the_gaps_list_holds_it(sizer, bound, outward, flag):
    """The gaps list names f0 at every corner as a figure of EVAS's circuit: the row is
    still a failure of the sizing; --held-by-gaps turns the exit code alone."""
    v = _off(_f0(bound), outward, STEP)
    code, y, table, out, _ = sizer(SIZE + flag, {("f0", "tt"): v}, entries=[_held()])
    n = len(table)
    assert table[("f0", "tt")]["status"] == "fail"
    assert [k for k, r in table.items() if r["status"] != "pass"] == [("f0", "tt")]
    assert y["status"] == "failed"
    assert y["table"] == f"{n - 1} pass, 1 fail (1 of them in specs/gaps.yaml)"
    assert len(y["failing"]) == 1 and y["failing"][0].startswith(f"f0 @tt: {v:.6g} (limit ")
    assert "in specs/gaps.yaml" in y["failing"][0]
    assert f"candidate 1/1: {n - 1} pass, 1 fail (1 of them in specs/gaps.yaml)" in out
    assert "every row of the table passes" not in out + "\n".join(y["acceptance"])
    assert "sizing FAILED: 1 rows of its table fail (1 of them in specs/gaps.yaml)" in out
    assert code == (0 if flag else 1)


def test_sizing_md_lists_every_failing_row(sizer, tmp_path):
    hi, lo = _off(_f0("max"), +1, STEP), _off(_f0("min"), -1, STEP)
    code, y, table, out, _ = sizer(SIZE, {("f0", "tt"): hi, ("f0", "fast"): lo}, entries=[_held(corner="tt")])
    md = (tmp_path / "reports" / "verdict_lp" / "sizing.md").read_text()
    assert "- status: **failed**" in md and "accepted" not in md
    assert f"- f0 @tt: {hi:.6g}" in md and f"- f0 @fast: {lo:.6g}" in md
    assert f"- spec table: {len(table) - 2} pass, 2 fail (1 of them in specs/gaps.yaml)" in md
    assert code == 1


@pytest.mark.parametrize("entries,why", [
    ([], "no entry"),
    ([_held(corner="slow")], "an entry for another corner"),
    ([_held(specs="worked")], "an entry of the worked example only"),
])
def test_held_by_gaps_exits_1_unless_the_list_holds_every_failing_row(sizer, entries, why):
    v = _off(_f0("max"), +1, STEP)
    code, y, table, out, _ = sizer(SIZE + ["--held-by-gaps"], {("f0", "tt"): v}, entries=entries)
    assert y["status"] == "failed" and y["table"].endswith("1 fail"), why
    assert code == 1, why
    assert "--held-by-gaps:" not in out


def test_held_by_gaps_exits_1_when_one_of_two_failing_rows_is_not_held(sizer):
    hi = _off(_f0("max"), +1, STEP)
    code, y, _, out, _ = sizer(SIZE + ["--held-by-gaps"], {("f0", "tt"): hi, ("f0", "fast"): hi},
                               entries=[_held(corner="tt")])
    assert code == 1 and y["status"] == "failed" and len(y["failing"]) == 2


# ------------------------------------------------------------------ candidates best first
def _ranked(monkeypatch, n=2):
    cands = [dict(ia=20e-6, r_scale=1.0 + 0.01 * i, c_scale=1.0, supply_current_uA=1000.0 + i,
                  area_mm2=0.4, worst_margin_pct=1.0, yield_small_mc_pct=100.0) for i in range(n)]
    monkeypatch.setattr(optimize, "refine", lambda spec, d: dict(ranked=cands, first_cut_estimate={}))
    return cands


def test_the_first_candidate_that_passes_every_row_is_accepted(sizer, monkeypatch):
    """Candidate 1 fails f0 with no entry; candidate 2 passes every row and is accepted."""
    cands = _ranked(monkeypatch)
    hi = _off(_f0("max"), +1, STEP)
    code, y, table, out, calls = sizer(["size", "SPEC"], per_call=[{("f0", "tt"): hi}, {}, {}])
    assert len(calls) == 2 and code == 0 and y["status"] == "accepted"
    assert y["refined"]["r_scale"] == cands[1]["r_scale"]
    assert y["acceptance"][0].startswith("candidate 1 (IA 20.00 uA, R x1.0000, C x1.0000): ")
    assert all(r["status"] == "pass" for r in table.values())


def test_held_circuit_figures_stop_the_search_and_the_sizing_fails(sizer, monkeypatch):
    """Candidate 1 fails only a row the gaps list holds as a figure of EVAS's circuit for
    every spec: the others would fail it too, so they are not run; the sizing written is
    candidate 1, failed."""
    cands = _ranked(monkeypatch)
    hi = _off(_f0("max"), +1, STEP)
    code, y, table, out, calls = sizer(["size", "SPEC"], per_call=[{("f0", "tt"): hi}] * 3,
                                       entries=[_held()])
    assert len(calls) == 1 and code == 1 and y["status"] == "failed"
    assert y["refined"]["r_scale"] == cands[0]["r_scale"]
    assert y["acceptance"][-1].startswith("candidates 2..3 not held to the table")
    assert table[("f0", "tt")]["status"] == "fail"


def test_every_candidate_failing_leaves_the_last_failed(sizer, monkeypatch):
    _ranked(monkeypatch)
    hi = _off(_f0("max"), +1, STEP)
    code, y, _, out, calls = sizer(["size", "SPEC"], per_call=[{("f0", "tt"): hi}] * 3)
    assert len(calls) == 3 and code == 1 and y["status"] == "failed" and "refined" not in y
    assert len(y["acceptance"]) == 3 and all(" 1 fail: f0@tt " in a for a in y["acceptance"])


# ------------------------------------------------------------------ evas check --spec
@pytest.mark.parametrize("where,flag,status,code", [
    ("inside", [], "pass", 0),
    ("outside", [], "fail", 1),
    ("outside", ["--held-by-gaps"], "fail", 0),
])
def test_check_spec_counts_each_row_by_its_status(sizer, where, flag, status, code):
    v = _off(_f0("max"), +1 if where == "outside" else -1, STEP)
    got, _, table, out, _ = sizer(["check", "--spec", "SPEC"] + flag, {("f0", "tt"): v}, entries=[_held()])
    n = len(table)
    assert table[("f0", "tt")]["status"] == status and got == code
    if status == "pass":
        assert f"({n} pass, 0 fail)" in out
    else:
        assert f"({n - 1} pass, 1 fail, 1 of them in specs/gaps.yaml)" in out
        assert "FAIL biquad.f0 @tt" in out and "in specs/gaps.yaml" in out


def test_held_by_gaps_without_spec_is_bad_input(capsys):
    with pytest.raises(SystemExit) as e:
        cli.main(["check", "--block", "mirror", "--held-by-gaps"])
    err = capsys.readouterr().err.strip()
    assert e.value.code == 2 and err.startswith("held-by-gaps: ") and len(err.splitlines()) == 1


# ------------------------------------------------------------------ sign-off of a sizing
def test_signoff_of_a_sizing_counts_held_post_layout_rows(capsys):
    """make signoff SPEC=: a post-layout row past its limit fails even where the gaps list
    names it (excuse=False); evas check's sign-off of the worked block keeps GAP."""
    from evas.blocks import biquad
    post = biquad.post_module()
    listed = {(g.parameter, g.corner) for g in gaps.load()}
    assert ("f0_pex", "all") in listed
    M = lambda v: Measurement("biquad", "f0_pex", "tt", v, "MHz")
    assert post.hold([M(1.0201)], excuse=False) == 1
    assert "FAIL" in capsys.readouterr().out
    assert post.hold([M(1.0199)], excuse=False) == 0
    assert post.hold([M(0.9801)], excuse=False) == 0
    assert post.hold([M(0.9799)], excuse=False) == 1
    assert post.hold([M(1.0201)]) == 0


# ------------------------------------------------------------------ the sizings EVAS wrote
def _failing(table: list[dict]) -> list[str]:
    return [f"{r['parameter']} @{r['corner']}: {r['measured']} (limit {r['limit']})"
            for r in table if r["status"] != "pass"]


def _committed(path) -> str:
    import subprocess
    rel = path.relative_to(ROOT).as_posix()
    return subprocess.run(["git", "show", f"HEAD:{rel}"], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout


@pytest.mark.parametrize("name", sorted(p.parent.name for p in (ROOT / "reports").glob("*/sizing.yaml")))
def test_written_sizings_agree_with_their_tables(name):
    """Every sizing under reports/ (the committed ones, and lp_500k as CI's step `size
    lp_500k` wrote it before this test): `accepted` exactly when every row of the table
    beside it passes, and `failed` with exactly the table's failing rows otherwise. The
    worked spec's table is reports/spec_table.csv (its block's rows). A sizing that another
    CI lane is writing right now (status `checking`) is read as committed."""
    from evas import spec as specmod, speclimits
    ypath = ROOT / "reports" / name / "sizing.yaml"
    path = ROOT / "reports" / name / "spec_table.csv"
    if not path.exists():
        assert name in {specmod.load(p).name for p in active.WORKED.values()}, \
            f"reports/{name}: a sizing without its table"
        path = ROOT / "reports" / "spec_table.csv"
    y = yaml.safe_load(ypath.read_text())
    text = path.read_text()
    if y["status"] == "checking":
        y, text = yaml.safe_load(_committed(ypath)), _committed(path)
    block = speclimits.BLOCK_OF_KIND[y["kind"]]
    table = [r for r in csv.DictReader(text.splitlines()) if r["block"] == block]
    assert table, path
    fails = _failing(table)
    assert y["status"] == ("failed" if fails else "accepted"), (name, fails)
    got = [f.split(" -- ")[0].split(" [in specs/gaps.yaml")[0] for f in y.get("failing", [])]
    assert got == fails, name
    assert y["table"].startswith(f"{len(table) - len(fails)} pass, {len(fails)} fail"), name
