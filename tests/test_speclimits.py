"""Limits computed from the user's spec (evas.speclimits, the `rule:` of specs/limits.yaml):
the worked specs through the general path give the fixed table, another spec gets limits
that follow its own numbers, and a rule is plain arithmetic or refused. No simulation."""
import math
from pathlib import Path

import pytest
import yaml

from evas import limits, spec, speclimits

ROOT = Path(__file__).resolve().parent.parent
WORKED = {"biquad_1mhz": "biquad", "video_4th": "video4", "sh_20msps": "sh"}


def _write(tmp_path, data) -> Path:
    p = tmp_path / f"{data['name']}.yaml"
    p.write_text(yaml.safe_dump(data))
    return p


def _rows(s):
    rows, omitted = speclimits.rows_for(s)
    return {r.parameter: r for r in rows}, dict(omitted)


SUPPLY = {"vdd": "1.2 V", "vdd_floor": "1.08 V", "temp_min": "-40 degC", "temp_max": "85 degC"}


# ---------------------------------------------------------------- (a) worked examples

@pytest.mark.parametrize("name", list(WORKED))
def test_worked_spec_through_general_path_gives_fixed_table(name):
    s = spec.load(ROOT / "specs" / f"{name}.yaml")
    assert speclimits.is_worked_example(s)
    assert speclimits.BLOCK_OF_KIND[s.kind] == WORKED[name]
    fixed = {r.parameter: r for r in limits.rows_for(WORKED[name])}
    rows, omitted = speclimits.rows_for(s)
    assert omitted == []
    assert [r.parameter for r in rows] == list(fixed)
    ruled = 0
    for r in rows:
        f = fixed[r.parameter]
        assert (r.min, r.max, r.unit) == (f.min, f.max, f.unit), r.parameter
        assert r.fingerprint() == f.fingerprint() and r.definition() == f.definition()
        if f.rule:
            ruled += 1
            assert r.reason.startswith(f"computed from spec {name}")
        else:
            assert r == f and r.reason == f.reason
    assert ruled == {"biquad_1mhz": 25, "video_4th": 7, "sh_20msps": 6}[name]   # issue 27: +6 read rows


def test_worked_example_needs_name_and_numbers(tmp_path):
    d = yaml.safe_load((ROOT / "specs" / "biquad_1mhz.yaml").read_text())
    d["section"]["f0"] = "1000 kHz"            # same number, other spelling: still the worked one
    assert speclimits.is_worked_example(spec.load(_write(tmp_path, d)))
    d["section"]["q"] = 0.8                    # same name, other number: not
    assert not speclimits.is_worked_example(spec.load(_write(tmp_path, d)))
    d = yaml.safe_load((ROOT / "specs" / "sh_20msps.yaml").read_text())
    d["name"] = "my_sh"                        # same numbers, other name: not
    assert not speclimits.is_worked_example(spec.load(_write(tmp_path, d)))


# ---------------------------------------------------------------- (b) another spec

