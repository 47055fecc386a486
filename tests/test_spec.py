"""evas validate: good specs pass; each kind of bad input exits 2 with one line
`field: reason` and writes nothing."""
import copy
import os
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from evas import spec

ROOT = Path(__file__).resolve().parent.parent
GOOD = {n: yaml.safe_load((ROOT / "specs" / f"{n}.yaml").read_text())
        for n in ("biquad_1mhz", "video_4th", "sh_20msps")}


@pytest.mark.parametrize("name", list(GOOD))
def test_good_specs_validate(name):
    s = spec.from_dict(GOOD[name])
    assert s.name == name


def _mut(name, path, value=None, delete=False):
    d = copy.deepcopy(GOOD[name])
    node = d
    for k in path[:-1]:
        node = node[k]
    if delete:
        del node[path[-1]]
    else:
        node[path[-1]] = value
    return d


BAD = [
    ("missing field", "biquad_1mhz", ("section", "f0"), None, True, "section.f0: missing field"),
    ("unknown key", "biquad_1mhz", ("section", "fc"), "1 MHz", False, "section.fc: unknown key"),
    ("wrong unit", "biquad_1mhz", ("section", "f0"), "1 MV", False, "section.f0: "),
    ("no unit", "biquad_1mhz", ("budget", "area"), 0.25, False, "budget.area: "),
    ("negative", "biquad_1mhz", ("budget", "conveyor_current"), "-250 uA", False, "budget.conveyor_current: "),
    ("zero", "sh_20msps", ("hold_cap",), "0 pF", False, "hold_cap: "),
    ("zero q", "biquad_1mhz", ("section", "q"), 0, False, "section.q: "),
    ("floor above supply", "biquad_1mhz", ("supply", "vdd_floor"), "1.3 V", False, "supply.vdd_floor: floor above supply"),
    ("infeasible f0", "biquad_1mhz", ("section", "f0"), "3 MHz", False, "section.f0: infeasible"),
    ("infeasible tuning", "biquad_1mhz", ("tuning", "f0_max"), "1.6 MHz", False, "tuning.f0_max: f0_max/f0 = 1.6 exceeds sqrt(k_max)"),
    ("infeasible source", "sh_20msps", ("source_impedance",), "10 kOhm", False, "source_impedance: infeasible"),
    ("unknown kind", "biquad_1mhz", ("kind",), "ladder", False, "kind: unknown kind"),
]


@pytest.mark.parametrize("label,name,path,value,delete,expect", BAD, ids=[b[0] for b in BAD])
def test_bad_spec_message(label, name, path, value, delete, expect):
    with pytest.raises(spec.SpecError) as e:
        spec.from_dict(_mut(name, path, value, delete))
    msg = str(e.value)
    assert msg.startswith(expect), msg
    assert "\n" not in msg


@pytest.mark.parametrize("label,name,path,value,delete,expect", BAD[:4] + BAD[7:9],
                         ids=[b[0] for b in BAD[:4] + BAD[7:9]])
def test_cli_bad_spec_exits_2_writes_nothing(tmp_path, label, name, path, value, delete, expect):
    f = tmp_path / "bad.yaml"
    f.write_text(yaml.safe_dump(_mut(name, path, value, delete)))
    before = set(tmp_path.iterdir())
    reports_before = sorted((ROOT / "reports").rglob("*")) if (ROOT / "reports").exists() else []
    p = subprocess.run([sys.executable, "-m", "evas.cli", "validate", str(f)],
                       capture_output=True, text=True, cwd=tmp_path)
    assert p.returncode == 2
    lines = p.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith(expect), p.stderr
    assert set(tmp_path.iterdir()) == before
    # hand and size refuse the same spec and write nothing either
    for cmd in (["hand", str(f), "--json"], ["size", str(f)]):
        q = subprocess.run([sys.executable, "-m", "evas.cli", *cmd], capture_output=True,
                           text=True, cwd=tmp_path)
        assert q.returncode == 2 and q.stdout == ""
    reports_after = sorted((ROOT / "reports").rglob("*")) if (ROOT / "reports").exists() else []
    assert reports_after == reports_before


