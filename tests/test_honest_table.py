"""The spec table cannot say less than the truth (issue 15): one gaps list, no missing or
stale pass, crash and interrupt give failed rows, a locked and atomically replaced table,
decks bounded by iteration counts, the fault registry, yield exits and resumes, definitions in the lock."""
from __future__ import annotations

import csv
import json
import os
import signal
import subprocess
import sys
import textwrap
import threading
from pathlib import Path

import pytest
import yaml

from evas import ROOT, active, blocks, check, gaps, limits, sim, yieldmc

EVAS = [sys.executable, "-m", "evas.cli"]


def _row(block, param, corner, status, measured="1"):
    return dict(block=block, parameter=param, corner=corner, brief="-", limit="x",
                measured=measured, unit="", status=status, _note="")


def _gap(**kw):
    g = dict(block="mirror", parameter="mirror_ratio", corner="slow", brief="-", limit="1.9 .. 2.1",
             measured="1.5", why="w", fix="f")
    g.update(kw)
    return gaps.Gap(**g)


# ------------------------------------------------------------------ gaps list
def test_gapped_row_does_not_fail_but_an_unlisted_one_does():
    rows = [_row("mirror", "mirror_ratio", "slow", "fail"), _row("mirror", "mirror_ratio", "tt", "fail"),
            _row("mirror", "mirror_vin", "tt", "pass")]
    g = [_gap()]
    assert [r["corner"] for r in check.failing(rows, g)] == ["tt"]
    assert [r["corner"] for r in check.gapped(rows, g)] == ["slow"]
    # corner `all` covers every corner of the parameter
    assert check.failing(rows, [_gap(corner="all")]) == []


def test_stale_gap_entry_is_reported():
    rows = [_row("mirror", "mirror_ratio", c, "pass") for c in ("tt", "slow", "fast")]
    st = gaps.stale([_gap()], rows, ["mirror"])
    assert len(st) == 1 and "passes now" in st[0][1]
    # an entry naming no row of the check is stale too; one of a block not run is not judged
    assert gaps.stale([_gap(corner="sf")], rows, ["mirror"])[0][1].startswith("names no row")
    assert gaps.stale([_gap()], rows, ["eccii"]) == []


def test_gaps_file_validated(tmp_path):
    p = tmp_path / "g.yaml"
    p.write_text(yaml.safe_dump({"gaps": [dict(block="mirror", parameter="mirror_ratio", corner="tt",
                                               brief="-", limit="x", measured="1", why="w")]}))
    with pytest.raises(gaps.GapsError, match=r"gaps\[0\]\.fix: missing"):
        gaps.load(p)
    p.write_text(yaml.safe_dump({"gaps": [dict(block="mirror", parameter="nope", corner="tt", brief="-",
                                               limit="x", measured="1", why="w", fix="f")]}))
    with pytest.raises(gaps.GapsError, match="not a row"):
        gaps.load(p)


def test_gap_for_every_spec_excuses_a_users_row_a_worked_one_does_not(tmp_path, monkeypatch):
    """`specs: all` (a figure of EVAS's circuit, whatever the numbers) stands for a user's
    spec too; an entry without it stands for the worked example only."""
    real_load = gaps.load
    p = tmp_path / "g.yaml"
    base = dict(block="mirror", parameter="mirror_ratio", brief="-", limit="x", measured="1", why="w", fix="f")
    p.write_text(yaml.safe_dump({"gaps": [dict(base, corner="tt", specs="all"), dict(base, corner="slow")]}))
    g = real_load(p)
    assert [x.specs for x in g] == ["all", "worked"]
    monkeypatch.setattr(gaps, "load", lambda path=None: g)
    monkeypatch.setattr(active, "user_spec", lambda: object())
    rows = [_row("mirror", "mirror_ratio", c, "fail") for c in ("tt", "slow")]
    assert [r["corner"] for r in check.failing(rows)] == ["slow"]
    monkeypatch.setattr(active, "user_spec", lambda: None)
    assert check.failing(rows) == []
    p.write_text(yaml.safe_dump({"gaps": [dict(base, corner="tt", specs="some")]}))
    with pytest.raises(gaps.GapsError, match=r"gaps\[0\]\.specs: must be one of"):
        real_load(p)


