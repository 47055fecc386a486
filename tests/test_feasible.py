"""evas.feasible: the sizing range and physics check of `evas size` (no simulation).

The worked specs pass; for each rule a spec that breaks it (written as YAML, loaded with
evas.spec.load) is refused with one line that starts with the field and names the
limiting figure; in-range specs that EVAS has not seen pass."""
import copy
import math
from pathlib import Path

import pytest
import yaml

from evas import analysis, feasible, spec

ROOT = Path(__file__).resolve().parent.parent
WORKED = ("biquad_1mhz", "video_4th", "sh_20msps")
GOOD = {n: yaml.safe_load((ROOT / "specs" / f"{n}.yaml").read_text()) for n in WORKED}

SUPPLY = {"vdd": "1.2 V", "vdd_floor": "1.08 V", "temp_min": "-40 degC", "temp_max": "85 degC"}

# in-range specs EVAS has not seen
UNSEEN = {
    "bp_250k_q5": {
        "kind": "biquad", "name": "bp_250k_q5",
        "section": {"response": "bp", "f0": "250 kHz", "q": 5, "gains": {"bp": 1.0}},
        # rounded figures for 0.25 MHz / sqrt(2) and x sqrt(2): accepted within 1 %
        # (0.354/0.25 = 1.416 against sqrt(2) = 1.4142): see test_rounded_tuning_figures
        "tuning": {"f0_min": "0.177 MHz", "f0_max": "0.354 MHz", "k_min": 0.5, "k_max": 2.0},
        "supply": dict(SUPPLY),
        "budget": {"conveyor_current": "250 uA", "area": "0.25 mm2"},
    },
    "lp_lp_cascade": {
        "kind": "cascade", "name": "lp_lp_cascade",
        "sections": [{"response": "lp", "fp": "2 MHz", "qp": 0.8},
                     {"response": "lp", "fp": "1.5 MHz", "qp": 0.6}],
        "tuning": {"f0_min": "1 MHz", "f0_max": "2 MHz", "k_min": 0.5, "k_max": 2.0},
        "supply": dict(SUPPLY),
        "budget": {"conveyor_current": "250 uA", "area": "0.5 mm2"},
    },
    "sh_40msps": {
        "kind": "sh", "name": "sh_40msps", "sample_rate": "40 MS/s", "hold_cap": "2 pF",
        "sfdr": "66 dB", "input_min": "0.3 V", "input_max": "0.9 V",
        "source_impedance": "100 Ohm", "supply": dict(SUPPLY),
        "budget": {"conveyor_current": "250 uA", "area": "0.05 mm2"},
    },
}


def _load(tmp_path, data):
    f = tmp_path / "spec.yaml"
    f.write_text(yaml.safe_dump(data))
    return spec.load(f)


def _mut(base, **paths):
    """Copy of a worked or unseen spec with dotted paths replaced ('section.q'=12)."""
    d = copy.deepcopy(GOOD.get(base) or UNSEEN[base])
    for path, value in paths.items():
        node, keys = d, path.split("__")
        for k in keys[:-1]:
            node = node[int(k)] if isinstance(node, list) else node[k]
        node[keys[-1]] = value
    return d


def _refused(s, field, *figures):
    with pytest.raises(spec.SpecError) as e:
        feasible.check(s)
    msg = str(e.value)
    assert msg.startswith(field + ": "), msg
    assert "\n" not in msg
    for fig in figures:
        assert fig in msg, (fig, msg)
    return msg


@pytest.mark.parametrize("name", WORKED)
def test_worked_specs_pass(name):
    assert feasible.check(spec.load(ROOT / "specs" / f"{name}.yaml")) is None


@pytest.mark.parametrize("name", list(UNSEEN))
def test_unseen_in_range_specs_pass(tmp_path, name):
    assert feasible.check(_load(tmp_path, UNSEEN[name])) is None