def test_cli_good_spec_exit_0():
    p = subprocess.run([sys.executable, "-m", "evas.cli", "validate",
                        str(ROOT / "specs" / "biquad_1mhz.yaml")], capture_output=True, text=True)
    assert p.returncode == 0, p.stderr


def test_bad_yaml_and_missing_file(tmp_path):
    f = tmp_path / "x.yaml"
    f.write_text("kind: [biquad\n")
    with pytest.raises(spec.SpecError, match=r"^spec: not valid YAML"):
        spec.load(f)
    with pytest.raises(spec.SpecError, match=r"^spec: no such file"):
        spec.load(tmp_path / "nope.yaml")


# ---------------------------------------------------------------- issue 15, item 4: bad specs
# Each case: (id, spec, key path, value, expected message prefix). The prefix names the
# field and the reason class, so a spec that used to pass (or fail for another reason)
# makes the test fail.
INF, NAN = float("inf"), float("nan")

BAD_VALUES = [
    # non-finite numbers, plain and inside unit strings
    ("inf k_max", "biquad_1mhz", ("tuning", "k_max"), INF, "tuning.k_max: must be a finite number"),
    ("nan q", "biquad_1mhz", ("section", "q"), NAN, "section.q: must be a finite number"),
    ("-inf q", "biquad_1mhz", ("section", "q"), -INF, "section.q: must be a finite number"),
    ("inf gain", "biquad_1mhz", ("section", "gains", "lp"), INF, "section.gains.lp: must be a finite number"),
    ("nan gain", "biquad_1mhz", ("section", "gains", "bp"), NAN, "section.gains.bp: must be a finite number"),
    ("inf printed_H", "video_4th", ("printed_H",), INF, "printed_H: must be a finite number"),
    ("inf dc_gain", "video_4th", ("dc_gain",), INF, "dc_gain: must be a finite number"),
    ("inf Hz string", "video_4th", ("sections", 0, "fp"), "1e400 Hz", "sections.0.fp: must be a finite number"),
    ("inf mm2 string", "biquad_1mhz", ("budget", "area"), "1e400 mm2", "budget.area: must be a finite number"),
    ("inf A string", "sh_20msps", ("budget", "conveyor_current"), "1e400 A", "budget.conveyor_current: must be a finite number"),
    ("inf float unit field", "biquad_1mhz", ("section", "f0"), INF, "section.f0: must be a finite number"),
    ("nan float unit field", "sh_20msps", ("hold_cap",), NAN, "hold_cap: must be a finite number"),
    ("huge int", "video_4th", ("sections", 1, "qp"), 10 ** 400, "sections.1.qp: must be a finite number"),
    # absurd magnitudes
    ("area 1e30 mm2", "biquad_1mhz", ("budget", "area"), "1e30 mm2", "budget.area: out of range"),
    ("pole 1e30 Hz", "video_4th", ("sections", 0, "fp"), "1e30 Hz", "sections.0.fp: out of range"),
    ("zero 1 Hz", "video_4th", ("sections", 0, "fz"), "1 Hz", "sections.0.fz: out of range"),
    ("zero far from pole", "video_4th", ("sections", 0, "fz"), "10 kHz", "sections.0.fz: "),
    ("current 1 MA", "biquad_1mhz", ("budget", "conveyor_current"), "1e6 A", "budget.conveyor_current: out of range"),
    ("hold cap 1e-6 fF", "sh_20msps", ("hold_cap",), "1e-6 fF", "hold_cap: out of range"),
    ("sfdr 1 dB", "sh_20msps", ("sfdr",), "1 dB", "sfdr: out of range"),
    ("below absolute zero", "biquad_1mhz", ("supply", "temp_min"), "-1000 degC", "supply.temp_min: out of range"),
    ("q 1e-9", "biquad_1mhz", ("section", "q"), 1e-9, "section.q: out of range"),
    ("k_max 1e9", "biquad_1mhz", ("tuning", "k_max"), 1e9, "tuning.k_max: out of range"),
    ("dc_gain 1e30", "video_4th", ("dc_gain",), 1e30, "dc_gain: out of range"),
    ("gain 1e-300", "biquad_1mhz", ("section", "gains", "bp"), 1e-300, "section.gains.bp: out of range"),
    ("sample rate 1e30", "sh_20msps", ("sample_rate",), "1e30 S/s", "sample_rate: out of range"),
    ("source 1e-30 Ohm", "sh_20msps", ("source_impedance",), "1e-30 Ohm", "source_impedance: out of range"),
    # ranges in the wrong order, every spec kind
    ("cascade f0 order", "video_4th", ("tuning", "f0_min"), "6 MHz", "tuning.f0_min: must be below"),
    ("cascade k order", "video_4th", ("tuning", "k_min"), 3.0, "tuning.k_min: must be below"),
    ("biquad f0 order", "biquad_1mhz", ("tuning", "f0_max"), "0.5 MHz", "tuning.f0_min: must be below"),
    ("biquad k order", "biquad_1mhz", ("tuning", "k_min"), 2.5, "tuning.k_min: must be below"),
    ("sh input order", "sh_20msps", ("input_min",), "0.95 V", "input_min: must be below"),
    ("temp order", "sh_20msps", ("supply", "temp_min"), "100 degC", "supply.temp_min: must be below"),
    ("cascade temp order", "video_4th", ("supply", "temp_max"), "-50 degC", "supply.temp_min: must be below"),
    # gains that would divide by zero in the hand analysis
    ("all gains zero", "biquad_1mhz", ("section", "gains"), {"lp": 0, "bp": 0, "hp": 0}, "section.gains: "),
    ("lpnotch without lp gain", "biquad_1mhz", ("section",),
     {"response": "lpnotch", "f0": "1 MHz", "q": 0.707, "fz": "1.5 MHz",
      "gains": {"lp": 0.0, "bp": 1.0}}, "section.gains.lp: "),
    ("lp section without lp gain", "biquad_1mhz", ("section",),
     {"response": "lp", "f0": "1 MHz", "q": 0.707, "gains": {"hp": 1.0}}, "section.gains.lp: "),
    # odd types
    ("kind is a list", "biquad_1mhz", ("kind",), ["biquad"], "kind: "),
    ("key with newline", "biquad_1mhz", ("bad\nkey",), 1, "bad"),
]


