"""CI's time on 2 cores (issue 45): the steps `make test` runs, their scheduler (lanes run
at most --slots steps at a time, a freed slot to the first lane waiting), the time report's
CPU column, the step named in build/sim/runs.log, and the cold operating points solved by
source stepping first with the standard way behind it. What the run costs is measured by
the time report of a real run (README), never asserted here against a clock."""
from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from evas import ROOT, corners, sim, steps
from evas.blocks import biquad, biquad_pairs

STEPS = [sys.executable, "-m", "evas.steps"]
# a bounded count of looks (never the clock) for a file another step writes
WAIT = "i=0; while [ $i -lt 1000000 ] && [ ! -e {f} ]; do i=$((i+1)); done; [ -e {f} ]"


def _report(out: str) -> dict:
    rep = out[out.index("time report"):].splitlines()
    rows = {}
    for line in rep[2:]:
        f = line.split()
        if len(f) >= 6 and f[1] in ("ok", "FAIL") and f[3] == "min":
            rows[f[0]] = dict(status=f[1], wall=float(f[2]), cpu=float(f[4]))
    return rows


# ------------------------------------------------------------------ the scheduler

def test_slots_bound_the_steps_at_once_and_a_free_slot_goes_to_the_first_lane_waiting(tmp_path):
    """Three lanes, two slots. x1 and y1 start; x1 ends, so its slot goes to x2 (lane x is
    the first with a step waiting), not to z1; y1 ends only once x2 has started, x2 only
    once y1 has ended, and so z1 may start only when y1 ends. Each step writes its start,
    and z1 checks that x1 and y1 have ended: with a third slot z1 would start beside x1
    and y1 and find both running."""
    d = tmp_path
    log = d / "order"
    mark = lambda n: f"echo {n} >> {log}; touch {d}/start_{n}"
    x1 = f"{mark('x1')}; {WAIT.format(f=d / 'start_y1')}; touch {d}/end_x1"
    x2 = f"{mark('x2')}; {WAIT.format(f=d / 'end_y1')}; touch {d}/end_x2"
    y1 = f"{mark('y1')}; {WAIT.format(f=d / 'start_x2')}; touch {d}/end_y1"
    z1 = f"{mark('z1')}; [ -e {d}/end_y1 ] && [ -e {d}/end_x1 ]"
    p = subprocess.run(STEPS + ["--slots", "2", f"x|x1={x1}", f"x|x2={x2}", f"y|y1={y1}", f"z|z1={z1}",
                                f"after=test -e {d}/start_z1"], capture_output=True, text=True, cwd=ROOT)
    rows = _report(p.stdout)
    assert {n: r["status"] for n, r in rows.items()} == {
        "x|x1": "ok", "x|x2": "ok", "y|y1": "ok", "z|z1": "ok", "after": "ok"}, p.stdout[-3000:]
    order = log.read_text().split()
    assert set(order[:2]) == {"x1", "y1"} and order[2:] == ["x2", "z1"]


def test_without_slots_every_lane_starts_at_once(tmp_path):
    """No --slots: all lanes at once (y1 waits for z1's start and z1 for y1's: both must run
    together); one slot runs the lanes one after another, so y1, which needs z1 running,
    fails."""
    d = tmp_path
    y1 = f"touch {d}/y1; {WAIT.format(f=d / 'z1')}"
    z1 = f"touch {d}/z1; {WAIT.format(f=d / 'y1')}"
    p = subprocess.run(STEPS + [f"y|y1={y1}", f"z|z1={z1}"], capture_output=True, text=True, cwd=ROOT)
    assert {n: r["status"] for n, r in _report(p.stdout).items()} == {"y|y1": "ok", "z|z1": "ok"}
    for f in ("y1", "z1"):
        (d / f).unlink()
    p = subprocess.run(STEPS + ["--slots=1", f"y|y1={y1}", f"z|z1={z1}"], capture_output=True, text=True,
                       cwd=ROOT)
    # one slot: y1 runs alone and never sees z1; z1 runs after it and finds y1's mark
    assert p.returncode == 1
    assert {n: r["status"] for n, r in _report(p.stdout).items()} == {"y|y1": "FAIL", "z|z1": "ok"}


@pytest.mark.parametrize("arg", ["--slots=0", "--slots=two", "--slots"])
def test_bad_slots_exit_2_with_one_line(arg):
    p = subprocess.run(STEPS + [arg] + (["a=true"] if arg != "--slots" else []), capture_output=True,
                       text=True, cwd=ROOT)
    assert p.returncode == 2 and p.stdout == ""
    assert len(p.stderr.strip().splitlines()) == 1 and p.stderr.startswith(("--slots:", "steps:"))


# ------------------------------------------------------------------ what the report says