def test_worked_section_is_inside_the_uncompensated_10_percent():
    # limits reason: 2 Q f0/fbw below 10 % at 1.41 MHz, Q 0.707 with a 20 MHz conveyor
    assert 2 * 0.707 * 1.41e6 / 0.10 <= feasible.CONVEYOR_BW_HZ
    assert feasible.needed_conveyor_bw(0.707, 1.41e6) <= feasible.CONVEYOR_BW_HZ
    # the bound is what EVAS's compensated section has been measured to carry (video4 section 1)
    assert feasible.EXCESS_PHASE_MAX == pytest.approx(2 * 3.42 * 3.46e6 / 20e6)
    assert feasible.CONVEYOR_BW_HZ <= 21.8e6          # measured slow-corner minimum
    assert feasible.CONVEYOR_CURRENT_A >= analysis.I_CONVEYOR_K2


def test_ranges_are_documented():
    for key, r in feasible.RANGES.items():
        assert r.lo <= r.hi and r.why, key
    assert (feasible.RANGES["f0"].lo, feasible.RANGES["f0"].hi) == (100e3, 5e6)
    # issue 43: a biquad is delivered to the worked section's 1.41 MHz, measured
    assert (feasible.RANGES["biquad_f0"].lo, feasible.RANGES["biquad_f0"].hi) == (100e3, 1.41e6)
    assert (feasible.RANGES["q"].lo, feasible.RANGES["q"].hi) == (0.5, 10.0)
    assert (feasible.RANGES["sample_rate"].lo, feasible.RANGES["sample_rate"].hi) == (1e6, 40e6)
    assert (feasible.RANGES["hold_cap"].lo, feasible.RANGES["hold_cap"].hi) == (0.5e-12, 4e-12)
    assert (feasible.RANGES["sfdr"].lo, feasible.RANGES["sfdr"].hi) == (50.0, 70.0)


