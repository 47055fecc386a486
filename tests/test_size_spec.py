"""`evas size` / `evas check --spec` for a user's spec (issue 20): the spec's own design,
limits and report folder; the worked examples' table untouched; a failed acceptance
marked failed; strict JSON from `evas hand --json`."""
from __future__ import annotations

import csv
import json
import math
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from evas import ROOT, active, analysis, check, limits, spec as specmod

EXAMPLE = ROOT / "specs" / "examples" / "lp_500k.yaml"
WORKED = ROOT / "specs" / "biquad_1mhz.yaml"


def _spec_file(tmp_path, name="bp_250k", **over) -> Path:
    d = yaml.safe_load(EXAMPLE.read_text())
    d["name"] = name
    for k, v in over.items():
        cur = d
        *head, last = k.split(".")
        for h in head:
            cur = cur[h]
        cur[last] = v
    p = tmp_path / f"{name}.yaml"
    p.write_text(yaml.safe_dump(d))
    return p


def _strict(text):
    def bad(c):
        raise ValueError(f"not JSON: {c}")
    return json.loads(text, parse_constant=bad)


def test_hand_json_is_strict_json():
    """An open resistor (R4, R6 of an LP-only section) is null, never Infinity."""
    p = subprocess.run([sys.executable, "-m", "evas.cli", "hand", str(EXAMPLE), "--json"],
                       cwd=ROOT, capture_output=True, text=True)
    assert p.returncode == 0, p.stderr
    d = _strict(p.stdout)
    assert d["section"]["R"]["R4"] is None and d["section"]["R"]["R6"] is None
    assert d["section"]["R"]["R1"] > 0


def test_ia_rule_and_its_measured_floor():
    """IA from Q f0_max, held inside the measured 20 uA floor and ceiling: the worked section
    keeps exactly 20 uA; a 500 kHz section too (at 11 and 15 uA its rows failed, see
    evas/analysis.py); R and C follow from IA."""
    w = specmod.load(WORKED)
    assert analysis.ia_for(w.section.q, w.tuning.f0_max) == analysis.IA
    e = specmod.load(EXAMPLE)
    ia = analysis.ia_for(e.section.q, e.tuning.f0_max)
    assert ia == analysis.IA_MIN == pytest.approx(20e-6)
    assert analysis.ia_for(5.0, 5e6) == analysis.IA_MAX
    el = analysis.section_elements(e.section.f0, e.section.q, {"lp": 1.0}, "lp", ia=ia)
    R = el["R"]["R1"]
    assert R == pytest.approx(0.15 / (0.5 * ia))
    assert el["C"]["C1"] == pytest.approx(1 / (2 * math.pi * 500e3 * R))


def test_active_spec_paths(tmp_path, monkeypatch):
    monkeypatch.setenv("EVAS_REPORTS_DIR", str(tmp_path / "rep"))
    monkeypatch.delenv(active.ENV, raising=False)
    assert active.user_spec() is None
    assert active.spec_table_path() == tmp_path / "rep" / "spec_table.csv"
    with active.use(EXAMPLE) as s:
        assert s.name == "lp_500k"
        assert active.user_spec() is not None
        assert active.spec_table_path() == tmp_path / "rep" / "lp_500k" / "spec_table.csv"
        assert active.reports_dir("biquad") == tmp_path / "rep" / "lp_500k"
        assert active.reports_dir("sh") == tmp_path / "rep" / "sh"       # another block
        assert active.spec_for("biquad").name == "lp_500k"
        assert active.spec_for("sh").name == "sh_20msps"
        assert active.build_tag() == "_lp_500k"
    assert active.user_spec() is None
    with active.use(WORKED):
        # the worked example keeps its fixed table and folders
        assert active.user_spec() is None
        assert active.spec_table_path() == tmp_path / "rep" / "spec_table.csv"


