"""Edge tests of EVAS's non-layout gates: each limit from each side, through the command
line where the gate has one. No simulator runs: the bench runners, the Monte Carlo
records and the trim measurements are stood in by given values.

Rules these tests hold (each decided here, from the gate's own code and docstring):

* Spec rows (evas.limits.Row.passes, read by `evas check`): inclusive. A value exactly on
  its limit passes (min <= v <= max); NaN, None and +-inf fail. So sh.vgs_max at the
  fast corner, measured 1.320 V against max 1.32 V, passes by equality, and one step of
  the table's resolution past it (6 significant digits: 1e-5 relative, 1.32001 V) fails.
  A measurement in another unit than its row fails whatever its number.
* Gaps list: a failing row passes the check only when a figure entry names its block,
  parameter and corner (or `all`); an entry none of whose covered rows fails is stale and
  fails the check; an `all` entry stands while at least one corner fails.
* Yield: `meets` is yield_pct >= the block's mc_yield min (90 %: 36/40 = 90.0 % meets,
  35/40 = 87.5 % does not); a block without an mc_yield row needs every run (40/40).
* Spec bounds (evas.spec.BOUNDS and the plain-number bounds): inclusive, no tolerance.
  Feasibility ranges (evas.feasible.RANGES): a figure within TOL = 1 % of a bound is
  accepted, exactly 1 % included; 1.1 % beyond is refused with one line `field: reason`.
* Trim codes: a 9-bit DAC, 0..511; a code at 0 or 511 is at a rail (TrimResult.rails): the
  trim fails but is judged, and the code rows (1..510) fail. The tester's trim has
  MAX_MEAS measurements; a section that needs one more ends in its best measured state,
  and that state's rows decide (here the f0 row fails).
"""
from __future__ import annotations

import copy
import csv
import math
import typing

import pytest
import yaml
from pydantic import BaseModel, BeforeValidator

from evas import check, cli, feasible, gaps, limits, spec, units, yieldmc
from evas import corners as cs
from evas.blocks import BLOCKS, IMPORT_ERRORS, Measurement, biquad, load_all
from evas.blocks import biquad_bias as bb

STEP = 1e-5      # one step of the table's resolution: measured values are printed to 6 digits


def _nominal(row: limits.Row) -> float:
    """A value well inside the row's limits."""
    if row.min is not None and row.max is not None:
        return (row.min + row.max) / 2
    if row.max is not None:
        return row.max - 0.5 * abs(row.max) if row.max else -1.0
    return row.min + 0.5 * abs(row.min) if row.min else 1.0


def _off(bound: float, direction: int, rel: float) -> float:
    """bound moved by rel (relative to |bound|) up (+1) or down (-1)."""
    return bound + direction * rel * (abs(bound) or 1.0)


# ------------------------------------------------------------------ evas check on a table
@pytest.fixture
def checker(tmp_path, monkeypatch, capsys):
    """run(block, over={(parameter, corner): (value, unit[, sim_ok])}, drop=, entries=)
    -> (exit code, {(parameter, corner): CSV row}, stdout) of `evas check --block B` with
    the block's bench runner returning the rows' nominal values and the given ones. The
    table goes to a temporary reports folder (check.REPORTS), the kept measurements to a
    temporary folder (check.MEAS_DIR), the gaps list to a temporary file (gaps.GAPS): the
    committed reports/spec_table.csv, build/check/ and specs/gaps.yaml are not touched."""
    load_all()
    monkeypatch.delenv("EVAS_SPEC", raising=False)
    monkeypatch.setattr(check, "REPORTS", tmp_path / "reports")
    # the measurements a check keeps for later tests (build/check/) must not be these
    monkeypatch.setattr(check, "MEAS_DIR", tmp_path / "build_check", raising=False)
    gfile = tmp_path / "gaps.yaml"
    monkeypatch.setattr(gaps, "GAPS", gfile)

    def run(block, over=None, drop=(), entries=(), crash=None, form="short"):
        assert block not in IMPORT_ERRORS, IMPORT_ERRORS[block]
        over = over or {}
        gfile.write_text(yaml.safe_dump({"gaps": list(entries)}, sort_keys=False))

        def runner(corners, form_, fault=None):
            if crash is not None:
                raise crash
            out = []
            for r in limits.rows_for(block):
                for c in check.expected_corners(r, form_):
                    if (r.parameter, c) in drop:
                        continue
                    v, u, *ok = over.get((r.parameter, c), (_nominal(r), r.unit))
                    out.append(Measurement(block, r.parameter, c, v, u, *(ok or [True])))
            return out

        monkeypatch.setitem(BLOCKS, block, runner)
        with pytest.raises(SystemExit) as e:
            cli.main(["check", "--block", block, "--form", form])
        out = capsys.readouterr().out
        table = tmp_path / "reports" / "spec_table.csv"
        assert f"spec table: {table} " in out, out          # the temporary table, not reports/
        if hasattr(check, "MEAS_DIR"):
            assert check.MEAS_DIR.is_relative_to(tmp_path)
        with open(table) as f:
            rows = {(r["parameter"], r["corner"]): r for r in csv.DictReader(f) if r["block"] == block}
        return e.value.code, rows, out

    return run