# (label, base spec, changes, field, figures the message must name)
BQ_F = {"section__f0": "2 MHz", "tuning__f0_min": "1.414 MHz", "tuning__f0_max": "2.828 MHz"}
RULES = [
    # supply (every kind)
    ("vdd", "biquad_1mhz", {"supply__vdd": "1.1 V"}, "supply.vdd", ["1.2 V"]),
    ("vdd_floor", "biquad_1mhz", {"supply__vdd_floor": "1.0 V"}, "supply.vdd_floor", ["1.08 V"]),
    ("temp_max", "sh_20msps", {"supply__temp_max": "125 degC"}, "supply.temp_max", ["85 degC"]),
    ("temp_min", "video_4th", {"supply__temp_min": "-55 degC"}, "supply.temp_min", ["-40 degC"]),
    # biquad
    # issue 43's 2 MHz LP: inside the f0 range a cascade takes, above the biquad's measured 1.41 MHz
    ("f0 high", "biquad_1mhz", BQ_F, "section.f0", ["2 MHz is above", "1.41 MHz", "w0_kb1_unchanged"]),
    ("f0 low", "biquad_1mhz", {"section__f0": "80 kHz", "tuning__f0_min": "60 kHz",
                               "tuning__f0_max": "110 kHz"}, "section.f0", ["100 kHz"]),
    ("f0_max high", "biquad_1mhz", {"section__f0": "1.2 MHz", "tuning__f0_min": "0.85 MHz",
                                    "tuning__f0_max": "1.7 MHz"}, "tuning.f0_max", ["1.41 MHz"]),
    ("q high", "biquad_1mhz", {"section__q": 12}, "section.q", ["10"]),
    ("q low", "biquad_1mhz", {"section__q": 0.4}, "section.q", ["0.5"]),
    ("span", "biquad_1mhz", {"section__f0": "0.8 MHz", "tuning__f0_min": "0.5 MHz",
                             "tuning__f0_max": "1.25 MHz",
                             "tuning__k_min": 0.25, "tuning__k_max": 4.0},
     "tuning.f0_max", ["span f0_max/f0_min = 2.50 exceeds x2 (bound held to 1 %"]),
    ("k_max", "biquad_1mhz", {"tuning__k_max": 3.0}, "tuning.k_max", ["0.5..2"]),
    # 2 x 10 x 1.41 MHz / 1.183 = 23.83 MHz
    ("bandwidth", "biquad_1mhz", {"section__q": 10}, "section.f0",
     ["23.83 MHz", "reaches 20 MHz (slow corner)"]),
    ("current", "biquad_1mhz", {"budget__conveyor_current": "230 uA"},
     "budget.conveyor_current", ["245 uA"]),
    ("area", "bp_250k_q5", {"budget__area": "0.05 mm2"}, "budget.area", ["0.05659 mm2"]),
    # cascade
    ("three sections", "video_4th",
     {"sections": GOOD["video_4th"]["sections"] + [{"response": "lp", "fp": "2 MHz", "qp": 0.7}]},
     "sections", ["at most 2"]),
    ("hp section", "lp_lp_cascade", {"sections__1__response": "hp"}, "sections.1.response", ["hp"]),
    ("fp high", "lp_lp_cascade", {"sections__0__fp": "6 MHz"}, "sections.0.fp", ["5 MHz"]),
    ("qp high", "lp_lp_cascade", {"sections__1__qp": 12}, "sections.1.qp", ["10"]),
    ("cascade bandwidth", "video_4th", {"sections__0__qp": 4.0}, "sections.0.fp",
     ["23.39 MHz", "reaches 20 MHz"]),
    ("cascade current", "video_4th", {"budget__conveyor_current": "200 uA"},
     "budget.conveyor_current", ["245 uA"]),
    ("cascade area", "video_4th", {"budget__area": "0.05 mm2"}, "budget.area",
     ["0.009427 mm2", "16 conveyors"]),
    ("cascade k_min", "lp_lp_cascade", {"tuning__k_min": 0.25}, "tuning.k_min", ["0.5..2"]),
    # sample-and-hold
    ("rate high", "sh_20msps", {"sample_rate": "50 MS/s"}, "sample_rate", ["40 MS/s"]),
    ("rate low", "sh_20msps", {"sample_rate": "0.5 MS/s"}, "sample_rate", ["1 MS/s"]),
    ("hold_cap high", "sh_20msps", {"hold_cap": "5 pF"}, "hold_cap", ["4 pF"]),
    ("hold_cap low", "sh_20msps", {"hold_cap": "0.3 pF"}, "hold_cap", ["500 fF"]),
    ("sfdr high", "sh_20msps", {"sfdr": "75 dB"}, "sfdr", ["70 dB"]),
    ("sfdr low", "sh_20msps", {"sfdr": "45 dB"}, "sfdr", ["50 dB"]),
    # kT/C at 85 degC of 0.5 pF is 99.4 uV; 70 dB on 0.6 Vpp allows 67.1 uV -> needs 1.1 pF
    ("ktc", "sh_20msps", {"hold_cap": "0.5 pF", "sfdr": "70 dB"}, "hold_cap",
     ["kT/C noise 99.4 uV", "67.1 uV", "needs hold_cap >= 1.099 pF"]),
    ("ktc small span", "sh_20msps", {"input_min": "0.55 V", "input_max": "0.65 V"}, "hold_cap",
     ["kT/C noise 70.3 uV", "35.4 uV", "needs hold_cap >= 3.956 pF"]),
    ("sh area", "sh_20msps", {"hold_cap": "4 pF", "sfdr": "50 dB", "budget__area": "0.002 mm2"},
     "budget.area", ["0.002667 mm2"]),
]


@pytest.mark.parametrize("label,base,changes,field,figures", RULES, ids=[r[0] for r in RULES])
def test_rule_refuses_with_field_and_figure(tmp_path, label, base, changes, field, figures):
    s = _load(tmp_path, _mut(base, **changes))
    _refused(s, field, *figures)


