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
    ("infeasible tuning", "biquad_1mhz", ("tuning", "f0_max"), "1.6 MHz", False, "tuning.f0_max: infeasible"),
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