def _edges():
    """(row key, bound, where, value, status) for every bound of every row of the table:
    one step inside passes, exactly on the limit passes, one step outside fails."""
    out = []
    for row in limits.load().values():
        for bound, outward in (("min", -1), ("max", +1)):
            lim = getattr(row, bound)
            if lim is None:
                continue
            out += [(row.key, bound, "inside", _off(lim, -outward, STEP), "pass"),
                    (row.key, bound, "equal", lim, "pass"),
                    (row.key, bound, "outside", _off(lim, outward, STEP), "fail")]
    return out


EDGES = _edges()


@pytest.mark.parametrize("key,bound,where,value,status", EDGES,
                         ids=[f"{k[0]}.{k[1]}-{b}-{w}" for k, b, w, _, _ in EDGES])
def test_every_row_limit_through_evas_check(checker, key, bound, where, value, status):
    row = limits.load()[key]
    corner = check.expected_corners(row, "short")[0]
    code, rows, out = checker(row.block, {(row.parameter, corner): (value, row.unit)})
    got = rows[(row.parameter, corner)]
    assert got["status"] == status, (value, got)
    assert got["measured"] == f"{value:.6g}"
    assert all(r["status"] == "pass" for k, r in rows.items() if k != (row.parameter, corner))
    fails = [ln for ln in out.splitlines() if ln.startswith("FAIL ")]
    if status == "pass":
        assert code == 0 and fails == []
    else:
        assert code == 1
        assert fails == [f"FAIL {row.name} @{corner}: measured {value:.6g} limit "
                         f"{row.limit_text()} (brief: {row.brief})"]


def test_every_limit_is_covered_from_both_sides():
    rows = limits.load().values()
    n_bounds = sum((r.min is not None) + (r.max is not None) for r in rows)
    assert len(EDGES) == 3 * n_bounds and n_bounds >= len(rows)


@pytest.mark.parametrize("value,status", [(1.31999, "pass"), (1.32, "pass"), (1.32001, "fail")])
def test_sh_vgs_max_at_fast_on_its_limit(checker, value, status):
    """The S/H's raw worst |Vgs| at the fast corner reads 1.320 V against the kit rating
    1.32 V: the equality passes (README: a risk), one table step over fails."""
    code, rows, _ = checker("sh", {("vgs_max", "fast"): (value, "V")})
    assert rows[("vgs_max", "fast")]["status"] == status
    assert code == (0 if status == "pass" else 1)


BAD_MEASUREMENTS = [
    # (label, (value, unit[, sim_ok]), shown in the measured column)
    ("nan", (math.nan, "V"), "nan"),
    ("none", (None, "V"), "nan"),
    ("sim failed", (1.0, "V", False), "sim failed"),
    ("plus inf", (math.inf, "V"), "inf"),
    ("unit mV for V", (1.0, "mV"), "1 (unit 'mV' != 'V')"),
    ("unit v for V", (1.0, "v"), "1 (unit 'v' != 'V')"),
    ("no unit for V", (1.0, ""), "1 (unit '' != 'V')"),
]


@pytest.mark.parametrize("label,meas,shown", BAD_MEASUREMENTS, ids=[b[0] for b in BAD_MEASUREMENTS])
def test_bad_measurement_fails_its_row(checker, label, meas, shown):
    """sh.vgs_max (max 1.32 V) given 1.0: it would pass as a number, fails as given."""
    code, rows, out = checker("sh", {("vgs_max", "tt"): meas})
    assert rows[("vgs_max", "tt")]["status"] == "fail"
    assert rows[("vgs_max", "tt")]["measured"] == shown
    assert code == 1 and "FAIL sh.vgs_max @tt" in out


def test_infinity_fails_a_min_only_row(checker):
    """+inf is no measurement: it fails sh.sfdr (min 60 dB) though it is above 60."""
    code, rows, _ = checker("sh", {("sfdr", "slow"): (math.inf, "dB")})
    assert rows[("sfdr", "slow")]["status"] == "fail" and code == 1
    code, rows, _ = checker("sh", {("sfdr", "slow"): (-math.inf, "dB")})
    assert rows[("sfdr", "slow")]["status"] == "fail" and code == 1