def test_rounded_figures_within_one_percent(tmp_path):
    # x2.02 span (1 % over) and 1.4241 MHz (1 % over the biquad's 1.41) are accepted; 3 %
    # over is not; a cascade's 5.05 MHz (1 % over) is accepted, 5.15 MHz is not
    ok = _mut("biquad_1mhz", section__f0="1.007 MHz", tuning__f0_min="0.712 MHz",
              tuning__f0_max="1.4241 MHz", tuning__k_min=0.5, tuning__k_max=2.02)
    assert feasible.check(_load(tmp_path, ok)) is None
    bad = _mut("biquad_1mhz", section__f0="1.0 MHz", tuning__f0_min="0.707 MHz",
               tuning__f0_max="1.452 MHz", tuning__k_min=0.5, tuning__k_max=2.1)
    _refused(_load(tmp_path, bad), "tuning.f0_max", "1.41 MHz")
    ok = _mut("lp_lp_cascade", sections__0__fp="5.05 MHz", sections__0__qp=0.5,
              sections__1__fp="3 MHz", sections__1__qp=0.5, tuning__f0_min="2.525 MHz",
              tuning__f0_max="5.05 MHz")
    assert feasible.check(_load(tmp_path, ok)) is None
    bad = _mut("lp_lp_cascade", sections__0__fp="5.15 MHz", sections__0__qp=0.5)
    _refused(_load(tmp_path, bad), "sections.0.fp", "5 MHz")
    assert feasible.check(_load(tmp_path, _mut("biquad_1mhz", budget__conveyor_current="243 uA"))) is None


def test_rounded_tuning_figures(tmp_path):
    """The brief's 250 kHz section with f0_min 0.177 MHz, f0_max 0.354 MHz and k 0.5..2:
    evas.spec and evas.feasible accept the rounded figures (f0_max 0.1 % over 0.25 MHz x
    sqrt(2)); 3 % over is refused with the ratio and the bound it held."""
    s = _load(tmp_path, UNSEEN["bp_250k_q5"])
    assert feasible.check(s) is None
    d = copy.deepcopy(UNSEEN["bp_250k_q5"])
    d["tuning"]["f0_max"] = "0.365 MHz"
    with pytest.raises(spec.SpecError, match=r"^tuning.f0_max: f0_max/f0 = 1.46 exceeds sqrt\(k_max\) = 1.414"):
        _load(tmp_path, d)


def test_input_range_inside_the_supply_floor(tmp_path):
    # evas.spec refuses input_max above the floor already; check() holds it for a spec built
    # without validation too
    s = _load(tmp_path, GOOD["sh_20msps"])
    _refused(s.model_copy(update={"input_max": 1.1}), "input_max", "1.08 V")
    _refused(s.model_copy(update={"input_min": -0.1}), "input_min", "0 V")


@pytest.mark.parametrize("bad", [math.nan, math.inf, "1 MHz", None])
def test_never_a_traceback(tmp_path, bad):
    s = _load(tmp_path, GOOD["biquad_1mhz"])
    broken = s.model_copy(update={"section": s.section.model_copy(update={"f0": bad})})
    _refused(broken, "section.f0")
    with pytest.raises(spec.SpecError) as e:
        feasible.check(object())
    assert str(e.value).startswith("kind: ")
    # an unexpected failure inside the arithmetic is one line too
    c = _load(tmp_path, GOOD["video_4th"])
    weird = c.model_copy(update={"sections": [c.sections[0].model_copy(update={"fz": -1.0})]})
    with pytest.raises(spec.SpecError) as e:
        feasible.check(weird)
    assert "\n" not in str(e.value) and ": " in str(e.value)


# ------------------------------------------------------------------ evas validate = evas size's front end
def _validate(tmp_path, capsys, data):
    """(exit code, stdout, stderr) of `evas validate` on a spec dict, in process."""
    from conftest import run_validate
    return run_validate(tmp_path, capsys, data)