def test_report_gives_each_steps_cpu_and_its_name_in_the_environment(tmp_path):
    """A step that computes has CPU time near its wall time, one that sleeps has almost
    none (the column is the step's own processes, not the machine's); each step sees its
    own name in EVAS_STEP (runs.log names it)."""
    burn = f"{sys.executable} -c 'import time; t=time.process_time(); exec(\"while time.process_time()-t<3: pass\")'"
    p = subprocess.run(STEPS + [f"burn={burn}", "rest=sleep 3", f"x|named=echo $EVAS_STEP > {tmp_path}/n"],
                       capture_output=True, text=True, cwd=ROOT)
    rows = _report(p.stdout)
    # minutes with one decimal: 3 s of CPU reads 0.1 (0.05 rounds either way), sleep 0.0
    assert rows["burn"]["cpu"] >= 0.05 and rows["rest"]["cpu"] == 0.0
    assert "cpu" in p.stdout[p.stdout.index("time report"):].splitlines()[0].lower()
    assert (tmp_path / "n").read_text().strip() == "named"
    total = [l for l in p.stdout.splitlines() if l.startswith("total")][0].split()
    assert float(total[3]) == pytest.approx(sum(r["cpu"] for r in rows.values()), abs=0.15)


def test_runs_log_names_the_step(tmp_path, monkeypatch):
    monkeypatch.setattr(sim, "BUILD", tmp_path)
    monkeypatch.setenv("EVAS_STEP", "check sh")
    sim._account("t_tag", "tt", 3, 1.5)
    monkeypatch.delenv("EVAS_STEP")
    sim._account("t_tag", "slow", 1, 0.5)
    lines = (tmp_path / "sim" / sim.RUNS_LOG).read_text().splitlines()
    assert [l.split()[1:] for l in lines] == [["t_tag", "tt", "3", "1.500", "check_sh"],
                                              ["t_tag", "slow", "1", "0.500", "-"]]
    n, pts, secs = sim.runs_since(0)
    assert (n, pts, secs) == (2, 4, 2.0)


# ------------------------------------------------------------------ make test's steps