def test_bp_only_biquad_250khz_q5(tmp_path):
    s = spec.load(_write(tmp_path, {
        "kind": "biquad", "name": "bp_250k", "supply": SUPPLY,
        "section": {"response": "bp", "f0": "250 kHz", "q": 5.0, "gains": {"bp": 2.0}},
        "tuning": {"f0_min": "200 kHz", "f0_max": "300 kHz", "k_min": 0.5, "k_max": 2.0},
        "budget": {"conveyor_current": "200 uA", "area": "0.4 mm2"}}))
    assert not speclimits.is_worked_example(s)
    rows, omitted = _rows(s)
    # f0 0.25 MHz +-2 %, Q 5 +-10 %, tuning ends +-5 %, BP gain 2 +-10 % (hand numbers)
    assert (rows["f0"].min, rows["f0"].max) == (0.245, 0.255)
    assert (rows["f0_pex"].min, rows["f0_pex"].max) == (0.245, 0.255)
    assert (rows["q"].min, rows["q"].max) == (4.5, 5.5)
    assert (rows["q_pex"].min, rows["q_pex"].max) == (4.5, 5.5)
    # tuning ends one-sided (issue 25): reached at 0.2 and 0.3 MHz by codes, Q inside +-10 %
    assert (rows["f0_tune_min"].min, rows["f0_tune_min"].max) == (None, 0.2)
    assert (rows["f0_tune_max"].min, rows["f0_tune_max"].max) == (0.3, None)
    assert (rows["q_tune_min"].min, rows["q_tune_min"].max) == (4.5, 5.5)
    assert (rows["bp_gain"].min, rows["bp_gain"].max) == (1.8, 2.2)
    assert (rows["kb0_trim"].min, rows["kb0_trim"].max) == (0.5, 2.0)
    assert rows["supply_current"].max == 1600.0      # 8 conveyors x 200 uA
    assert rows["area"].max == 0.4
    assert rows["f0"].brief == "f0 is 0.25 MHz (spec)"
    assert "0.25" not in limits.load()[("biquad", "f0")].brief
    assert "computed from spec bp_250k" in rows["f0"].reason
    # unused outputs: their rows are left out, each with a reason
    for p in ("lp_gain", "hp_gain", "notch_depth", "lp_gain_pex", "thd", "lp_gain_untrimmed",
              "dr_lp"):
        assert p not in rows and omitted[p], p
    assert "gains.lp = 0" in omitted["lp_gain"] and "gains.hp = 0" in omitted["hp_gain"]
    # issue 43: the raw LP gain and the LP dynamic range were kept for a BP-only section and
    # failed it (limit 0 .. 0 from gain 0 +-15 %, "sim failed"; dr_lp "not measured")
    assert "gains.lp = 0" in omitted["lp_gain_untrimmed"] and "LP output's noise" in omitted["dr_lp"]
    # spec-independent rows keep their fixed limit
    fixed = limits.load()
    for p in ("w0_equal_rc", "mc_yield", "sens_max_err", "gain_ka_scaling"):
        assert rows[p] == fixed[("biquad", p)]


def test_notch_row_needs_lp_and_hp_in_the_window(tmp_path):
    base = {"kind": "biquad", "name": "uni", "supply": SUPPLY,
            "section": {"response": "universal", "f0": "500 kHz", "q": 1.0,
                        "gains": {"lp": 1.0, "hp": 1.0}},
            "tuning": {"f0_min": "400 kHz", "f0_max": "600 kHz", "k_min": 0.5, "k_max": 2.0},
            "budget": {"conveyor_current": "250 uA", "area": "0.25 mm2"}}
    rows, omitted = _rows(spec.load(_write(tmp_path, base)))
    assert rows["notch_depth"].min == 30.0 and "bp_gain" in omitted
    base["section"]["gains"] = {"lp": 1.0, "hp": 0.1}   # notch at sqrt(10) f0, outside 0.5-2 f0
    rows, omitted = _rows(spec.load(_write(tmp_path, base)))
    assert "notch_depth" not in rows and "outside" in omitted["notch_depth"]
    assert (rows["hp_gain"].min, rows["hp_gain"].max) == (0.09, 0.11)
    # the LP output is used: its raw gain (the n = 1 fault's row) and dynamic range stay
    assert (rows["lp_gain_untrimmed"].min, rows["lp_gain_untrimmed"].max) == (0.85, 1.15)
    assert rows["dr_lp"].min == 60.0 and "dr_lp" not in omitted


def test_sh_40msps_2pf_66db(tmp_path):
    s = spec.load(_write(tmp_path, {
        "kind": "sh", "name": "sh_40m", "sample_rate": "40 MS/s", "hold_cap": "2 pF",
        "sfdr": "66 dB", "input_min": "0.3 V", "input_max": "0.9 V",
        "source_impedance": "100 Ohm", "supply": SUPPLY,
        "budget": {"conveyor_current": "250 uA", "area": "0.05 mm2"}}))
    rows, omitted = _rows(s)
    assert omitted == {}
    assert rows["sfdr"].min == 66.0 and rows["mc_sfdr"].min == 66.0
    # the brief's kT/C figure of 2 pF at 27 C: 45.5 uV, in whole uV rounded down -> 45,
    # held at every corner (the hold capacitor is drawn for the hot corner)
    ktc = math.sqrt(1.380649e-23 * (27 + 273.15) / 2e-12) * 1e6
    assert 45.4 < ktc < 45.6 and rows["noise"].max == 45.0
    # 66 dB asks for 11 bits: 1/2 LSB of 0.6 V = 0.146 mV -> 0.1 (1 digit)
    assert rows["droop"].max == 0.1
    # 0.6 V at -56 dB: 0.951 mV -> 1 (1 digit)
    assert rows["pedestal"].max == 1.0
    # dRon <= 10^-3.3 / (pi 18 MHz 2 pF) = 4.43 Ohm; /0.12 = 36.9 Ohm -> 40 (settling allows ~600)
    assert rows["ron_max"].max == 40.0
    assert rows["vgs_max"].max == 1.32 and rows["ron_flatness"].max == 1.3