def test_unit_mismatch_on_a_unitless_row(checker):
    code, rows, _ = checker("mirror", {("mirror_ratio", "slow"): (2.0, "%")})
    assert rows[("mirror_ratio", "slow")]["status"] == "fail" and code == 1


def test_row_not_measured_and_runner_crash_fail(checker):
    code, rows, out = checker("sh", drop={("noise", "slow")})
    assert rows[("noise", "slow")]["status"] == "fail"
    assert rows[("noise", "slow")]["measured"] == "not measured"
    assert code == 1 and "the bench runner returned no value" in out
    code, rows, out = checker("sh", crash=RuntimeError("bench exploded"))
    assert code == 1 and rows and all(r["status"] == "fail" for r in rows.values())
    assert "checker crashed: RuntimeError: bench exploded" in out


# ------------------------------------------------------------------ the gaps list
def _gap(parameter, corner, block="sh"):
    return dict(block=block, parameter=parameter, corner=corner, brief="-", limit="-",
                measured="-", why="w", fix="f")


SFDR_LOW = (59.9994, "dB")        # one step below sh.sfdr's 60 dB


def test_gaps_unlisted_fail_fails_the_check(checker):
    code, rows, out = checker("sh", {("sfdr", "slow"): SFDR_LOW})
    assert rows[("sfdr", "slow")]["status"] == "fail" and code == 1
    assert "FAIL sh.sfdr @slow" in out


def test_gaps_listed_fail_passes_the_check_only_at_its_corner(checker):
    code, _, out = checker("sh", {("sfdr", "slow"): SFDR_LOW}, entries=[_gap("sfdr", "slow")])
    assert code == 0 and "GAP  sh.sfdr @slow" in out and "FAIL" not in out
    # an entry at another corner does not cover it (and is stale on top)
    code, _, out = checker("sh", {("sfdr", "slow"): SFDR_LOW}, entries=[_gap("sfdr", "fast")])
    assert code == 1 and "FAIL sh.sfdr @slow" in out and "STALE gap sh.sfdr@fast" in out
    # a not_built entry never covers a row
    nb = dict(kind="not_built", block="sh", item="sfdr_fix", brief="b", missing="m", build="b",
              done_when="d")
    code, _, out = checker("sh", {("sfdr", "slow"): SFDR_LOW}, entries=[nb])
    assert code == 1 and "FAIL sh.sfdr @slow" in out


def test_gaps_stale_entry_fails_the_check(checker):
    # the listed row passes by one step (60.0006 dB): the entry is stale
    code, rows, out = checker("sh", {("sfdr", "slow"): (60.0006, "dB")}, entries=[_gap("sfdr", "slow")])
    assert rows[("sfdr", "slow")]["status"] == "pass"
    assert code == 1 and "STALE gap sh.sfdr@slow: every covered row passes now" in out
    # an entry at a corner the form does not run (sf in the short form) names no row: stale
    code, _, out = checker("sh", entries=[_gap("sfdr", "sf")])
    assert code == 1 and "STALE gap sh.sfdr@sf: names no row" in out
    # an entry of a block not checked in this run is not judged
    code, _, out = checker("sh", entries=[_gap("mirror_ratio", "tt", block="mirror")])
    assert code == 0 and "STALE" not in out


def test_gaps_all_entry_with_mixed_corners(checker):
    """`corner: all` stands while one corner fails (the others passing), and is stale once
    every corner passes."""
    code, rows, out = checker("sh", {("sfdr", "fast"): SFDR_LOW}, entries=[_gap("sfdr", "all")])
    assert [rows[("sfdr", c)]["status"] for c in ("tt", "slow", "fast")] == ["pass", "pass", "fail"]
    assert code == 0 and "GAP  sh.sfdr @fast" in out and "STALE" not in out
    code, _, out = checker("sh", entries=[_gap("sfdr", "all")])
    assert code == 1 and "STALE gap sh.sfdr@all: every covered row passes now" in out
    # two corners failing under the one entry: both held, still not stale
    code, _, out = checker("sh", {("sfdr", "fast"): SFDR_LOW, ("sfdr", "tt"): SFDR_LOW},
                           entries=[_gap("sfdr", "all")])
    assert code == 0 and out.count("GAP  sh.sfdr") == 2


# ------------------------------------------------------------------ Monte Carlo yield
class _Serial:
    def map(self, fn, items):
        return [fn(x) for x in items]


MC_BLOCKS = [b for b in ("mirror", "eccii", "biquad", "video4", "sh")
             if hasattr(__import__(f"evas.blocks.{b}", fromlist=["x"]), "mc_figures")]


@pytest.fixture(autouse=True)
def _drawn(monkeypatch):
    """The Monte Carlo draw probe (evas.mcstat, its own tests in tests/test_mcstat.py)
    answers `ok` here: these tests hold the counting gates."""
    from evas import mcstat
    monkeypatch.setattr(mcstat, "draw_check", lambda c, s: (True, "probe (test)"))