def _make_steps() -> list[str]:
    p = subprocess.run(["make", "-s", "steps", "JOBS=2"], capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 0, p.stderr
    return [l.split("=", 1)[0] for l in p.stdout.splitlines() if l.strip()]


def test_make_test_runs_every_step_it_ran_before_issue_45():
    """Nothing dropped: the check of every block, the second measurements of every paired
    block, every sizing example, both sign-offs, the faults, the DRC cases, the tests, then the four steps
    over the whole table; the section first and alone (the sign-off reads what it kept),
    the tests after every other step (they read what the steps wrote)."""
    names = _make_steps()
    bare = [n.rpartition("|")[2] for n in names]
    mk = (ROOT / "Makefile").read_text()
    blocks = re.search(r"^CHECK_BLOCKS \?= (.+)$", mk, re.M).group(1).split()
    pairs = re.search(r"^PAIR_BLOCKS\s*:= (.+)$", mk, re.M).group(1).split()
    sizes = [Path(s).stem for s in re.search(r"^SIZE_EXAMPLES \?= (.+)$", mk, re.M).group(1).split()]
    want = ({"range case", "signoff biquad", "signoff biquad_top", "faults", "tests", "limits case",
             "datasheets", "reports held", "readme figures", "drc case", "drc planted"} | {f"check {b}" for b in blocks}
            | {f"pairs {b}" for b in pairs} | {f"size {s}" for s in sizes})
    assert set(bare) == want and len(bare) == len(want)
    assert names[:3] == ["range case", "check mirror", "check biquad"]
    assert names[-5:] == ["tests", "limits case", "datasheets", "reports held", "readme figures"]
    lanes = {}
    for n in names:
        if "|" in n:
            ln, _, step = n.partition("|")
            lanes.setdefault(ln, []).append(step)
    # a block's pairs after its check, in its lane; the section's pairs before its sign-off,
    # which draws again the layout they read
    for b in set(pairs) - {"biquad"}:
        assert lanes[b] == [f"check {b}", f"pairs {b}"]
    assert lanes["biquad"] == ["pairs biquad", "signoff biquad", "signoff biquad_top"]
    assert lanes["drc"] == ["drc case", "drc planted"]     # issue 58: the DRC gate on known answers
    assert re.search(r"^STEP_SLOTS\s*\?= 2$", mk, re.M)
    assert re.search(r"^\t\$\(EVAS_PY\) -m evas.steps --slots \$\(STEP_SLOTS\) \$\(TEST_STEPS\)$", mk, re.M)


# ------------------------------------------------------------------ cold operating points

NET = """* cold op probe: a diode-connected lv NMOS pair fed from a current source
{libs}
VDD vdd 0 1.2
I1 vdd a 10u
XM1 a a 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
I2 vdd b 10u
XM2 b b 0 0 sg13_lv_nmos w=1u l=1u ng=1 m=1
.end
"""


def _net():
    return NET.format(libs=sim.lib_lines(corners.get("tt")))


def test_cold_op_goes_to_source_stepping_first(tmp_path, monkeypatch):
    """The warm start's own op: source stepping first (the option after `reset`, which
    drops options set before it), one ngspice run, the node voltages returned."""
    monkeypatch.setattr(sim, "BUILD", tmp_path)
    lines = sim._solve_nodesets(corners.get("tt"), _net(), "t_cold", "k" * 40, 120)
    v = dict(re.findall(r"\.nodeset v\((\w+)\)=(\S+)", lines))
    assert set(v) >= {"a", "b", "vdd"} and 0.3 < float(v["a"]) < 1.0
    assert float(v["a"]) == pytest.approx(float(v["b"]), abs=1e-6)
    wd = next((tmp_path / "sim" / "t_cold").iterdir())
    deck = (wd / "deck.cir").read_text()
    assert deck.index("reset") < deck.index(sim.COLD_OP) < deck.index("\nop\n")
    assert "again, the standard way" not in (wd / "ngspice.log").read_text()
    assert len((tmp_path / "sim" / sim.RUNS_LOG).read_text().splitlines()) == 1


def test_cold_op_that_fails_is_solved_the_standard_way(tmp_path, monkeypatch):
    """Where the first try gives no op (here it quits before its op),
    the same deck runs again the standard way and its op is returned; where both fail (no
    op exists), no nodesets (the batch runs cold), never a stale or partial set."""
    monkeypatch.setattr(sim, "BUILD", tmp_path)
    monkeypatch.setattr(sim, "COLD_TRIES", ("quit", ""))      # a first try that writes no op
    lines = sim._solve_nodesets(corners.get("tt"), _net(), "t_cold2", "c" * 40, 120)
    assert ".nodeset v(a)=" in lines
    wd = next((tmp_path / "sim" / "t_cold2").iterdir())
    assert "again, the standard way" in (wd / "ngspice.log").read_text()
    assert len((tmp_path / "sim" / sim.RUNS_LOG).read_text().splitlines()) == 2
    # two ideal sources in parallel at different values: no op either way
    bad = _net().replace(".end", "V2 vdd 0 1.1\n.end")
    assert sim._solve_nodesets(corners.get("tt"), bad, "t_cold3", "d" * 40, 120) == ""


def test_plain_pair_states_that_fail_cold_are_run_again_the_standard_way(monkeypatch):
    """biquad_pairs.run_plain: every state cold first; the states that fail so (and only
    they) are run again with ITERATION_LIMITS alone, and their results replace the errors;
    a state that fails both stays an error (a failed pair)."""
    calls = []

    def fake(corner, d, libs, states, tag, cold_op):
        calls.append((sorted(states), tag, cold_op))
        if cold_op:
            return {n: ({"error": "cold failed"} if n in ("b", "c") else {"f0lp": 1.0}) for n in states}
        return {n: ({"f0lp": 2.0} if n == "b" else {"error": "std failed"}) for n in states}
    monkeypatch.setattr(biquad_pairs, "_run_plain", fake)
    got = biquad_pairs.run_plain(corners.get("tt"), {}, [], {"a": {}, "b": {}, "c": {}}, "bp")
    assert got == {"a": {"f0lp": 1.0}, "b": {"f0lp": 2.0}, "c": {"error": "std failed"}}
    assert calls == [(["a", "b", "c"], "bp", sim.COLD_OP), (["b", "c"], "bp_std", "")]
    calls.clear()
    monkeypatch.setattr(biquad_pairs, "_run_plain",
                        lambda c, d, l, s, t, o: calls.append(o) or {n: {"f0lp": 1.0} for n in s})
    biquad_pairs.run_plain(corners.get("tt"), {}, [], {"a": {}}, "bp")
    assert calls == [sim.COLD_OP]


def test_plain_pairs_deck_sets_the_cold_op_after_its_limits():
    """pairs_plain.cir.j2 has no reset, so the option set once holds for every state."""
    t = (ROOT / "tests" / "cases" / "biquad" / "pairs_plain.cir.j2").read_text()
    assert t.index("{{ iteration_limits }}") < t.index("{{ cold_op }}") < t.index("ac dec 40")
    assert not re.search(r"^reset", t.split(".control", 1)[1], re.M)


def test_a_foreign_conveyors_run_writes_libraries_of_its_own(monkeypatch):
    """biquad.run with eccii_override writes under biquad_ok_override, never under the
    plain run's biquad_ok (a test's behavioural conveyor would land beneath a check)."""
    seen = []

    class Stop(Exception):
        pass

    def fake(d, tag, **kw):
        seen.append(tag)
        raise Stop
    monkeypatch.setattr(biquad, "write_all_libs", fake)
    for ov, want in ((None, "biquad_ok"), (ROOT / "tests" / "cases" / "biquad" / "eccii_behavioural_tb.lib",
                                          "biquad_ok_override")):
        with pytest.raises(Stop):
            biquad.run([corners.get("tt")], "short", eccii_override=ov)
    assert seen == ["biquad_ok", "biquad_ok_override"]


def test_video4_op_snapshot_is_cold_first_then_the_standard_way(tmp_path, monkeypatch):
    """video4.op_snapshot: each corner's op by source stepping first; a corner whose first
    try fails runs again without it, and its .nodeset file comes from that second op; a
    corner that fails both has none (its benches run cold)."""
    from evas.blocks import video4
    monkeypatch.setattr(sim, "BUILD", tmp_path)
    calls = []

    def fake(c, net, points, an, tag, **kw):
        cmd = an[0].cmd
        cold = sim.COLD_OP in cmd
        calls.append((c.name, cold))
        ok = {"tt": cold, "slow": not cold, "fast": False}[c.name]
        if ok:
            raw = Path(cmd.split("write ", 1)[1].strip())
            raw.write_text("No. Variables: 1\nVariables:\n\t0\tv(a)\tvoltage\nValues:\n 0\t0.5\n")
        pt = sim.PointResult(index=0, params={}, ok=ok, error="" if ok else "no op")
        return sim.BatchResult(corner=c, points=[pt], wall=0.0, log="", deck=tmp_path / "deck.cir")
    monkeypatch.setattr(video4, "_net", lambda d, libs, nodesets=None: (lambda c: f"* {c.name}\n.end\n"))
    monkeypatch.setattr(sim, "run_batch", fake)
    lib = tmp_path / "x.lib"
    lib.write_text("* lib\n")
    out = video4.op_snapshot([corners.get(n) for n in ("tt", "slow", "fast")], {}, [lib], "t_snap")
    assert sorted(out) == ["slow", "tt"]
    # the corners run side by side: each corner's tries in order, cold first
    assert sorted(calls) == sorted([("tt", True), ("slow", True), ("slow", False), ("fast", True),
                                    ("fast", False)])
    for n in ("slow", "fast"):
        assert [x for x in calls if x[0] == n] == [(n, True), (n, False)]
    assert all(".nodeset v(a)=0.5" in p.read_text() for p in out.values())


def test_plans_drawn_side_by_side_each_read_libraries_of_their_own(tmp_path):
    """cells/biquad/plan.py run six at a time (as `make faults` draws its layout faults):
    every one succeeds and names a library folder of its own (one shared folder let a
    plan read another's half-written bias.lib: KeyError 'biasgen'), the plans agree but
    for those names, each writes its netlist beside its plan (the committed schematics, the
    LVS's, equal to it, are left as they were)."""
    import json
    plan = ROOT / "cells" / "biquad" / "plan.py"
    cdls = {p: p.read_bytes() for p in (ROOT / "cells" / "biquad").glob("*.cdl")}
    procs = [subprocess.Popen([sys.executable, str(plan), "--json", str(tmp_path / f"{i}" / "plan.json")],
                              cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
             for i in range(6)]
    outs = [(p.communicate()[0], p.returncode) for p in procs]
    assert all(rc == 0 for _, rc in outs), [o[-300:] for o, rc in outs if rc]
    plans = [json.loads((tmp_path / f"{i}" / "plan.json").read_text()) for i in range(6)]
    folders = {Path(pl["libs"][0]).parent for pl in plans}
    assert len(folders) == 6 and all(all(Path(x).is_file() for x in pl["libs"]) for pl in plans)
    # each plan writes the netlist it was made from beside its plan.json (the block's
    # entry names it), never the committed LVS schematics
    for i, pl in enumerate(plans):
        assert Path(pl["block"]["cdl"]) == tmp_path / f"{i}" / "biquad_top.cdl"
        for n in ("biquad.cdl", "biquad_top.cdl"):
            assert (tmp_path / f"{i}" / n).read_bytes() == (ROOT / "cells" / "biquad" / n).read_bytes(), (i, n)
    strip = [{k: v for k, v in pl.items() if k != "libs"} for pl in plans]
    for x in strip:
        x["block"] = {k: v for k, v in x["block"].items() if k != "cdl"}
    assert all(s == strip[0] for s in strip)
    assert {p: p.read_bytes() for p in cdls} == cdls
