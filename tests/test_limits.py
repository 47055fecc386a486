"""The spec table: every brief row present, brief figure beside each limit, and the
milestone-1 lock refusing an unexplained change."""
import yaml
import pytest

from evas import limits

BRIEF_ROWS = [  # (block, parameter) that carry the brief's starting spec
    ("eccii", "supply_current"), ("eccii", "gain_err_k0p5"), ("eccii", "gain_err_k1"),
    ("eccii", "gain_err_k2"), ("biquad", "f0"), ("biquad", "f0_tune_min"),
    ("biquad", "f0_tune_max"), ("biquad", "thd"), ("sh", "sfdr"), ("sh", "noise"),
    ("biquad", "area"), ("eccii", "mirror_n"),
]


def test_every_brief_row_present_with_brief_figure():
    rows = limits.load()
    for key in BRIEF_ROWS:
        assert key in rows, key
        assert rows[key].brief not in ("", "-"), key
    assert "250" in rows[("eccii", "supply_current")].brief
    assert "0.25 mm2" in rows[("biquad", "area")].brief
    assert "60 dB" in rows[("sh", "sfdr")].brief
    assert rows[("eccii", "supply_current")].max <= 250.0
    assert rows[("sh", "sfdr")].min >= 60.0


def _copy(tmp_path, monkeypatch, mutate):
    d = yaml.safe_load(limits.LIMITS.read_text())
    mutate(d)
    f = tmp_path / "limits.yaml"
    f.write_text(yaml.safe_dump(d))
    monkeypatch.setattr(limits, "LIMITS", f)
    limits.load.cache_clear()


def test_changed_limit_refused_without_reason(tmp_path, monkeypatch):
    def loosen(d):
        for r in d["rows"]:
            if r["parameter"] == "sfdr":
                r["min"] = 50.0
    _copy(tmp_path, monkeypatch, loosen)
    with pytest.raises(limits.LimitsError, match="sh.sfdr"):
        limits.load()
    limits.load.cache_clear()


def test_changed_limit_accepted_with_written_reason(tmp_path, monkeypatch):
    def loosen(d):
        for r in d["rows"]:
            if r["parameter"] == "sfdr":
                r["min"] = 58.0
        d["revisions"] = (d.get("revisions") or []) + [{"block": "sh", "parameter": "sfdr",
                           "reason": "hand analysis of the kT/C floor at 85 C shows ..."}]
    _copy(tmp_path, monkeypatch, loosen)
    assert limits.load()[("sh", "sfdr")].min == 58.0
    limits.load.cache_clear()


def test_removed_row_refused(tmp_path, monkeypatch):
    def drop(d):
        d["rows"] = [r for r in d["rows"] if r["parameter"] != "thd" or r["block"] != "biquad"]
    _copy(tmp_path, monkeypatch, drop)
    with pytest.raises(limits.LimitsError, match="biquad.thd"):
        limits.load()
    limits.load.cache_clear()


def test_limit_pass_fail_and_nan():
    r = limits.load()[("eccii", "supply_current")]
    assert r.passes(100.0) and not r.passes(251.0) and not r.passes(float("nan"))