def _mc_records(block, n_pass):
    """mc_figures stand-in: the first n_pass runs have every figure near its row's nominal
    value (each instance its own, a thousandth of the value apart: a Monte Carlo whose
    instances do not differ is void); the others one figure one step past its limit (a
    run that just misses)."""
    mod = __import__(f"evas.blocks.{block}", fromlist=["x"])
    table = limits.load()
    figs = {f: table[(block, p)] for f, (p, _) in mod.MC_FIGURES.items() if (block, p) in table}
    first, frow = next(iter(figs.items()))
    bad = (_off(frow.max, +1, STEP) if frow.max is not None else _off(frow.min, -1, STEP))
    seed0 = cs.monte_carlo()["seed"]

    def mc_figures(seeds, *a, **k):
        out = []
        for s in seeds:
            i = s - seed0
            rec = dict(seed=s, ok=True, **{f: _nominal(r) * (1 + 1e-3 * (i % 5 - 2)) for f, r in figs.items()})
            if s - seed0 >= n_pass:
                rec[first] = bad
            out.append(rec)
        return out
    return mc_figures


def _needed(block, n=40):
    """(runs that meet the limit, runs one short of it) from the block's yield limit."""
    lim, _ = yieldmc.yield_limit(block)
    k = math.ceil(lim * n / 100 - 1e-9)
    return k, k - 1


def test_yield_limits_are_the_90_percent_rows():
    assert yieldmc.yield_limit("biquad")[0] == 90.0 and yieldmc.yield_limit("video4")[0] == 90.0
    assert _needed("biquad") == (36, 35)
    assert yieldmc.yield_limit("sh")[0] == 100.0 and _needed("sh") == (40, 39)


@pytest.mark.parametrize("block", MC_BLOCKS)
@pytest.mark.parametrize("where", ["inside", "outside"])
def test_yield_gate_counts(tmp_path, monkeypatch, block, where):
    monkeypatch.delenv("EVAS_SPEC", raising=False)
    monkeypatch.setattr(yieldmc, "BUILD", tmp_path / "build")
    k = _needed(block)[0 if where == "inside" else 1]
    mod = __import__(f"evas.blocks.{block}", fromlist=["x"])
    monkeypatch.setattr(mod, "mc_figures", _mc_records(block, k))
    res = yieldmc.run(block, 40, chunk=7, executor=_Serial(), resume=False)
    assert res["passed"] == k and res["yield_pct"] == pytest.approx(100 * k / 40)
    assert res["meets"] is (where == "inside")


@pytest.mark.parametrize("block", [b for b in MC_BLOCKS if yieldmc.yield_limit(b)[0] == 90.0])
@pytest.mark.parametrize("passed,code", [(36, 0), (35, 1)])
def test_evas_yield_exit_code_at_90_percent(tmp_path, monkeypatch, capsys, block, passed, code):
    """`evas yield --block B -n 40`: 36/40 = 90.0 % meets the 90 % row (exit 0), 35/40 =
    87.5 % does not (exit 1); the run store and the report go to temporary folders."""
    monkeypatch.delenv("EVAS_SPEC", raising=False)
    monkeypatch.setenv("EVAS_REPORTS_DIR", str(tmp_path / "reports"))
    monkeypatch.setattr(yieldmc, "BUILD", tmp_path / "build")
    monkeypatch.setattr(yieldmc, "get_executor", lambda: _Serial())
    mod = __import__(f"evas.blocks.{block}", fromlist=["x"])
    monkeypatch.setattr(mod, "mc_figures", _mc_records(block, passed))
    try:
        cli.main(["yield", "--block", block, "-n", "40", "--fresh"])
        got = 0                                      # cmd_yield returns when the yield meets
    except SystemExit as e:
        got = e.code
    assert got == code
    out = capsys.readouterr().out
    assert f"yield {block}: {100 * passed / 40:.1f} % ({passed}/40)" in out
    assert (tmp_path / "reports" / block / "yield.md").exists()
    # and the check's mc_yield row judges the same figure the same way
    assert limits.load()[(block, "mc_yield")].passes(100 * passed / 40) is (code == 0)


def test_yield_judge_edges():
    """One run: a figure on its limit passes, one step past fails, a run not ok fails."""
    table = limits.load()
    rec = {f: _nominal(table[("biquad", p)]) for f, (p, _) in biquad.MC_FIGURES.items()}
    assert yieldmc.judge("biquad", dict(rec, seed=1, ok=True))
    assert yieldmc.judge("biquad", dict(rec, seed=1, ok=True, ktr_code=510))
    assert not yieldmc.judge("biquad", dict(rec, seed=1, ok=True, ktr_code=511))
    assert yieldmc.judge("biquad", dict(rec, seed=1, ok=True, f0=0.98))
    assert not yieldmc.judge("biquad", dict(rec, seed=1, ok=True, f0=0.97999))
    assert not yieldmc.judge("biquad", dict(rec, seed=1, ok=False))
    missing = dict(rec, seed=1, ok=True)
    del missing["q"]
    assert not yieldmc.judge("biquad", missing)