@pytest.mark.parametrize("label,name,path,value,expect", BAD_VALUES, ids=[b[0] for b in BAD_VALUES])
def test_bad_value_rejected(label, name, path, value, expect):
    with pytest.raises(spec.SpecError) as e:
        spec.from_dict(_mut(name, path, value))
    msg = str(e.value)
    assert msg.startswith(expect), msg
    assert "\n" not in msg and "\r" not in msg


# the ranges issue 20 plans must stay valid (bounds are generous beyond them)
def _biquad(f0, q, kmin=0.5, kmax=2.0):
    d = copy.deepcopy(GOOD["biquad_1mhz"])
    d["section"]["f0"] = f"{f0} Hz"
    d["section"]["q"] = q
    d["tuning"].update(f0_min=f"{f0 * (kmin ** 0.5)} Hz", f0_max=f"{f0 * (kmax ** 0.5) * 0.999} Hz",
                       k_min=kmin, k_max=kmax)
    return d


def _sh(rate, cap, sfdr):
    d = copy.deepcopy(GOOD["sh_20msps"])
    d.update(sample_rate=f"{rate} S/s", hold_cap=f"{cap} F", sfdr=f"{sfdr} dB",
             source_impedance="10 Ohm")
    return d


@pytest.mark.parametrize("f0", [100e3, 1e6, 5e6])
@pytest.mark.parametrize("q", [0.5, 0.707, 10])
def test_issue20_biquad_range_valid(f0, q):
    """The corners of issue 20's range validate, and the hand analysis designs them by the
    brief's equal-R, equal-C laws: w0 = 1/RC and Q = R5/R. R is set by the node swing:
    0.15 V across R at the largest node current 0.5 IA = 10 uA (IA = 20 uA) gives
    R = 15 kOhm, so C = 1/(2 pi f0 x 15 kOhm): 106.1 pF at 100 kHz, 10.61 pF at 1 MHz,
    2.122 pF at 5 MHz (2 pi x 1e6 x 15e3 = 9.425e10, 1/that = 1.0610e-11)."""
    from evas import analysis
    s = spec.from_dict(_biquad(f0, q))
    assert s.section.f0 == pytest.approx(f0) and s.section.q == q
    h = analysis.hand(s)
    R, C = h["section"]["R"], h["section"]["C"]
    assert R["R1"] == R["R2"] == R["R3"] == R["R7"] and C["C1"] == C["C2"]
    assert analysis.ia_for(q, s.tuning.f0_max) == 20e-6        # IA floor = ceiling (20 uA)
    assert R["R1"] == pytest.approx(15e3)
    assert C["C1"] == pytest.approx({100e3: 106.10e-12, 1e6: 10.610e-12, 5e6: 2.1221e-12}[f0], rel=1e-4)
    assert R["R5"] == pytest.approx(q * 15e3)
    co = h["section"]["coefficients"]
    assert co["f0"] == pytest.approx(f0) and co["Q"] == pytest.approx(q)
    # tuning by kb0: (f0_min/f0)^2 = 0.5 and (f0_max/f0)^2 = 2 x 0.999^2 = 1.996002
    assert h["tuning"]["kb0_for_f0_min"] == pytest.approx(0.5)
    assert h["tuning"]["kb0_for_f0_max"] == pytest.approx(1.996002)