def test_user_table_never_touches_worked_table(tmp_path, monkeypatch):
    """Rows checked for a user's spec go to reports/<spec>/spec_table.csv with that spec's
    limits; reports/spec_table.csv keeps its bytes."""
    monkeypatch.setenv("EVAS_REPORTS_DIR", str(tmp_path))
    monkeypatch.setattr(check, "REPORTS", tmp_path)
    worked = tmp_path / "spec_table.csv"
    worked.write_text("block,parameter,corner,brief,limit,measured,unit,status\n"
                      "biquad,f0,tt,f0 is 1 MHz,0.98 .. 1.02 MHz,1.0,MHz,pass\n")
    before = worked.read_bytes()
    with active.use(EXAMPLE):
        from evas.blocks import Measurement
        rows = check.table("biquad", [Measurement("biquad", "f0", "tt", 0.5, "MHz")], "short")
        path = check.write(rows, ["biquad"])
    assert path == tmp_path / "lp_500k" / "spec_table.csv"
    assert worked.read_bytes() == before
    got = {(r["parameter"], r["corner"]): r for r in csv.DictReader(open(path))}
    f0 = got[("f0", "tt")]
    assert f0["status"] == "pass", f0           # 0.5 MHz against the spec's own 0.49 .. 0.51
    assert f0["limit"].startswith("0.49 .. 0.51")
    assert got[("area", "tt")]["limit"] == "<= 0.5 mm2"
    # rows of outputs the spec leaves unused are not in its table
    assert ("bp_gain", "tt") not in got and ("hp_gain", "tt") not in got
    assert ("notch_depth", "tt") not in got
    # every other row is there and fails as not measured (nothing silently passes)
    assert got[("q", "tt")]["status"] == "fail"


@pytest.mark.spice
def test_failed_acceptance_is_marked(tmp_path, monkeypatch):
    """A sizing whose table fails is written with status failed and its failing rows."""
    from evas import size as sizemod
    monkeypatch.setenv("EVAS_REPORTS_DIR", str(tmp_path))
    monkeypatch.setattr(check, "REPORTS", tmp_path)
    bad = [dict(block="biquad", parameter="q", corner="tt", brief="", limit="0.636 .. 0.778",
                measured="0.9", unit="", status="fail", _note="planted", _held=None)]
    monkeypatch.setattr(sizemod, "_accept", lambda *a, **k: ("0 pass, 1 fail", bad))
    monkeypatch.setattr(sizemod, "_netlist", lambda *a, **k: None)
    from evas import optimize
    monkeypatch.setattr(optimize, "refine", lambda spec, d: dict(d, ranked=[]))
    p = _spec_file(tmp_path, "bp_check", **{"section.response": "bp", "section.gains": {"bp": 1.0}})
    s = specmod.load(p)
    with active.use(p):
        rc = sizemod.size(s, str(p))
    assert rc == 1
    y = yaml.safe_load((tmp_path / "bp_check" / "sizing.yaml").read_text())
    assert y["status"] == "failed"
    assert any(f.startswith("q @tt: 0.9") for f in y["failing"])
    md = (tmp_path / "bp_check" / "sizing.md").read_text()
    assert "**failed**" in md and "q @tt" in md
    # the element table lists what the netlist holds, phase-lead elements included
    assert {"RC1", "RC2"} <= set(y["R_ohm"]) and "R6" in y["R_ohm"] and "R8" not in y["R_ohm"]


@pytest.mark.parametrize("name", ["biquad", "sh", "biquad_1mhz", "a b", "../up"])
def test_reserved_or_bad_names_exit_2(tmp_path, name):
    p = _spec_file(tmp_path, "x")
    d = yaml.safe_load(p.read_text())
    d["name"] = name
    p.write_text(yaml.safe_dump(d))
    r = subprocess.run([sys.executable, "-m", "evas.cli", "size", str(p), "--first-cut"],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 2, r.stdout + r.stderr
    assert r.stderr.strip().startswith("name:") and len(r.stderr.strip().splitlines()) == 1