def test_cascade_one_lp_section_and_three_sections(tmp_path):
    base = {"kind": "cascade", "name": "lp2", "supply": SUPPLY, "dc_gain": 2.0,
            "sections": [{"response": "lp", "fp": "2 MHz", "qp": 0.707}],
            "tuning": {"f0_min": "1 MHz", "f0_max": "4 MHz", "k_min": 0.5, "k_max": 2.0},
            "budget": {"conveyor_current": "100 uA", "area": "0.5 mm2"}}
    rows, omitted = _rows(spec.load(_write(tmp_path, base)))
    assert (rows["fp1"].min, rows["fp1"].max) == (1.94, 2.06)
    assert (rows["qp1"].min, rows["qp1"].max) == (0.636, 0.778)
    assert (rows["dc_gain"].min, rows["dc_gain"].max) == (1.8, 2.2)
    assert rows["supply_current"].max == 800.0        # one section: 8 x 100 uA
    assert set(omitted) == {"fz1", "fp2", "qp2", "notch_depth"}
    assert "1 section" in omitted["fp2"] and "no notch zero" in omitted["fz1"]
    base["sections"] = [{"response": "lpnotch", "fp": "3 MHz", "qp": 2.0, "fz": "4 MHz"},
                        {"response": "lp", "fp": "2 MHz", "qp": 0.7},
                        {"response": "lp", "fp": "1.5 MHz", "qp": 0.55}]
    rows, omitted = _rows(spec.load(_write(tmp_path, base)))
    assert rows["supply_current"].max == 2400.0       # 24 conveyors
    assert (rows["fz1"].min, rows["fz1"].max) == (3.88, 4.12)
    assert set(omitted) == {"fp3", "qp3"} and "not checked" in omitted["fp3"]
    base["sections"][2]["response"] = "bp"
    rows, omitted = _rows(spec.load(_write(tmp_path, base)))
    assert "dc_gain" in omitted and "notch_depth" in omitted


# ---------------------------------------------------------------- (c) rules are arithmetic only

@pytest.mark.parametrize("expr", [
    "__import__('os')", "__import__('os').system('true')", "f0.__class__", "().__class__",
    "open('x')", "[f0]", "'f0'", "lambda: 1", "f0 if f0 else 1", "f0 % 2", "+f0", "f0 < 1",
    "sqrt(x=f0)", "sqrt(*f0)", "pow(f0, 2)", "exec('1')", "sqrt", "_f0", "9.0 ** 9 ** 9",
    "sqrt(-1)", "1 / 0", "(-8) ** 0.5", "min(f0)", "f0 +", "x" * 500, True, None,
])
def test_rule_other_than_arithmetic_raises(expr):
    with pytest.raises(speclimits.RuleError):
        speclimits.evaluate(expr, {"f0": 1.0})


def test_rule_arithmetic_and_rounding():
    q = {"f0": 1.0, "a": 2.0}
    assert speclimits.evaluate("-(f0 - 3) * 2 ** ceil(1.2) / abs(-a) + max(1, log10(100))", q) == 6.0
    assert speclimits.names("sqrt(a) * f0 + min(a, 2)") == {"a", "f0"}
    with pytest.raises(speclimits.MissingQuantity):
        speclimits.evaluate("fz1 * 2", q)
    assert speclimits.round_sig(0.675 * 0.9, 3) == 0.608          # 0.6075 half up
    assert speclimits.round_sig(1.41 * 0.95, 3) == 1.34           # 1.3395 half up
    assert speclimits.round_sig(0.675 * 1.1, 3) == 0.743
    assert speclimits.round_sig(294.7, 1) == 300.0
    assert speclimits.round_sig(0.0, 2) == 0.0


