"""The brief's own words against the spec table, the specs, the corner set and the kit
(evas.briefcheck, issue 25 item 3).

Every figure is read from the brief's text by evas.briefcheck.FIGURES; none is typed in
here. The brief is ROOT/../shared/references/brief.md (EVAS_BRIEF overrides it); if it
is missing the test FAILS, it is never skipped. The planted cases change one thing in a
temporary copy and require a problem that the unchanged copy does not have."""
from __future__ import annotations

import shutil
from pathlib import Path

import pytest
import yaml

from evas import ROOT, briefcheck as bc
from evas import corners as cs

SPECS = ROOT / "specs"
BRIEF = bc.default_brief()


def _need_brief() -> Path:
    if not BRIEF.is_file():
        pytest.fail(f"the brief is not at {BRIEF} (check out ../shared or set EVAS_BRIEF); "
                    "this test fails without it, it is never skipped", pytrace=False)
    return BRIEF


def test_real_files_agree_with_the_brief():
    probs = bc.problems(_need_brief(), SPECS / "limits.yaml", SPECS, SPECS / "corners.yaml",
                        bc.default_kit_models())
    assert probs == [], "\n".join(["the files disagree with the brief:"] + probs)


def test_every_figure_is_read_from_the_brief():
    figs, probs = bc.figures(_need_brief().read_text())
    assert probs == []
    assert set(figs) == set(bc.FIGURES)


def test_constants_follow_the_code():
    """briefcheck's own constants are the ones the code uses."""
    from evas import speclimits
    assert bc.CONVEYORS_PER_SECTION == speclimits.CONVEYORS_PER_SECTION
    base = cs.monte_carlo()["base"]
    mc = cs.mc_corner()
    assert (mc.mos, mc.res, mc.cap) == tuple(base[f] + bc.MC_SUFFIX for f in ("mos", "res", "cap"))