@pytest.mark.parametrize("label,base,changes,field,figures", RULES, ids=[r[0] for r in RULES])
def test_validate_refuses_as_size_does(tmp_path, capsys, label, base, changes, field, figures):
    """Issue 43: `evas validate` read the fields alone and answered 'ok' for specs `evas
    size` refuses at once. Each rule's refused spec now exits 2 from `evas validate` with
    the very line evas.feasible gives, the one `evas size` prints (load_user_spec)."""
    from evas import cli
    d = _mut(base, **changes)
    d["name"] = "rule_spec"                     # a worked example's name is reserved for it
    with pytest.raises(spec.SpecError) as e:
        feasible.check(_load(tmp_path, d))
    code, out, err = _validate(tmp_path, capsys, d)
    with pytest.raises(SystemExit) as ex:
        cli.load_user_spec(str(tmp_path / "spec.yaml"))
    assert ex.value.code == 2 and capsys.readouterr().err == err    # evas size's answer
    assert code == 2 and out == "" and len(err.splitlines()) == 1
    if "cascade bench takes two sections" in err:   # refused by the bench's shape first
        assert base in ("lp_lp_cascade", "video_4th") and err.startswith("sections: "), err
    else:
        assert err == str(e.value) + "\n"


@pytest.mark.parametrize("name", list(UNSEEN))
def test_validate_accepts_what_size_accepts(tmp_path, capsys, name):
    code, out, err = _validate(tmp_path, capsys, UNSEEN[name])
    assert (code, err) == (0, "") and out.strip().endswith(f"ok ({UNSEEN[name]['kind']} '{name}')")


def test_validate_refuses_the_name_size_refuses(tmp_path, capsys):
    code, out, err = _validate(tmp_path, capsys, _mut("bp_250k_q5", name="biquad"))
    assert code == 2 and out == "" and err.startswith("name: 'biquad' is reserved")
    code, out, err = _validate(tmp_path, capsys, _mut("bp_250k_q5", name="a/b"))
    assert code == 2 and err.startswith("name: 'a/b' is not a folder name")


# ------------------------------------------------------------------ docs/range (issue 43)
RANGE = ROOT / "docs" / "range"
REFUSED = {"lp2m": "section.f0: 2 MHz is above EVAS's range 100 kHz..1.41 MHz",
           "lp1m41": "tuning.f0_max: 2 MHz is above EVAS's range 100 kHz..1.41 MHz"}


@pytest.mark.parametrize("path", sorted(p for p in RANGE.glob("*.yaml") if p.name != "delivered.yaml"),
                         ids=lambda p: p.stem)
def test_range_specs_answer_as_recorded(tmp_path, capsys, path):
    """The specs measured across the range (docs/range/README.md): the two whose measured
    failure set the biquad's 1.41 MHz bound are refused at once, naming it; every other is
    accepted, as the README says (delivered, or accepted and named not delivered)."""
    code, out, err = _validate(tmp_path, capsys, yaml.safe_load(path.read_text()))
    if path.stem in REFUSED:
        assert code == 2 and err.startswith(REFUSED[path.stem]), err
    else:
        assert (code, err) == (0, ""), err
    # every spec has its measured table beside it
    assert (RANGE / "tables" / f"{path.stem}.csv").is_file()


def test_gaps_entries_of_the_range_name_specs_that_exist():
    from evas import gaps
    import re
    _, missing = gaps.load_all()
    items = {m.item: m for m in missing if m.block == "size"}
    for item in ("biquad_q_above_1", "cascade_above_1mhz", "sh_fs_c_above_30", "biquad_above_750khz"):
        text = items[item].missing + items[item].done_when
        named = [n for n in re.findall(r"docs/range/(\w+)\.yaml", text) if n != "SPEC"]
        assert named, item
        for n in named:
            assert (RANGE / f"{n}.yaml").is_file(), (item, n)