def test_committed_gaps_list_loads_and_prints():
    g, m = gaps.load_all()
    assert gaps.load() == g and gaps.not_built() == m
    lay = gaps.layout_gaps()
    text = gaps.render(g, m, layout=lay)
    assert text == "gaps: none" if not (g or m or lay) else text.startswith(
        f"gaps: {len(g) + len(m) + len(lay)} entries ({len(g)} figure(s) not met, "
        f"{len(lay)} layout gate(s) failing, {len(m)} not built) ")
    p = subprocess.run([sys.executable, "-m", "evas.gaps"], capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 0 and p.stdout.startswith("gaps: ")


def test_steps_run_every_step_report_times_and_end_with_gaps(tmp_path):
    """Every step runs (a failed one does not stop the others), none is cut off by the
    clock, the run fails if any step failed, and the report ends with the gaps list."""
    p = subprocess.run([sys.executable, "-m", "evas.steps", "good=true", "bad=exit 3", "after=true"],
                       capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 1
    rep = p.stdout[p.stdout.index("time report"):].splitlines()
    status = {l.split()[0]: l.split()[1] for l in rep[2:5]}
    assert status == {"good": "ok", "bad": "FAIL", "after": "ok"}
    assert p.stdout.rstrip().splitlines()[-1].startswith(("gaps:", "    fix:", "    done_when:"))
    ok = subprocess.run([sys.executable, "-m", "evas.steps", "a=true", "b=true"],
                        capture_output=True, text=True, cwd=ROOT)
    assert ok.returncode == (0 if "gaps:" in ok.stdout else 1)
    # the budget option is gone: an argument that is not name=command is refused
    assert subprocess.run([sys.executable, "-m", "evas.steps", "--budget-min", "1", "a=true"],
                          capture_output=True, text=True, cwd=ROOT).returncode == 2


def test_steps_lanes_run_side_by_side(tmp_path):
    """Two lanes of a block run at once: lane a waits (a bounded count of looks) for the
    file lane b writes, which only a concurrent lane can do; a later step runs after both."""
    a, b = tmp_path / "a", tmp_path / "b"
    wait_b = f"touch {a}; for i in $(seq 1 200000); do [ -e {b} ] && exit 0; done; exit 1"
    wait_a = f"for i in $(seq 1 200000); do [ -e {a} ] && touch {b} && exit 0; done; exit 1"
    p = subprocess.run([sys.executable, "-m", "evas.steps", f"x|first={wait_b}", f"y|second={wait_a}",
                        f"after=test -e {b}"], capture_output=True, text=True, cwd=ROOT)
    rep = p.stdout[p.stdout.index("time report"):].splitlines()
    status = {l.split()[0]: l.split()[1] for l in rep[2:5]}
    assert status == {"x|first": "ok", "y|second": "ok", "after": "ok"}, p.stdout[-2000:]
    assert "(lane|step: side by side, their times overlap)" in p.stdout
    assert "----- output of step first" in p.stdout and "----- output of step second" in p.stdout


# ------------------------------------------------------------------ no phantom pass
def test_block_whose_module_does_not_import_fails(monkeypatch):
    monkeypatch.setitem(blocks.IMPORT_ERRORS, "mirror", "evas.blocks.mirror does not import (SyntaxError: x)")
    monkeypatch.setattr(blocks, "load_all", lambda modules=None: blocks.BLOCKS)
    monkeypatch.setattr(check, "load_all", lambda modules=None: blocks.BLOCKS)
    rows, _ = check.run_block("mirror", "short")
    assert rows and all(r["status"] == "fail" for r in rows)
    assert all("SyntaxError" in r["_note"] for r in rows)


def test_load_all_records_a_missing_module(monkeypatch):
    monkeypatch.setattr(blocks, "IMPORT_ERRORS", {})
    blocks.load_all(["no_such_block"])
    assert "no_such_block" in blocks.IMPORT_ERRORS


def test_unregistered_block_fails_not_missing(monkeypatch):
    monkeypatch.setattr(check, "load_all", lambda modules=None: blocks.BLOCKS)
    monkeypatch.delitem(blocks.BLOCKS, "mirror", raising=False)
    rows, _ = check.run_block("mirror", "short")
    assert rows and {r["status"] for r in rows} == {"fail"}


def test_crash_of_a_bench_runner_gives_failed_rows_with_cause(monkeypatch):
    blocks.load_all()

    def boom(*a, **k):
        raise OSError("ngspice: not found")
    monkeypatch.setitem(blocks.BLOCKS, "mirror", boom)
    monkeypatch.setattr(check, "load_all", lambda modules=None: blocks.BLOCKS)
    rows, _ = check.run_block("mirror", "short")
    assert {r["status"] for r in rows} == {"fail"}
    assert all("OSError: ngspice: not found" in r["_note"] for r in rows)


def test_missing_value_is_a_fail_not_missing():
    rows = check.table("mirror", [], "short")
    assert rows and {r["status"] for r in rows} == {"fail"}


def _env(tmp_path, **kw):
    e = dict(os.environ, EVAS_REPORTS_DIR=str(tmp_path / "reports"), EVAS_BUILD_DIR=str(tmp_path / "build"))
    e.update(kw)
    return e


def _old_pass_table(tmp_path):
    rep = tmp_path / "reports"
    rep.mkdir()
    with open(rep / "spec_table.csv", "w", newline="") as f:
        w = csv.DictWriter(f, check.FIELDS)
        w.writeheader()
        for c in ("tt", "slow", "fast"):
            w.writerow(dict(block="mirror", parameter="mirror_ratio", corner=c, brief="-", limit="1.9 .. 2.1",
                            measured="2.0", unit="", status="pass"))
    return rep / "spec_table.csv"


@pytest.mark.spice
def test_missing_simulator_replaces_old_passes_and_prints_the_cause(tmp_path):
    """ngspice not on PATH: the check exits 1, the FAIL lines name the cause, and the
    table holds failed rows for the block instead of the earlier run's passes."""
    table = _old_pass_table(tmp_path)
    path = ":".join(p for p in os.environ["PATH"].split(":")
                    if not (Path(p) / "ngspice").exists())
    p = subprocess.run(EVAS + ["check", "--block", "mirror"], capture_output=True, text=True, cwd=ROOT,
                       env=_env(tmp_path, PATH=path), timeout=120)
    assert p.returncode == 1, p.stdout + p.stderr
    assert "FAIL mirror.mirror_ratio @tt" in p.stdout and "FileNotFoundError" in p.stdout
    rows = list(csv.DictReader(open(table)))
    assert rows and all(r["status"] == "fail" for r in rows if r["block"] == "mirror")


def test_check_has_no_fault_switch(tmp_path):
    """A planted fault is a patch applied to a copy (evas.faults), never a switch of the
    product: `evas check --fault` is refused as any unknown option (exit 2, nothing written)."""
    p = subprocess.run(EVAS + ["check", "--block", "mirror", "--fault", "n1"], capture_output=True,
                       text=True, cwd=ROOT, env=_env(tmp_path), timeout=60)
    assert p.returncode == 2 and "--fault" in p.stderr, (p.stdout, p.stderr)
    assert not (tmp_path / "reports").exists()


def test_concurrent_writes_keep_every_block(tmp_path):
    """Many writers merging their own block into one table at once: every block's rows
    survive and the file is always a whole CSV (lock + atomic replace)."""
    path = tmp_path / "spec_table.csv"
    names = [f"b{i}" for i in range(12)]
    seen_bad = []

    def writer(b):
        for _ in range(5):
            check.write([_row(b, "p", c, "pass") for c in ("tt", "slow", "fast")], [b], path)

    def reader():
        for _ in range(200):
            if path.exists():
                txt = path.read_text()
                if txt and not txt.startswith("block,parameter"):
                    seen_bad.append(txt[:40])

    th = [threading.Thread(target=writer, args=(b,)) for b in names] + [threading.Thread(target=reader)]
    for t in th:
        t.start()
    for t in th:
        t.join()
    rows = list(csv.DictReader(open(path)))
    assert sorted({r["block"] for r in rows}) == sorted(names)
    assert len(rows) == 3 * len(names) and not seen_bad


# ------------------------------------------------------------------ bounded by counts
def test_every_deck_states_its_iteration_counts(tmp_path):
    """What bounds an ngspice run is written in its deck: ITL1/ITL2/ITL4 and the stepping
    passes; ngspice itself reads them back (a deck whose counts did not take would show
    another value), and a DC op that cannot converge in them fails its point, never hangs."""
    from evas import corners as cs
    text = sim.control_block([{}], [sim.Analysis("op", ["v(a)"], "op")], tmp_path)
    assert sim.ITERATION_LIMITS in text.splitlines()
    deck = tmp_path / "deck.cir"
    deck.write_text("* counts\nR1 a 0 1k\nV1 a 0 1\n" + text.replace("quit", "option\nquit"))
    log = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path).stdout
    for name, want in [("itl1 (DC iterations)", "100"), ("itl2 (DC transfer curve iterations)", "50"),
                       ("itl4 (transient iterations)", "10"), ("gminsteps", "1"), ("srcsteps", "1")]:
        assert f"{name} = {want}" in log, name


# ------------------------------------------------------------------ yield
class _FakeMC:
    """mirror as a fake MC block: seeds whose number ends in 7 are out of spec, and the
    first call for a seed ending in 3 fails to simulate (the re-run succeeds)."""
    MC_FIGURES = {"ratio": ("mirror_ratio", "")}

    def __init__(self):
        self.calls = []
        self.failed_once = set()

    def __call__(self, seeds):
        self.calls.append(list(seeds))
        out = []
        for s in seeds:
            if s % 10 == 3 and s not in self.failed_once:
                self.failed_once.add(s)
                out.append(dict(seed=s, ok=False, sim_failed=True, error="timestep too small"))
            else:
                out.append(dict(seed=s, ok=True, ratio=1.5 if s % 10 == 7 else 2.0))
        return out


@pytest.fixture
def fake_mc(monkeypatch, tmp_path):
    import evas.blocks.mirror as mirror
    f = _FakeMC()
    monkeypatch.setattr(mirror, "mc_figures", f, raising=False)
    monkeypatch.setattr(mirror, "MC_FIGURES", _FakeMC.MC_FIGURES, raising=False)
    monkeypatch.setattr(yieldmc, "BUILD", tmp_path)
    return f


def test_yield_reruns_sim_failures_and_judges_against_the_limit(fake_mc):
    from evas.executor import LocalExecutor
    r = yieldmc.run("mirror", 20, seed0=100, chunk=4, executor=LocalExecutor(2), resume=False)
    assert r["passed"] == 18 and r["sim_failed"] == 0          # 103, 113 re-run and passed
    assert r["limit_pct"] == 100.0 and not r["meets"]
    assert sorted(s for c in fake_mc.calls for s in c if s % 10 == 3) == [103, 103, 113, 113]


def test_yield_resumes_from_saved_runs(fake_mc):
    from evas.executor import LocalExecutor
    yieldmc.run("mirror", 8, seed0=200, chunk=4, executor=LocalExecutor(1), resume=False)
    fake_mc.calls.clear()
    r = yieldmc.run("mirror", 12, seed0=200, chunk=4, executor=LocalExecutor(1), resume=True)
    assert sorted(s for c in fake_mc.calls for s in c) == [208, 209, 210, 211]
    assert r["n"] == 12 and yieldmc.saved("mirror", 12, seed0=200) == 12


def test_yield_cli_exit_code_and_sigint(tmp_path):
    """`evas yield` exits 1 below the block's limit; SIGINT says 'k of n saved' and a
    second run resumes from them. No clock: the first three runs finish at once, the others
    wait on an event that only the SIGINT sets, and the test sends SIGINT when the child has
    said that three runs are saved."""
    script = textwrap.dedent("""
        import signal, sys, threading
        import evas.blocks.mirror as m
        from evas import corners, yieldmc
        m.MC_FIGURES = {"ratio": ("mirror_ratio", "")}
        seed0 = corners.monte_carlo()["seed"]
        hold = sys.argv[1] == "hold"
        release = threading.Event()
        def on_int(sig, frame):
            release.set()
            raise KeyboardInterrupt
        signal.signal(signal.SIGINT, on_int)
        def mc(seeds):
            if hold and any(s - seed0 >= 3 for s in seeds):
                release.wait()
            return [dict(seed=s, ok=True, ratio=1.5 if s % 10 == 7 else 2.0) for s in seeds]
        m.mc_figures = mc
        run = yieldmc.run
        def counted(*a, progress=None, **k):
            n = [0]
            def prog(c):
                n[0] += c
                print(f"saved {n[0]}", flush=True)
                if progress:
                    progress(c)
            return run(*a, progress=prog, **k)
        yieldmc.run = counted
        from evas import cli
        cli.main(["yield", "--block", "mirror", "-n", "30", "--chunk", "1"])
    """)
    env = _env(tmp_path, EVAS_EXECUTOR="local")
    p = subprocess.Popen([sys.executable, "-c", script, "hold"], cwd=ROOT, env=env, text=True,
                         stdout=subprocess.PIPE, stderr=subprocess.PIPE)
    seen = []
    for line in p.stdout:            # the child's own count of saved runs: the event
        seen.append(line)
        if line.strip() == "saved 3":
            break
    assert seen and seen[-1].strip() == "saved 3", seen
    p.send_signal(signal.SIGINT)
    out, err = p.communicate(timeout=60)
    assert p.returncode == 130, err
    import re
    m = re.search(r"interrupted: (\d+) of 30 saved", err)
    assert m and int(m.group(1)) == 3, err
    q = subprocess.run([sys.executable, "-c", script, "free"], cwd=ROOT, env=env, text=True,
                       capture_output=True, timeout=120)
    assert "resuming: 3 of 30 runs saved" in q.stdout
    assert q.returncode == 1 and "below its limit" in q.stderr     # seeds ...7 fail


# ------------------------------------------------------------------ biquad honesty
def test_area_of_a_foreign_conveyor_run_is_failed_not_estimated():
    from evas.blocks import biquad
    d = biquad.design()
    par, corner, val, unit, ok, note = biquad.area_row(d, eccii_override=Path("x"))
    assert par == "area" and not ok and val != val and "not measured" in note


def test_mc_instance_whose_trim_measurement_fails_is_a_failed_run(monkeypatch):
    """An MC instance whose measurement fails has no trimmed state: a failed record,
    never a default code that would look trimmed."""
    from evas.blocks import biquad
    bad = sim.PointResult(index=0, params={}, ok=False, error="singular matrix")
    monkeypatch.setattr(sim, "run_batch", lambda c, net, pts, *a, **k: sim.BatchResult(
        corner=None, points=[bad] * len(pts), wall=0, log="", deck=Path("x")))
    biquad._MC_SETUP["active"] = (biquad.design(), biquad.write_all_libs(biquad.design(), "t_mcfail"))
    try:
        recs = biquad.mc_figures([1, 2])
    finally:
        biquad._MC_SETUP.pop("active", None)
    assert [r["ok"] for r in recs] == [False, False]
    assert all("singular matrix" in r["error"] for r in recs)


# ------------------------------------------------------------------ limits and lock
def test_definition_change_refused_even_with_a_written_revision(tmp_path, monkeypatch):
    """Issue 25: a locked row's definition never changes, whatever reason is written."""
    d = yaml.safe_load(limits.LIMITS.read_text())
    for r in d["rows"]:
        if (r["block"], r["parameter"]) == ("sh", "vgs_max"):
            r["measures"] = "worst |Vgs| less the supply excess"
    d["revisions"] = list(d.get("revisions") or []) + [dict(
        block="sh", parameter="vgs_max", kind="definition", frm="a", to="b",
        reason="a written engineering reason of some length")]
    p = tmp_path / "limits.yaml"
    p.write_text(yaml.safe_dump(d))
    monkeypatch.setattr(limits, "LIMITS", p)
    limits.load.cache_clear()
    try:
        with pytest.raises(limits.LimitsError, match="sh.vgs_max: definition differs"):
            limits.load()
    finally:
        limits.load.cache_clear()


def test_restored_limits():
    rows = limits.load()
    for k in ("k0p5", "k1", "k2"):
        assert rows[("eccii", f"mc_gain_err_{k}")].max == 5.0
    v = rows[("sh", "vgs_max")]
    assert v.max == 1.32 and "raw" in v.measures and "Vds" in v.measures
    assert rows[("sh", "noise")].max == 64.0
    assert (rows[("biquad", "f0_tune_min")].min, rows[("biquad", "f0_tune_min")].max) == (None, 0.707)
    assert (rows[("biquad", "f0_tune_max")].min, rows[("biquad", "f0_tune_max")].max) == (1.41, None)
    lock = json.loads(limits.LOCK.read_text())
    assert lock["sh.vgs_max"]["max"] == 1.32 and lock["sh.noise"]["max"] == 64.0
    assert set(lock) == {f"{b}.{p}" for b, p in rows}


def test_kpex_python_is_found_at_run_time_not_hard_coded():
    """Issue 15 item 6: no interpreter path of one machine in the make files; the
    klayout-pex venv's Python 3.12 is looked up by mk/find-python312 when make runs."""
    import re
    import subprocess
    for f in [ROOT / "Makefile", *sorted((ROOT / "mk").glob("*.mk"))]:
        hard = re.findall(r"(?<![\w$(])/[\w./-]*/bin/python[\w.]*", f.read_text())
        assert not hard, f"{f.name} hard-codes an interpreter: {hard}"
    assert "mk/find-python312" in (ROOT / "mk" / "signoff.mk").read_text()
    finder = ROOT / "mk" / "find-python312"
    bad = subprocess.run([str(finder)], capture_output=True, text=True,
                         env={"PATH": "/usr/bin:/bin", "KPEX_PYTHON": "/bin/false"})
    assert bad.returncode == 1 and "not a Python 3.12" in bad.stderr
    good = subprocess.run([str(finder)], capture_output=True, text=True)
    assert good.returncode == 0, good.stderr
    ver = subprocess.run([good.stdout.strip(), "-c", "import sys; print(sys.version_info[:2])"],
                         capture_output=True, text=True)
    assert ver.stdout.strip() == "(3, 12)"
