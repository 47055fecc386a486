"""The spec table: every brief row present, brief figure beside each limit, and the lock
(specs/limits.lock) refusing a changed limit whatever reason is written beside it. The
table is held against a temporary lock written by `init` from it (tests/test_lock.py has
the lock's own tests)."""
import math
import shutil

import pytest
import yaml

from evas import limits

# The brief's starting spec, typed here from the brief (not read from limits.yaml):
# (block, parameter) -> (the brief's figure, its unit, which way the limit must hold it).
# "each conveyor draws at most 250 uA"; "k ... with gain error within 5%" (k = 0.5, 1, 2);
# "the output mirror keeps n = 2"; "f0 is 1 MHz, tunable from 0.707 to 1.41 MHz";
# "THD stays below 2%"; "SFDR of at least 60 dB"; "fits in 0.25 mm2"; "a 1 pF hold, which
# gives 64 uV rms kT/C noise".
BRIEF_FIGURES = {
    ("eccii", "supply_current"): (250.0, "uA", "max"),
    ("eccii", "gain_err_k0p5"): (5.0, "%", "max"),
    ("eccii", "gain_err_k1"): (5.0, "%", "max"),
    ("eccii", "gain_err_k2"): (5.0, "%", "max"),
    ("eccii", "mirror_n"): (2.0, "", "inside"),
    ("biquad", "f0"): (1.0, "MHz", "inside"),
    ("biquad", "f0_tune_min"): (0.707, "MHz", "max"),
    ("biquad", "f0_tune_max"): (1.41, "MHz", "min"),
    ("biquad", "thd"): (2.0, "%", "max"),
    ("sh", "sfdr"): (60.0, "dB", "min"),
    ("sh", "noise"): (64.0, "uV", "max"),
    ("biquad", "area"): (0.25, "mm2", "max"),
}
BRIEF_ROWS = list(BRIEF_FIGURES)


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
    """Each of the brief's figures has its row, in the brief's unit, with a limit at least
    as strict as the brief's figure (a max at or under it, a min at or over it, a window
    around it), and the brief's words beside the limit."""
    rows = limits.load()
    for key, (fig, unit, how) in BRIEF_FIGURES.items():
        assert key in rows, key
        r = rows[key]
        assert r.brief not in ("", "-"), key
        assert r.unit == unit, (key, r.unit)
        if how == "max":
            assert r.max is not None and r.max <= fig, (key, r.max)
        elif how == "min":
            assert r.min is not None and r.min >= fig, (key, r.min)
        else:
            assert r.min <= fig <= r.max and r.passes(fig), (key, r.min, r.max)
        assert f"{fig:g}" in r.brief, (key, r.brief)     # the brief's figure printed beside it


def test_sh_noise_limit_is_the_brief_kt_over_c():
    """The brief's 64 uV is kT/C of 1 pF at 27 C, by hand: kT = 1.380649e-23 x 300.15 K =
    4.1440e-21 J; kT/C = 4.1440e-9 V^2; sqrt = 64.37 uV. The row's limit is that figure
    as the brief prints it (64 uV), not a looser one."""
    kt_c_uV = math.sqrt(1.380649e-23 * 300.15 / 1e-12) * 1e6
    assert kt_c_uV == pytest.approx(64.37, abs=0.01)
    r = limits.load()[("sh", "noise")]
    assert r.max == 64.0 and round(kt_c_uV) == r.max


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
    """eccii.supply_current <= 250 uA: inclusive at 250, one table step over fails; NaN,
    None and infinity are no measurement."""
    r = limits.load()[("eccii", "supply_current")]
    assert r.passes(100.0) and r.passes(250.0) and not r.passes(250.0025)
    assert not r.passes(float("nan")) and not r.passes(None)
    assert not r.passes(float("inf")) and not r.passes(float("-inf"))