@pytest.mark.parametrize("rate", [1e6, 40e6])
@pytest.mark.parametrize("cap", [0.5e-12, 4e-12])
@pytest.mark.parametrize("sfdr", [50, 70])
def test_issue20_sh_range_valid(rate, cap, sfdr):
    """The corners of issue 20's S/H range validate. kT/C at 27 C by hand: kT =
    1.380649e-23 x 300.15 = 4.1440e-21 J; sqrt(kT / 0.5 pF) = 91.04 uV, sqrt(kT / 4 pF) =
    32.19 uV. The track phase is 0.45 T: 450 ns at 1 MS/s, 11.25 ns at 40 MS/s. The spec's
    settling check passed, so the Ron budget left for the switch is positive."""
    from evas import analysis
    d = _sh(rate, cap, sfdr)
    if rate == 40e6 and cap == 4e-12 and sfdr == 70:
        d["source_impedance"] = "1 Ohm"
    s = spec.from_dict(d)
    assert (s.sample_rate, s.hold_cap, s.sfdr) == pytest.approx((rate, cap, sfdr))
    h = analysis.hand(s)
    assert h["ktc_noise_uV"] == pytest.approx({0.5e-12: 91.04, 4e-12: 32.19}[cap], abs=0.01)
    assert h["t_track_s"] == pytest.approx({1e6: 450e-9, 40e6: 11.25e-9}[rate])
    assert h["ron_max_ohm"] > 0


@pytest.mark.parametrize("name", list(GOOD))
def test_hand_on_good_specs_no_crash(name):
    """The worked specs, with a figure from each worked out by hand: the 1 MHz section's C
    = 1/(2 pi x 1 MHz x 15 kOhm) = 10.61 pF; the cascade's H = (fP1/fZ1)^2 =
    (3.46/4.83)^2 = 0.7164^2 = 0.5132 (not the printed 2); the S/H's kT/C at 1 pF and
    27 C = sqrt(4.1440e-21 / 1e-12) = 64.37 uV (the brief's 64 uV)."""
    from evas import analysis
    h = analysis.hand(spec.from_dict(GOOD[name]))
    if name == "biquad_1mhz":
        assert h["section"]["C"]["C1"] == pytest.approx(10.61e-12, rel=1e-3)
        assert h["section"]["coefficients"]["Q"] == pytest.approx(0.707)
    elif name == "video_4th":
        assert h["H"] == pytest.approx(0.5132, abs=1e-4) and h["H_printed"] == 2.0
    else:
        assert h["ktc_noise_uV"] == pytest.approx(64.37, abs=0.01)