# ------------------------------------------------------------------ spec bounds (evas validate)
WORKED = {n: yaml.safe_load((limits.ROOT / "specs" / f"{n}.yaml").read_text())
          for n in ("biquad_1mhz", "video_4th", "sh_20msps")}
KIND_OF = {"biquad_1mhz": spec.BiquadSpec, "video_4th": spec.CascadeSpec, "sh_20msps": spec.SHSpec}


def _bounds_of(func):
    """(lo, hi, unit, written bounds) of a field's validator, read from its closure: _q
    (a dimension of spec.BOUNDS), _num (plain numbers with bounds) or _gain (GAIN_BOUNDS)."""
    cells = dict(zip(func.__code__.co_freevars, (c.cell_contents for c in func.__closure__ or ())))
    if "dim" in cells:
        unit = next(iter(units.UNITS[cells["dim"]]))
        lo_t, hi_t = cells["text"].split("..")
        if " " not in lo_t.strip():                 # "20..140 dB": the unit on the second only
            lo_t = f"{lo_t} {hi_t.split()[-1]}"
        return cells["lo"], cells["hi"], unit, (lo_t.strip(), hi_t.strip())
    if cells.get("bounds"):
        lo, hi = cells["bounds"]
        return lo, hi, "", (lo, hi)
    if func.__qualname__.startswith("_gain."):
        lo, hi = spec.GAIN_BOUNDS
        return lo, hi, "", (lo, hi)
    return None


def _walk(model, prefix=""):
    """(dotted path, validator) of every bounded number of a spec model, sub-models and
    lists (index 0) included."""
    for name, f in model.model_fields.items():
        path = prefix + name
        ann = f.annotation
        if typing.get_origin(ann) is list:
            yield from _walk(typing.get_args(ann)[0], path + ".0.")
            continue
        if isinstance(ann, type) and issubclass(ann, BaseModel):
            yield from _walk(ann, path + ".")
            continue
        metas = list(f.metadata)
        for a in typing.get_args(ann):              # Optional[Annotated[float, ...]]
            metas += list(getattr(a, "__metadata__", ()))
        for m in metas:
            if isinstance(m, BeforeValidator):
                yield path, m.func


def _text(x, unit):
    return f"{x:.10g} {unit}" if unit else x


def _set(d, path, value):
    keys = path.split(".")
    node = d
    for k in keys[:-1]:
        node = node[int(k)] if isinstance(node, list) else node[k]
    node[int(keys[-1]) if isinstance(node, list) else keys[-1]] = value


def _spec_cases():
    out = []
    for name, model in KIND_OF.items():
        for path, func in _walk(model):
            b = _bounds_of(func)
            assert b is not None, f"{name} {path}: a validator without bounds ({func.__qualname__})"
            lo, hi, unit, written = b
            for bound, outward, w in ((lo, -1, written[0]), (hi, +1, written[1])):
                out += [(name, path, unit, "inside", _text(_off(bound, -outward, 0.01), unit), True),
                        (name, path, unit, "equal", w, True),
                        (name, path, unit, "outside", _text(_off(bound, outward, 0.011), unit), False)]
    return out


SPEC_CASES = _spec_cases()


@pytest.fixture
def validate(tmp_path, capsys):
    """(exit code, stderr) of `evas validate` on a spec dict; asserts nothing was written."""
    from conftest import run_validate

    def run(d):
        code, _, err = run_validate(tmp_path, capsys, d)
        return code, err
    return run


@pytest.mark.parametrize("name,path,unit,where,value,accepted", SPEC_CASES,
                         ids=[f"{c[0]}:{c[1]}-{c[3]}-{c[4]}" for c in SPEC_CASES])
def test_spec_bound(validate, name, path, unit, where, value, accepted):
    """Every bounded field of every spec kind, found from the models: 1 % inside and the
    written bound itself are accepted by the field's validator, 1.1 % outside is refused,
    and through `evas validate` the outside value exits 2 with one line `path: out of
    range` (the inside one may meet another rule of the spec, never this one)."""
    conv = dict(_walk(KIND_OF[name]))[path]
    if accepted:
        conv(value)
    else:
        with pytest.raises(ValueError, match=r"^out of range"):
            conv(value)
    d = copy.deepcopy(WORKED[name])
    _set(d, path, value)
    code, err = validate(d)
    if accepted:
        assert code == 0 or (code == 2 and "out of range" not in err), err
    else:
        assert code == 2
        lines = err.splitlines()
        assert len(lines) == 1 and lines[0].startswith(f"{path}: out of range"), err


