"""Batched ngspice runner and checker on the mirror bench (real ngspice runs)."""
import csv
import math
from pathlib import Path

import pytest

from evas import ROOT, check, corners, sim

pytestmark = pytest.mark.spice


def _net(c, **kw):
    p = dict(ratio=2, iref=10e-6, vout=0.45, w=4e-6, l=2e-6)
    p.update(kw)
    return sim.render("mirror/bench.cir.j2", corner=c, corner_libs=sim.lib_lines(c), **p)


class _CountNgspice:
    """Wraps subprocess.Popen (which subprocess.run and check_output start through) and
    counts the ngspice processes launched, with their run folders (evas.sim names every
    run folder after its corner)."""

    def __init__(self, monkeypatch):
        import subprocess
        import threading
        self.calls = []
        self._lock = threading.Lock()
        monkeypatch.setattr(subprocess, "Popen", self._wrap(subprocess.Popen))

    def _wrap(self, orig):
        def popen(args, *a, **kw):
            argv = str(args).split() if isinstance(args, str) else [str(x) for x in args]
            if argv and Path(argv[0]).name.startswith("ngspice"):
                with self._lock:
                    self.calls.append(str(kw.get("cwd", "")))
            return orig(args, *a, **kw)
        return popen


def test_batch_one_process_many_points(monkeypatch):
    """run_batch: one ngspice process for all points of a corner; run_corners over three
    corners: exactly three processes, one per corner (counted at process launch)."""
    count = _CountNgspice(monkeypatch)
    c = corners.get("tt")
    pts = [{"iref": i * 1e-6} for i in (5, 10, 20)]
    r = sim.run_batch(c, _net(c), pts, [sim.Analysis("op", ["i(vmeas)"], "op")], "t_batch")
    assert all(p.ok for p in r.points)
    iout = [abs(p["op"]["i(vmeas)"][0]) for p in r.points]
    for p, i in zip(pts, iout):
        assert i / p["iref"] == pytest.approx(2.0, rel=0.1)
    assert len(count.calls) == 1, count.calls
    assert r.log.count("ngspice-45 done") <= 1
    count.calls.clear()
    three = corners.form("short")
    assert len(three) == 3
    res = sim.run_corners(three, _net, pts, [sim.Analysis("op", ["i(vmeas)"], "op")], "t_batch3")
    assert set(res) == {k.name for k in three}
    assert all(p.ok for b in res.values() for p in b.points) and all(len(b.points) == 3 for b in res.values())
    assert len(count.calls) == 3, count.calls
    assert sorted(Path(cwd).name.split("_")[0] for cwd in count.calls) == sorted(k.name for k in three)


def test_failed_point_is_reported_not_passed():
    c = corners.get("tt")
    # an analysis ngspice refuses (sweeping an unknown source) -> failed point
    r = sim.run_batch(c, _net(c), [{"iref": 1e-5}, {"iref": 2e-5}],
                      [sim.Analysis("dc vnope 0 1 0.1", ["i(vmeas)"], "dc")], "t_fail")
    assert r.points and not any(p.ok for p in r.points)
    # a hung simulator (absurd time step) is cut by the timeout: a failed point, no exception
    r2 = sim.run_batch(c, _net(c), [{"iref": 1e-5}], [sim.Analysis("op", ["i(vmeas)"], "op"),
                                                     sim.Analysis("tran 1e-15 1u 0 1e-16", ["i(vmeas)"], "bad")],
                       "t_fail2", timeout=3)
    assert not r2.points[0].ok and "timed out" in r2.log


def test_corners_change_results():
    res = sim.run_corners(corners.form("short"), _net, [{"iref": 1e-5}],
                          [sim.Analysis("op", ["v(d)"], "op")], "t_corners")
    v = {k: b.points[0]["op"]["v(d)"][0] for k, b in res.items()}
    assert set(v) == {"tt", "slow", "fast"}
    assert v["slow"] > v["tt"] > v["fast"]


def test_mc_seeds_reproducible_and_vary():
    c = corners.mc_corner()
    r = sim.run_batch(c, _net(c), [{"iref": 1e-5}] * 3, [sim.Analysis("op", ["i(vmeas)"], "op")],
                      "t_mc", seeds=[7, 8, 7])
    i = [p["op"]["i(vmeas)"][0] for p in r.points]
    assert i[0] == i[2] and i[0] != i[1]