def _table(tmp_path, monkeypatch, mutate):
    d = yaml.safe_load(limits.LIMITS.read_text())
    for r in d["rows"]:
        mutate(r)
    f = tmp_path / "limits.yaml"
    f.write_text(yaml.safe_dump(d))
    monkeypatch.setattr(limits, "LIMITS", f)
    limits.load.cache_clear()


@pytest.mark.parametrize("rule", [
    {"min": "__import__('os').getcwd()", "max": "f0", "why": "x"},    # not arithmetic
    {"min": "f00 * 0.98", "max": "f0", "why": "x"},                   # typo: not a quantity
    {"max": "f0 * 1.02", "why": "x"},                                 # fixed row has a min too
    {"min": "f0", "max": "f0", "why": ""},                            # no reasoning
    {"min": "f0", "max": "f0", "why": "x", "eval": "1"},              # unknown key
])
def test_bad_rule_in_table_raises(tmp_path, monkeypatch, rule):
    def put(r):
        if (r["block"], r["parameter"]) == ("biquad", "f0"):
            r["rule"] = rule
    _table(tmp_path, monkeypatch, put)
    try:
        with pytest.raises(speclimits.RuleError):
            speclimits.rows_for(spec.load(ROOT / "specs" / "biquad_1mhz.yaml"))
    finally:
        limits.load.cache_clear()


def test_rule_is_not_part_of_the_lock(tmp_path, monkeypatch):
    def put(r):
        if (r["block"], r["parameter"]) == ("biquad", "f0"):
            r["rule"]["min"] = "f0 * (1 - 0.05)"
    _table(tmp_path, monkeypatch, put)
    try:
        row = limits.load()[("biquad", "f0")]
        assert row.rule["min"] == "f0 * (1 - 0.05)" and row.min == 0.98
        assert "rule" not in row.fingerprint() + row.definition()
    finally:
        limits.load.cache_clear()


# ---------------------------------------------------------------- (d) names of every rule

def test_every_rule_names_only_quantities_of_its_kind():
    worked = {k: speclimits.quantities(spec.load(p)) for k, p in speclimits.WORKED.items()}
    ruled = []
    for row in limits.load().values():
        if row.rule is None:
            continue
        speclimits.check_rule(row)
        kind = speclimits.KIND_OF_BLOCK[row.block]
        used = {n for e in speclimits.rule_expressions(row) for n in speclimits.names(e)}
        assert used and used <= set(worked[kind]), (row.key, used - set(worked[kind]))
        ruled.append(row.key)
    assert not any(b in ("mirror", "eccii") for b, _ in ruled)
    assert len(ruled) == 38          # issue 27: f0_read, q_read, three read gains, response_dev


def test_quantities_units():
    q = speclimits.quantities(spec.load(ROOT / "specs" / "biquad_1mhz.yaml"))
    assert q == {"f0": 1.0, "q": 0.707, "lp": 1.0, "bp": 1.0, "hp": 1.0, "f0_min": 0.707,
                 "f0_max": 1.41, "k_min": 0.5, "k_max": 2.0, "conveyor_current": 250.0,
                 "area": 0.25, "n_conv": 8.0}
    q = speclimits.quantities(spec.load(ROOT / "specs" / "video_4th.yaml"))
    assert (q["fp1"], q["qp1"], q["fz1"], q["fp2"], q["qp2"], q["n_conv"]) == (3.46, 3.42, 4.83, 2.65, 0.675, 16.0)
    assert "fz2" not in q
    q = speclimits.quantities(spec.load(ROOT / "specs" / "sh_20msps.yaml"))
    assert (q["fs"], q["C_hold"], q["sfdr"], q["span"], q["T_max"]) == (20e6, 1e-12, 60.0, 0.6, 358.15)


def test_spec_table_doc_shows_rules():
    md = limits.render_md()
    assert "For another spec: min = `f0 * (1 - 0.02)`, max = `f0 * (1 + 0.02)`, 3 significant digits" in md