def test_spec_bound_cases_cover_every_bounded_field():
    paths = {(c[0], c[1]) for c in SPEC_CASES}
    assert ("biquad_1mhz", "section.f0") in paths and ("video_4th", "sections.0.fz") in paths
    assert ("sh_20msps", "hold_cap") in paths and ("biquad_1mhz", "section.gains.bp") in paths
    assert len(SPEC_CASES) == 6 * len(paths)


# ------------------------------------------------------------------ feasibility (evas size)
SUPPLY = {"vdd": "1.2 V", "vdd_floor": "1.08 V", "temp_min": "-40 degC", "temp_max": "85 degC"}
# in-range bases, each field far from its bounds, so that one field can be moved to a bound
BASE = {
    "biquad": {"kind": "biquad", "name": "edge_biquad",
               "section": {"response": "universal", "f0": "300 kHz", "q": 0.707,
                           "gains": {"lp": 1.0, "bp": 1.0, "hp": 1.0}},
               "tuning": {"f0_min": "212 kHz", "f0_max": "424 kHz", "k_min": 0.5, "k_max": 2.0},
               "supply": dict(SUPPLY), "budget": {"conveyor_current": "250 uA", "area": "0.25 mm2"}},
    "cascade": {"kind": "cascade", "name": "edge_cascade",
                "sections": [{"response": "lp", "fp": "1 MHz", "qp": 0.8},
                             {"response": "lp", "fp": "800 kHz", "qp": 0.6}],
                "tuning": {"f0_min": "600 kHz", "f0_max": "1.2 MHz", "k_min": 0.5, "k_max": 2.0},
                "supply": dict(SUPPLY), "budget": {"conveyor_current": "250 uA", "area": "0.5 mm2"}},
    # 2 pF: kT/C 49.7 uV at 85 degC stays under the 61.9 uV a 70.7 dB SFDR allows (1 pF: 70.3)
    "sh": {"kind": "sh", "name": "edge_sh", "sample_rate": "20 MS/s", "hold_cap": "2 pF",
           "sfdr": "60 dB", "input_min": "0.3 V", "input_max": "0.9 V",
           "source_impedance": "100 Ohm", "supply": dict(SUPPLY),
           "budget": {"conveyor_current": "250 uA", "area": "0.05 mm2"}},
}
# frequencies of a kind held in order (f0_min <= f0 <= f0_max, f0_min < f0_max): moving one
# to a bound moves the others with it, inward where the order allows, else beside it
ORDER = {"biquad": ["tuning.f0_min", "section.f0", "tuning.f0_max"],
         "cascade": ["tuning.f0_min", "tuning.f0_max"]}
EQUAL_OK = {"biquad": {(0, 1), (1, 2)}, "cascade": set()}


def _discover_ranges():
    """(kind, field, RANGES key) of every field evas.feasible holds with _range, found by
    running its check on the bases with _range watched."""
    seen, real = [], feasible._range

    def spy(field, x, key):
        seen.append((field, key))
        return real(field, x, key)

    feasible._range = spy
    try:
        out = []
        for kind, d in BASE.items():
            seen.clear()
            feasible.check(spec.from_dict(d))
            out += [(kind, f, k) for f, k in seen]
    finally:
        feasible._range = real
    return out


# RANGES keys checked outside _range: (kind, field, key, bounds held) -- 'lo'/'hi'
EXPLICIT = [(kind, f"supply.{k}", k, side) for kind in BASE for k in ("vdd", "vdd_floor")
            for side in ("lo", "hi")]
EXPLICIT += [(kind, "supply.temp_min", "temp", "lo") for kind in BASE]
EXPLICIT += [(kind, "supply.temp_max", "temp", "hi") for kind in BASE]
EXPLICIT += [(kind, "tuning.k_min", "k", "lo") for kind in ("biquad", "cascade")]
EXPLICIT += [(kind, "tuning.k_max", "k", "hi") for kind in ("biquad", "cascade")]
EXPLICIT += [("biquad", "span", "tuning_span", "hi"), ("cascade", "sections", "sections", "hi")]


def _feasible_cases():
    found = [(kind, f, key, side) for kind, f, key in _discover_ranges() for side in ("lo", "hi")]
    out = []
    for kind, field, key, side in found + EXPLICIT:
        if key == "sections":
            continue                                # a count: test_feasible_section_count
        r = feasible.RANGES[key]
        b, outward = (r.lo, -1) if side == "lo" else (r.hi, +1)
        for where, direction, rel, ok in (("inside", -outward, 0.01, True),
                                          ("edge", outward, feasible.TOL, True),
                                          ("outside", outward, 0.011, False)):
            out.append((kind, field, key, side, where, _off(b, direction, rel), ok))
    return out