# ------------------------------------------------------------------ delivered (issue 56)
DELIVERED = RANGE / "delivered.yaml"


def _field(s, dotted, raw=False):
    """A spec field by its dotted path; 'a*b' is the product of two fields (the S/H's
    sample rate x hold capacitance, which sets its switch)."""
    if "*" in dotted:
        return math.prod(_field(s, d) for d in dotted.split("*"))
    x = s
    for k in dotted.split("."):
        x = getattr(x, k)
    return x if raw else float(x)


def _beyond(table: Path) -> list[str]:
    """Failing rows of a measured table that no `specs: all` entry of specs/gaps.yaml holds
    (the README's "delivered" is a table with none)."""
    import csv
    from evas import check, gaps
    every_spec = [g for g in gaps.load() if g.specs == "all"]
    return [f"{r['parameter']}@{r['corner']} {r['measured']}"
            for r in check.failing(list(csv.DictReader(table.open())), every_spec)]


def _inside(region: dict, s) -> bool:
    if s.kind != region["kind"]:
        return False
    for dotted, want in region.get("where", {}).items():
        got = _field(s, dotted, raw=True)
        if isinstance(want, str):
            if str(got) != want:
                return False
        elif not math.isclose(float(got or 0.0), float(want), rel_tol=1e-6):
            return False
    for dotted, (lo, hi) in region["bounds"].items():
        x = _field(s, dotted)
        if not (lo * (1 - 1e-9) <= x <= hi * (1 + 1e-9)):
            return False
    return True


def _range_specs():
    return {p.stem: spec.load(p) for p in sorted(RANGE.glob("*.yaml"))
            if p.name != "delivered.yaml" and p.stem not in REFUSED}


def test_delivered_regions_hold_against_the_measured_specs():
    """docs/range/delivered.yaml is the README's "Delivered" (issue 56: the former sentence
    named points, and specs between them failed). Each measured spec of docs/range inside a
    region delivers (every failing row of its table is a `specs: all` entry of
    specs/gaps.yaml); each region's every bound that the range itself does not set has a
    measured spec just past it that does not deliver; every region holds a measured spec."""
    regions = yaml.safe_load(DELIVERED.read_text())["regions"]
    specs_ = _range_specs()
    for reg in regions:
        inside = [n for n, s in specs_.items() if _inside(reg, s)]
        assert inside, reg["name"]
        for n in inside:
            assert _beyond(RANGE / "tables" / f"{n}.csv") == [], (reg["name"], n)
        for dotted, names in reg.get("past", {}).items():
            lo, hi = reg["bounds"][dotted]
            for n in names:
                s = specs_[n]
                x = _field(s, dotted)
                assert x > hi or x < lo, (reg["name"], n, dotted)
                # just past: inside every other bound
                others = dict(reg, bounds={k: v for k, v in reg["bounds"].items() if k != dotted})
                assert _inside(others, s), (reg["name"], n)
                assert _beyond(RANGE / "tables" / f"{n}.csv"), (reg["name"], n)
        # every bound is a range edge, measured past, or said to be unmeasured past; a range
        # edge is RANGES' own bound (evas/feasible.py)
        for dotted in reg["bounds"]:
            assert (dotted in reg.get("past", {}) or dotted in reg.get("range_edge", [])
                    or dotted in reg.get("not_measured_past", [])), (reg["name"], dotted)
        for dotted in reg.get("range_edge", []):
            r = feasible.RANGES[dotted]
            assert tuple(reg["bounds"][dotted]) == pytest.approx((r.lo, r.hi)), (reg["name"], dotted)


def test_readme_names_the_delivered_regions():
    """The README's delivered sentence points at the file the test above holds, and names
    each region's bounds as written there."""
    readme = (ROOT / "README.md").read_text()
    assert "docs/range/delivered.yaml" in readme
    for reg in yaml.safe_load(DELIVERED.read_text())["regions"]:
        assert reg["readme"] in " ".join(readme.split()), reg["name"]