def test_kit_name_and_default_paths(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert bc.default_kit_models() == tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    monkeypatch.setenv("EVAS_BRIEF", str(tmp_path / "b.md"))
    assert bc.default_brief() == tmp_path / "b.md"
    monkeypatch.delenv("EVAS_BRIEF")
    assert bc.default_brief() == ROOT.parent / "shared" / "references" / "brief.md"


# ------------------------------------------------------------------ planted changes
def _row(d: dict, block: str, param: str, like: str | None = None) -> dict:
    for r in d["rows"]:
        if r.get("block") == block and r.get("parameter") == param:
            return r
    if like is None:
        pytest.fail(f"limits.yaml has no row {block}.{param} to plant a change in")
    r = dict(_row(d, block, like), parameter=param)
    d["rows"].append(r)
    return r


def _drop_row(d: dict, block: str, param: str) -> None:
    d["rows"].remove(_row(d, block, param))


def _set(r: dict, **kw) -> None:
    r.update(kw)


def L(block, param, like=None, **kw):
    return lambda d: _set(_row(d, block, param, like), **kw)


def C(name, **kw):
    return lambda d: _set(d["corners"][name], **kw)


def MC(**kw):
    return lambda d: _set(d["monte_carlo"], **kw)


def BASE(**kw):
    return lambda d: _set(d["monte_carlo"]["base"], **kw)


def _drop_pc(d):
    del d["post_layout"]["extraction"]["parasitic_corner"]


def _sub(old, new):
    def f(text: str) -> str:
        assert old in text, f"the brief no longer contains {old!r}"
        return text.replace(old, new)
    return f


def _no_twin(d):
    r = _row(d, "biquad", "q_pex")
    r.update(parameter="zz_pex", reason="planted: names no schematic row", measures="-")


def _spec(path_key, *keys_value):
    *keys, value = keys_value

    def f(d):
        x = d
        for k in keys[:-1]:
            x = x[k]
        x[keys[-1]] = value
    return path_key, f


def _drop_lib_section(name):
    def f(kit: Path):
        lib = kit / "cornerRES.lib"
        text = lib.read_text()
        assert f".LIB {name}\n" in text
        lib.write_text(text.replace(f".LIB {name}\n", "* section removed\n"))
    return f


# (id, file, change, a word the new problem must contain)
CASES = [
    # limits.yaml against the brief's figures
    ("noise_75", "limits", L("sh", "noise", max=75.0), "sh.noise"),
    ("noise_unit_mV", "limits", L("sh", "noise", unit="mV"), "sh.noise"),
    ("noise_brief_column", "limits", L("sh", "noise", brief="1 pF hold gives 75 uV rms"), "sh.noise"),
    ("tune_min_max_0p742", "limits", L("biquad", "f0_tune_min", max=0.742), "biquad.f0_tune_min"),
    ("tune_min_window", "limits", L("biquad", "f0_tune_min", min=0.672), "biquad.f0_tune_min"),
    ("tune_max_max_1p48", "limits", L("biquad", "f0_tune_max", max=1.48), "biquad.f0_tune_max"),
    ("tune_max_min_1p34", "limits", L("biquad", "f0_tune_max", min=1.34), "biquad.f0_tune_max"),
    ("mc_gain_err_k2_7p5", "limits", L("eccii", "mc_gain_err_k2", "mc_gain_err_k1", max=7.5),
     "eccii.mc_gain_err_k2"),
    ("mc_gain_err_k0p5_form", "limits",
     L("eccii", "mc_gain_err_k0p5", "mc_gain_err_k1", corners="form"), "eccii.mc_gain_err_k0p5"),
    ("gain_err_k1_removed", "limits", lambda d: _drop_row(d, "eccii", "gain_err_k1"),
     "eccii.gain_err_k1"),
    ("gain_err_k3_name", "limits", L("eccii", "gain_err_k2", parameter="gain_err_k3"), "gain_err_k3"),
    ("gain_err_k2_at_k1", "limits", L("eccii", "gain_err_k2", measures="step at k = 1",
                                      trim="k = 1"), "eccii.gain_err_k2"),
    ("gain_err_k0p5_6", "limits", L("eccii", "gain_err_k0p5", max=6.0), "eccii.gain_err_k0p5"),
    ("eccii_supply_300", "limits", L("eccii", "supply_current", max=300.0), "eccii.supply_current"),
    ("biquad_supply_2500", "limits", L("biquad", "supply_current", max=2500.0), "biquad.supply_current"),
    ("video_supply_2000", "limits", L("video4", "supply_current", max=2000.0), "video4.supply_current"),
    ("biquad_thd_2p5", "limits", L("biquad", "thd", max=2.5), "biquad.thd"),
    ("biquad_thd_fmax_2p5", "limits", L("biquad", "thd_fmax", max=2.5), "biquad.thd_fmax"),
    ("biquad_thd_f0_min", "limits", L("biquad", "thd_f0", min=0.1), "biquad.thd_f0"),
    ("eccii_thd_2p5", "limits", L("eccii", "thd", max=2.5), "eccii.thd"),
    ("video_thd_2p5", "limits", L("video4", "thd", max=2.5), "video4.thd"),
    ("area_0p3", "limits", L("biquad", "area", max=0.3), "biquad.area"),
    ("area_unit_um2", "limits", L("biquad", "area", unit="um2"), "biquad.area"),
    ("sfdr_55", "limits", L("sh", "sfdr", min=55.0), "sh.sfdr"),
    ("sfdr_direction", "limits", L("sh", "sfdr", min=None, max=60.0), "sh.sfdr"),
    ("mc_sfdr_tt", "limits", L("sh", "mc_sfdr", corners="tt"), "sh.mc_sfdr"),
    ("f0_window_off", "limits", L("biquad", "f0", min=1.1, max=1.2), "biquad.f0"),
    ("f0_brief_2MHz", "limits", L("biquad", "f0", brief="f0 is 2 MHz"), "biquad.f0"),
    ("kb0_trim_4", "limits", L("biquad", "kb0_trim", max=4.0), "biquad.kb0_trim"),
    ("mc_runs_20", "limits", L("biquad", "mc_yield", measures="share of 20 fixed-seed mismatch runs"),
     "biquad.mc_yield"),
    ("pex_row_tt", "limits", L("biquad", "f0_pex", corners="tt"), "biquad.f0_pex"),
    ("pex_row_no_twin", "limits", _no_twin, "biquad.zz_pex"),
    # corners.yaml against the brief, the specs and the kit
    ("slow_res_bcs", "corners", C("slow", res="res_bcs"), "corners.slow"),
    ("fast_cap_wcs", "corners", C("fast", cap="cap_wcs"), "corners.fast"),
    ("slow_vdd_1p2", "corners", C("slow", vdd=1.2), "corners.slow.vdd"),
    ("tt_vdd_1p1", "corners", C("tt", vdd=1.1), "corners.tt.vdd"),
    ("slow_temp_27", "corners", C("slow", temp=27), "corners.slow.temp"),
    ("fast_temp_0", "corners", C("fast", temp=0), "corners.fast.temp"),
    ("tt_temp_25", "corners", C("tt", temp=25), "corners.tt.temp"),
    ("mc_n_ci_20", "corners", MC(n_ci=20), "n_ci"),
    ("mc_seed_float", "corners", MC(seed=1.5), "seed"),
    ("mc_base_vdd_1p2", "corners", BASE(vdd=1.2), "monte_carlo.base.vdd"),
    ("mc_base_mos_ss", "corners", BASE(mos="mos_ss"), "monte_carlo.base"),
    ("mos_xx", "corners", C("sf", mos="mos_xx"), "mos_xx"),
    ("mc_base_not_in_kit", "corners", BASE(cap="cap_xx"), "cap_xx_mismatch"),
    ("short_form_two", "corners", lambda d: d["forms"].update(short=["tt", "slow"]), "forms.short"),
    ("full_form_unknown", "corners", lambda d: d["forms"]["full"].append("hot"), "forms.full"),
    ("post_layout_no_parasitic_corner", "corners", _drop_pc, "parasitic_corner"),
    ("post_layout_corners_tt", "corners", lambda d: d["post_layout"].update(corners="tt"),
     "post_layout.corners"),
    ("post_layout_removed", "corners", lambda d: d.pop("post_layout"), "post_layout"),
    # the brief's words changed: the files then disagree with it
    ("brief_70uV", "brief", _sub("64 uV", "70 uV"), "sh.noise"),
    ("brief_200uA", "brief", _sub("at most 250 uA", "at most 200 uA"), "supply_current"),
    ("brief_floor_1p1", "brief", _sub("floor of 1.08 V", "floor of 1.1 V"), "vdd"),
    ("brief_20_runs", "brief", _sub("40 fixed-seed runs", "20 fixed-seed runs"), "n_ci"),
    ("brief_thd_1", "brief", _sub("THD stays below 2%", "THD stays below 1%"), "thd"),
    ("brief_pattern_lost", "brief", _sub("SFDR of at least", "SFDR above"), "brief: cannot read"),
    ("brief_missing", "brief", None, "brief: cannot read"),
    # the kit
    ("kit_nokit", "kit", "nokit", "nokit"),
    ("kit_without_res_wcs", "kit", _drop_lib_section("res_wcs"), "res_wcs"),
]
# the specs (values in the specs' own units)
for cid, keys, word in [
    ("sh_2pF", ("sh", "hold_cap", "2 pF"), "sh_20msps.yaml hold_cap"),
    ("sh_sfdr_55", ("sh", "sfdr", "55 dB"), "sh_20msps.yaml sfdr"),
    ("sh_40MSps", ("sh", "sample_rate", "40 MS/s"), "sh_20msps.yaml sample_rate"),
    ("sh_floor_1V", ("sh", "supply", "vdd_floor", "1.0 V"), "sh_20msps.yaml supply.vdd_floor"),
    ("biquad_f0_min", ("biquad", "tuning", "f0_min", "0.75 MHz"), "biquad_1mhz.yaml tuning.f0_min"),
    ("biquad_area_0p3", ("biquad", "budget", "area", "0.3 mm2"), "biquad_1mhz.yaml budget.area"),
    ("biquad_conveyor_300", ("biquad", "budget", "conveyor_current", "300 uA"),
     "biquad_1mhz.yaml budget.conveyor_current"),
    ("biquad_vdd_1p1", ("biquad", "supply", "vdd", "1.1 V"), "biquad_1mhz.yaml supply.vdd"),
    ("biquad_temp_max_125", ("biquad", "supply", "temp_max", "125 degC"), "temp"),
    ("biquad_q_0p8", ("biquad", "section", "q", 0.8), "biquad_1mhz.yaml section.q"),
    ("video_qp2", ("video", "sections", 1, "qp", 0.7), "video_4th.yaml sections.1.qp"),
    ("video_k_max", ("video", "tuning", "k_max", 3.0), "video_4th.yaml tuning.k_min/k_max"),
]:
    CASES.append((cid, *_spec(*keys), word))
CASES.append(("sh_spec_missing", "sh", None, "sh_20msps.yaml"))


@pytest.fixture
def copies(tmp_path):
    """Temporary copies of the brief, limits.yaml, the specs and corners.yaml."""
    d = tmp_path / "specs"
    d.mkdir()
    for f in (*bc.SPEC_FILES.values(), "limits.yaml", "corners.yaml"):
        shutil.copy(SPECS / f, d / f)
    shutil.copy(_need_brief(), tmp_path / "brief.md")
    return {"brief": tmp_path / "brief.md", "limits": d / "limits.yaml", "specs": d,
            "corners": d / "corners.yaml", "kit": bc.default_kit_models()}


def _run(p: dict) -> list[str]:
    return bc.problems(p["brief"], p["limits"], p["specs"], p["corners"], p["kit"])


@pytest.mark.parametrize("target,change,word", [c[1:] for c in CASES], ids=[c[0] for c in CASES])
def test_planted_change_is_reported(copies, tmp_path, target, change, word):
    before = _run(copies)
    if target == "brief":
        path = copies["brief"]
        if change is None:
            path.unlink()
        else:
            path.write_text(change(path.read_text()))
    elif target == "kit":
        if change == "nokit":
            copies["kit"] = tmp_path / "nokit" / "libs.tech" / "ngspice" / "models"
        else:
            kit = tmp_path / "kit"
            shutil.copytree(copies["kit"], kit,
                            ignore=lambda _d, names: [n for n in names if not n.startswith("corner")])
            change(kit)
            copies["kit"] = kit
    else:
        path = (copies[target] if target in ("limits", "corners")
                else copies["specs"] / bc.SPEC_FILES[target])
        if change is None:
            path.unlink()
        else:
            data = yaml.safe_load(path.read_text())
            change(data)
            path.write_text(yaml.safe_dump(data, sort_keys=False, allow_unicode=True))
    after = _run(copies)
    new = [p for p in after if p not in before]
    assert new, f"the planted change ({target}) was not reported"
    assert any(word in p for p in new), (f"no new problem names {word!r}:\n" + "\n".join(new))