FEAS_CASES = _feasible_cases()


def _place(d, kind, field, v, unit, side):
    """Put field at v; the fields held in order with it follow (see ORDER). Returns the
    fields that had to go beyond v (they may meet the bound first)."""
    if field == "span":                              # f0_max/f0_min = v, f0 at the middle
        f0 = 300e3
        _set(d, "tuning.f0_min", _text(f0 / math.sqrt(v), "Hz"))
        _set(d, "tuning.f0_max", _text(f0 * math.sqrt(v), "Hz"))
        return {"tuning.f0_max"}, set()
    _set(d, field, _text(v, unit))
    order = ORDER.get(kind, [])
    beyond, strict = set(), set()
    if field in order:
        i = order.index(field)
        side = +1 if side == "hi" else -1
        for j, other in enumerate(order):
            if j == i:
                continue
            if (j - i) * side < 0:                   # the order lets it move inward
                _set(d, other, _text(v * 1.2 ** (j - i), "Hz"))
            else:
                eq = (min(i, j), max(i, j)) in EQUAL_OK[kind]
                _set(d, other, _text(v * (1.0 if eq else 1.001 ** (j - i)), "Hz"))
                beyond.add(other)
                if not eq:
                    strict.add(other)
    return beyond | {field}, strict


@pytest.fixture
def size_cli(tmp_path, monkeypatch, capsys):
    """(exit code, stderr, sized?) of `evas size SPEC` with the sizing itself stood in:
    load_user_spec (spec + feasibility) runs for real; nothing may be written."""
    import evas.size
    sized = []
    monkeypatch.setattr(evas.size, "size", lambda s, p, **k: sized.append(s.name) or 0)
    monkeypatch.setenv("EVAS_REPORTS_DIR", str(tmp_path / "reports"))
    monkeypatch.setattr(check, "REPORTS", tmp_path / "reports")
    monkeypatch.delenv("EVAS_SPEC", raising=False)

    def run(d):
        sized.clear()
        f = tmp_path / "in" / f"{d['name']}.yaml"
        f.parent.mkdir(exist_ok=True)
        f.write_text(yaml.safe_dump(d))
        before = sorted(tmp_path.rglob("*"))
        with pytest.raises(SystemExit) as e:
            cli.main(["size", str(f)])
        assert sorted(tmp_path.rglob("*")) == before
        return e.value.code, capsys.readouterr().err, bool(sized)
    return run


@pytest.mark.parametrize("kind,field,key,side,where,value,ok", FEAS_CASES,
                         ids=[f"{c[0]}:{c[1]}-{c[3]}-{c[4]}" for c in FEAS_CASES])
def test_feasibility_bound_through_evas_size(size_cli, kind, field, key, side, where, value, ok):
    """Every bound of evas.feasible.RANGES on every field held to it (found by watching
    _range, plus the supply, k, span and count rules): 1 % inside and exactly 1 % beyond
    (TOL, inclusive) are sized; 1.1 % beyond exits 2 with one line naming the field and the
    bound, nothing sized or written. Two bounds cannot be met alone: tuning.f0_min's upper
    (f0 >= f0_min) and tuning.f0_max's lower (f0_min < f0_max); there the neighbour the
    order puts strictly beyond the edge is refused first, and named."""
    r = feasible.RANGES[key]
    d = copy.deepcopy(BASE[kind])
    may_name, strict = _place(d, kind, field, value, r.unit, side)
    code, err, sized = size_cli(d)
    if ok and not (where == "edge" and strict):
        assert (code, err, sized) == (0, "", True), err
        return
    # refused: exit 2, one line naming the field (or a field the order put beyond it),
    # the limiting figure in it; nothing sized or written
    assert code == 2 and not sized
    lines = err.splitlines()
    assert len(lines) == 1, err
    named = lines[0].split(": ")[0]
    if strict:
        assert named in may_name, err
    else:
        assert named == ("tuning.f0_max" if field == "span" else field), err
    assert feasible._fmt(r.lo if side == "lo" else r.hi, r.unit) in lines[0], err


def test_feasible_bound_cases_cover_every_range():
    keys = {c[2] for c in FEAS_CASES} | {"sections"}
    assert keys == set(feasible.RANGES), set(feasible.RANGES) ^ keys
    # the fields found by watching evas.feasible._range, per kind
    found = {(k, f) for k, f, _ in _discover_ranges()}
    assert {("biquad", "section.f0"), ("biquad", "section.q"), ("cascade", "sections.1.qp"),
            ("sh", "sample_rate"), ("sh", "hold_cap"), ("sh", "sfdr")} <= found