def test_alter_points_keep_the_draw_and_change_the_bias():
    """A point that carries `_alter` with the same parameters and seed as the one before it
    is not reloaded: it keeps that mismatch draw (the same instance) and only the altered
    values change. Here the output voltage is altered: seed 7 at 0.45 V, at 0.6 V by alter
    and then back at 0.45 V by alter reads the plain seed-7 point again, and differs from
    seed 8 -- so the draw was kept and no new one was made."""
    c = corners.mc_corner()
    pts = [{"iref": 1e-5}, {"iref": 1e-5, "_alter": {"vout": "dc=0.6"}},
           {"iref": 1e-5, "_alter": {"vout": "dc=0.45"}}, {"iref": 1e-5}]
    ctl = sim.control_block(pts, [sim.Analysis("op", ["i(vmeas)"], "op")], Path("x"), [7, 7, 7, 8],
                            {"iref": "1e-5"})
    assert ctl.count("reset") == 2 and "alter vout dc=0.6" in ctl
    r = sim.run_batch(c, _net(c), pts, [sim.Analysis("op", ["i(vmeas)"], "op")], "t_alter", seeds=[7, 7, 7, 8])
    i = [p["op"]["i(vmeas)"][0] for p in r.points]
    assert i[2] == pytest.approx(i[0], rel=1e-6) and i[1] != pytest.approx(i[0], rel=1e-3)
    assert i[3] != pytest.approx(i[0], rel=1e-4)


def test_checker_mirror_rows_and_fault():
    rows, _ = check.run_block("mirror", "short")
    assert {r["corner"] for r in rows} == {"tt", "slow", "fast"}
    assert all(r["status"] == "pass" for r in rows), rows
    for r in rows:
        assert r["measured"] and not math.isnan(float(r["measured"]))
    # the checker's own fault (tests/faults/mirror_halved.patch) in a copy of the product:
    # the copy's checker must fail the ratio at every corner, the rest of its table passing
    from evas import faults
    tree = faults.plant("mirror_halved", ROOT / "build" / "test_runner" / "mirror_halved")
    p = faults.in_copy(tree, ["-m", "evas.cli", "check", "--block", "mirror", "--form", "short"])
    assert p.returncode == 1, p.stdout + p.stderr
    bad = list(csv.DictReader(open(tree / "reports" / "spec_table.csv")))
    ratio = {r["corner"]: r for r in bad if r["block"] == "mirror" and r["parameter"] == "mirror_ratio"}
    assert sorted(ratio) == ["fast", "slow", "tt"]
    assert all(r["status"] == "fail" and abs(float(r["measured"]) - 1.0) < 0.05 for r in ratio.values()), ratio
    assert not (ROOT / "evas" / "blocks" / "mirror.py").read_text().count("ratio\"] = 1")


def test_warm_start_seeds_nodesets_and_keeps_the_solution():
    """A deck marked `* EVAS: warm-start` gets .nodeset lines from one solved op; the
    batch then solves to the same operating points as the cold deck."""
    c = corners.get("tt")
    net = _net(c)
    ns = sim.nodesets(c, net, "t_warm_ns")
    assert ns.count(".nodeset v(") >= 2 and "v(d)=" in ns
    pts = [{"iref": i * 1e-6} for i in (5, 10, 20)]
    an = [sim.Analysis("op", ["i(vmeas)", "v(d)"], "op")]
    cold = sim.run_batch(c, net, pts, an, "t_warm_cold")
    warm = sim.run_batch(c, "* EVAS: warm-start\n" + net, pts, an, "t_warm_warm")
    assert ".nodeset" in warm.deck.read_text() and ".nodeset" not in cold.deck.read_text()
    for a, b in zip(cold.points, warm.points):
        assert a.ok and b.ok
        assert b["op"]["i(vmeas)"][0] == pytest.approx(a["op"]["i(vmeas)"][0], rel=1e-4)
        assert b["op"]["v(d)"][0] == pytest.approx(a["op"]["v(d)"][0], abs=1e-5)