@pytest.mark.parametrize("response,gains", [
    ("lp", {"lp": 1.0}), ("bp", {"bp": 2.0}), ("hp", {"hp": 0.5}),
    ("lpnotch", {"lp": 1.0}), ("universal", {"hp": 1.0}), ("universal", {"lp": 1e-3, "bp": 1e3}),
])
def test_hand_on_valid_variants_no_crash(response, gains):
    from evas import analysis
    d = copy.deepcopy(GOOD["biquad_1mhz"])
    d["section"] = {"response": response, "f0": "1 MHz", "q": 0.707, "gains": gains}
    if response == "lpnotch":
        d["section"]["fz"] = "1.4 MHz"
    h = analysis.hand(spec.from_dict(d))
    import math
    assert math.isfinite(h["section"]["coefficients"]["f0"])


RAW = [
    ("yaml .inf", "biquad_1mhz", "  q: 0.707\n", "  q: .inf\n", "section.q: must be a finite number"),
    ("yaml -.inf", "biquad_1mhz", "  k_min: 0.5\n", "  k_min: -.inf\n", "tuning.k_min: must be a finite number"),
    ("yaml .nan", "video_4th", "dc_gain: 1.0\n", "dc_gain: .nan\n", "dc_gain: must be a finite number"),
    ("yaml 1.0e+400", "video_4th", "printed_H: 2.0\n", "printed_H: 1.0e+400\n", "printed_H: must be a finite number"),
    ("yaml 1e400 Hz", "biquad_1mhz", "  f0_max: 1.41 MHz\n", "  f0_max: 1e400 Hz\n", "tuning.f0_max: must be a finite number"),
    ("yaml area 1e30 mm2", "biquad_1mhz", "  area: 0.25 mm2\n", "  area: 1e30 mm2\n", "budget.area: out of range"),
    ("yaml cascade order", "video_4th", "  f0_min: 1.8 MHz\n", "  f0_min: 5 MHz\n", "tuning.f0_min: must be below"),
    ("yaml zero 1 Hz", "video_4th", "fz: 4.83 MHz", "fz: 1 Hz", "sections.0.fz: out of range"),
]


def _raw(name, old, new):
    text = (ROOT / "specs" / f"{name}.yaml").read_text()
    assert old in text
    return text.replace(old, new, 1)


@pytest.mark.parametrize("label,name,old,new,expect", RAW, ids=[r[0] for r in RAW])
def test_bad_yaml_text(tmp_path, label, name, old, new, expect):
    f = tmp_path / "bad.yaml"
    f.write_text(_raw(name, old, new))
    with pytest.raises(spec.SpecError) as e:
        spec.load(f)
    assert str(e.value).startswith(expect), str(e.value)


FILES = [
    ("binary", b"\x00\x01\x02\xff\xfe\x89PNG\r\n\x1a\n" + bytes(range(256)), "spec: "),
    ("latin-1", "kind: biquad\nname: caf\xe9\n".encode("latin-1"), "spec: not UTF-8"),
    ("utf-16", "kind: biquad\n".encode("utf-16"), "spec: "),
    ("empty", b"", "spec: empty"),
    ("only comments", b"# nothing\n", "spec: empty"),
    ("list", b"- kind: biquad\n- name: x\n", "spec: top level must be a mapping"),
    ("scalar", b"biquad\n", "spec: top level must be a mapping"),
    ("nul byte", b"kind: biquad\x00\n", "spec: "),
    ("deep nesting", b"[" * 100000 + b"]" * 100000, "spec: "),
]


@pytest.mark.parametrize("label,data,expect", FILES, ids=[f[0] for f in FILES])
def test_bad_file_rejected(tmp_path, label, data, expect):
    f = tmp_path / "bad.yaml"
    f.write_bytes(data)
    with pytest.raises(spec.SpecError) as e:
        spec.load(f)
    msg = str(e.value)
    assert msg.startswith(expect), msg
    assert "\n" not in msg


def test_directory_and_missing_file(tmp_path):
    with pytest.raises(spec.SpecError, match=r"^spec: "):
        spec.load(tmp_path)
    with pytest.raises(spec.SpecError, match=r"^spec: no such file"):
        spec.load(tmp_path / "missing.yaml")