@pytest.mark.parametrize("n,ok", [(1, True), (2, True), (3, False)])
def test_feasible_section_count(n, ok, size_cli):
    d = copy.deepcopy(BASE["cascade"])
    d["sections"] = [{"response": "lp", "fp": "1 MHz", "qp": 0.8} for _ in range(n)]
    s = spec.from_dict(d)
    if ok:
        assert feasible.check(s) is None
    else:
        with pytest.raises(spec.SpecError, match=r"^sections: 3 sections; EVAS sizes at most 2"):
            feasible.check(s)
    # `evas size` takes exactly the two sections its cascade bench has
    code, err, sized = size_cli(d)
    assert (code == 0) is (n == 2) and sized is (n == 2)
    if n != 2:
        assert code == 2 and len(err.splitlines()) == 1 and err.startswith("sections: ")


# ------------------------------------------------------------------ trim codes and measurements
def _trim_model(d, err_t=1.0, alpha=1.0):
    """A section whose untrimmed f0 is err_t x target and whose f0 follows the ktr code as
    t**alpha (alpha = 1: the hand law; a code of 0 reads as half a unit, the DAC's leakage);
    Q and the gains follow their hand laws exactly."""
    def measure(codes):
        out = {}
        for i, c in codes.items():
            t = max(c["ktr"], 0.5) / bb.NU
            f = dict(f0=d["f0"] * err_t * t ** alpha, q=d["q"] * bb.NU / c["kb1"])
            for g, (num, den) in (("lp", ("ka0", "kb0")), ("bp", ("ka1", "kb1")), ("hp", ("ka2", None))):
                if d["gains"].get(g, 0) > 0:
                    f["g_" + g] = d["gains"][g] * c[num] / (c[den] if den else bb.NU)
            out[i] = (f, None)
        return out
    return measure


@pytest.mark.parametrize("need,ok", [(510, True), (511, False), (1, True), (0, False)])
def test_trim_code_at_the_rail(need, ok):
    """f0 needs ktr = need: 510 and 1 are codes like any, 511 (all ones) and 0 are the
    DAC's rails: the trim fails, is still judged, and the ktr_code row (1..510) fails."""
    d = biquad.design()
    err = bb.NU / need if need else bb.NU / 0.4          # needs 0.4 -> rounds to code 0
    r = bb.tester_trim(["x"], _trim_model(d, err), d)["x"]
    assert r.codes["ktr"] == need
    assert r.ok is ok and r.judged
    assert r.rails == ([] if ok else ["ktr"])
    assert r.error == ("" if ok else f"code at a rail: ktr={need}")
    row = limits.load()[("biquad", "ktr_code")]
    assert row.passes(r.codes["ktr"]) is ok


def test_trim_rail_rule_is_the_9_bit_dac():
    assert bb.CODE_MAX == 2 ** bb.NB - 1 == 511
    assert bb.at_rail({"ktr": 510, "kb1": 1}) == [] and bb.at_rail({"ktr": 511, "kb1": 0}) == ["ktr", "kb1"]
    assert bb._clamp(600) == 511 and bb._clamp(-3) == 0


@pytest.mark.parametrize("err,needs,row_passes", [(1.15, bb.MAX_MEAS, True), (1.22, bb.MAX_MEAS + 1, False)])
def test_trim_that_needs_one_measurement_more(err, needs, row_passes):
    """A section whose f0 follows the code only as sqrt(t) (the hand law assumes t): each
    step halves the error in log. Untrimmed 15 % high it is inside the f0 row (+-2 %) at
    the 4th measurement (1.0165 MHz) and passes; 22 % high it would be at the 5th
    (1.0116 MHz): with MAX_MEAS = 4 the best measured state is 1.0253 MHz and fails."""
    d = biquad.design()
    row = limits.load()[("biquad", "f0")]
    r = bb.tester_trim(["x"], _trim_model(d, err, alpha=0.5), d)["x"]
    f0s = [f["f0"] / 1e6 for _, f in r.history]
    # without code rounding the i-th trimmed f0 is err**(0.5**i) x target: the measurement
    # (1-based) at which it first lies inside the row
    first_in = next(i + 1 for i in range(20) if row.passes(err ** (0.5 ** i) * d["f0"] / 1e6))
    assert first_in == needs
    assert r.measurements == bb.MAX_MEAS and not r.settled
    assert row.passes(r.fit["f0"] / 1e6) is row_passes, f0s
    assert r.judged                                  # not a rail, not a failed measurement
    # one measurement more allowed: the same section passes
    r5 = bb.tester_trim(["x"], _trim_model(d, err, alpha=0.5), d, max_meas=bb.MAX_MEAS + 1)["x"]
    assert row.passes(r5.fit["f0"] / 1e6)
