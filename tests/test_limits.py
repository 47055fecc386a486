"""The spec table: every brief row present, brief figure beside each limit, and the lock
(specs/limits.lock) refusing a changed limit whatever reason is written beside it. The
table is held against a temporary lock written by `init` from it (tests/test_lock.py has
the lock's own tests)."""
import shutil

import pytest
import yaml

from evas import limits

BRIEF_ROWS = [  # (block, parameter) that carry the brief's starting spec
    ("eccii", "supply_current"), ("eccii", "gain_err_k0p5"), ("eccii", "gain_err_k1"),
    ("eccii", "gain_err_k2"), ("biquad", "f0"), ("biquad", "f0_tune_min"),
    ("biquad", "f0_tune_max"), ("biquad", "thd"), ("sh", "sfdr"), ("sh", "noise"),
    ("biquad", "area"), ("eccii", "mirror_n"),
]


@pytest.fixture(autouse=True)
def locked_copy(tmp_path, monkeypatch):
    """A temporary copy of limits.yaml and a lock written by `init` from it."""
    f = tmp_path / "limits.yaml"
    shutil.copy(limits.LIMITS, f)
    monkeypatch.setattr(limits, "LIMITS", f)
    monkeypatch.setattr(limits, "LOCK", tmp_path / "limits.lock")
    limits.load.cache_clear()
    assert limits.main(["init"]) == 0
    yield f
    limits.load.cache_clear()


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


def _copy(mutate):
    d = yaml.safe_load(limits.LIMITS.read_text())
    mutate(d)
    limits.LIMITS.write_text(yaml.safe_dump(d))
    limits.load.cache_clear()


def _sfdr_min(value):
    def put(d):
        for r in d["rows"]:
            if (r["block"], r["parameter"]) == ("sh", "sfdr"):
                r["min"] = value
    return put


def test_changed_limit_refused_without_reason():
    _copy(_sfdr_min(50.0))
    with pytest.raises(limits.LimitsError, match=r"^sh\.sfdr: min loosened \(60\.0 -> 50\.0\)"):
        limits.load()


def test_changed_limit_refused_even_with_written_reason():
    """`revisions:` is history only: a long engineering reason lets no loosening through."""
    def loosen(d):
        _sfdr_min(58.0)(d)
        d["revisions"] = (d.get("revisions") or []) + [
            {"block": "sh", "parameter": "sfdr", "kind": "limit",
             "reason": "hand analysis of the kT/C floor at 85 C shows 58 dB is the honest floor"}]
    _copy(loosen)
    with pytest.raises(limits.LimitsError) as e:
        limits.load()
    assert str(e.value) == "sh.sfdr: min loosened (60.0 -> 58.0); a locked limit is never loosened"
    assert limits.read_lock()["sh.sfdr"]["min"] == 60.0


def test_removed_row_refused():
    def drop(d):
        d["rows"] = [r for r in d["rows"] if r["parameter"] != "thd" or r["block"] != "biquad"]
    _copy(drop)
    with pytest.raises(limits.LimitsError, match=r"^biquad\.thd: locked row deleted from .*never deleted$"):
        limits.load()


def test_limit_pass_fail_and_nan():
    r = limits.load()[("eccii", "supply_current")]
    assert r.passes(100.0) and not r.passes(251.0) and not r.passes(float("nan"))