def _snapshot(root):
    """Listing, mtimes and sizes of everything under root/reports and root/build."""
    out = {}
    for d in ("reports", "build"):
        base = root / d
        out[d] = base.exists()
        if base.exists():
            for q in base.rglob("*"):
                st = q.stat()
                out[str(q.relative_to(root))] = (st.st_mtime_ns, st.st_size)
    return out


EVAS = ROOT / ".venv" / "bin" / "evas"
CLI_CASES = [
    ("binary", b"\xff\xfe\x00\x00garbage\x80\x81", "spec: "),
    ("empty", b"", "spec: "),
    ("list", b"- 1\n- 2\n", "spec: "),
    ("yaml .inf", _raw("biquad_1mhz", "  q: 0.707\n", "  q: .inf\n").encode(), "section.q: "),
    ("1e400 Hz", _raw("video_4th", "fp: 2.65 MHz", "fp: 1e400 Hz").encode(), "sections.1.fp: "),
    ("area 1e30", _raw("sh_20msps", "area: 0.05 mm2", "area: 1e30 mm2").encode(), "budget.area: "),
    ("cascade order", _raw("video_4th", "  k_min: 0.5\n", "  k_min: 5\n").encode(), "tuning.k_min: "),
    ("lpnotch lp gain 0", _raw("biquad_1mhz", "  response: universal\n",
                                "  response: lpnotch\n  fz: 1.4 MHz\n").replace(
        "lp: 1.0", "lp: 0.0").encode(), "section.gains.lp: "),
]


@pytest.fixture(scope="module")
def project_copy(tmp_path_factory):
    """A private copy of the project (evas/, specs/, reports/, build/) so the
    writes-nothing check cannot be disturbed by other jobs writing to the real tree.
    PYTHONPATH puts it ahead of the editable install, so .venv/bin/evas runs it."""
    import shutil
    root = tmp_path_factory.mktemp("proj")
    shutil.copytree(ROOT / "evas", root / "evas", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "specs", root / "specs")
    (root / "reports" / "biquad_1mhz").mkdir(parents=True)
    (root / "reports" / "spec_table.csv").write_text("sentinel\n")
    (root / "build").mkdir()
    env = dict(os.environ, PYTHONPATH=str(root), PYTHONDONTWRITEBYTECODE="1")
    p = subprocess.run([str(ROOT / ".venv" / "bin" / "python"), "-c",
                        "import evas; print(evas.ROOT)"], env=env, capture_output=True, text=True,
                       cwd=root)
    assert p.stdout.strip() == str(root), p.stdout + p.stderr
    return root, env


@pytest.mark.parametrize("label,data,expect", CLI_CASES, ids=[c[0] for c in CLI_CASES])
def test_real_cli_bad_spec(tmp_path, project_copy, label, data, expect):
    assert EVAS.exists(), ".venv/bin/evas not installed (make install): this test is not skipped"
    root, env = project_copy
    f = tmp_path / "spec.yaml"
    f.write_bytes(data)
    before, tmp_before = _snapshot(root), sorted(tmp_path.iterdir())
    for cmd in (["validate"], ["hand", "--json"], ["hand"], ["size"]):
        p = subprocess.run([str(EVAS), cmd[0], str(f), *cmd[1:]], capture_output=True,
                           text=True, cwd=root, env=env, timeout=120)
        assert p.returncode == 2, (cmd, p.returncode, p.stderr)
        lines = p.stderr.splitlines()
        assert len(lines) == 1 and lines[0].startswith(expect), (cmd, p.stderr)
        assert p.stdout == ""
    assert _snapshot(root) == before
    assert sorted(tmp_path.iterdir()) == tmp_before
    # and the installed CLI on the real tree gives the same single line
    p = subprocess.run([str(EVAS), "validate", str(f)], capture_output=True, text=True,
                       cwd=tmp_path, timeout=120)
    assert p.returncode == 2 and p.stderr.splitlines() == lines, p.stderr
