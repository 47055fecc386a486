"""The lock of the spec table (specs/limits.lock, issue 25 item 2): a locked row is never
loosened, redefined or deleted, whatever reason specs/limits.yaml writes beside it; a new
row must be locked; a tightening is accepted only through `python -m evas.limits tighten`
and recorded in the lock. Every test runs on a temporary copy of limits.yaml and a
temporary lock written by `init` from it, so none depends on the real lock."""
import copy
import difflib
import json
import shutil

import pytest
import yaml

from evas import limits

REAL_LIMITS = limits.LIMITS
REAL_LOCK = limits.LOCK
_LOADER = getattr(yaml, "CSafeLoader", yaml.SafeLoader)     # libyaml when present: the
_DUMPER = getattr(yaml, "CSafeDumper", yaml.SafeDumper)     # tests edit the table often
REASON = "the hand analysis of the kT/C floor at 85 C leaves 2 dB of margin here"


class Table:
    """A temporary limits.yaml and its lock (written by `init`), and ways to change them."""

    def __init__(self, tmp_path, monkeypatch, capsys):
        self.yaml, self.lock_path, self.capsys = tmp_path / "limits.yaml", tmp_path / "limits.lock", capsys
        shutil.copy(REAL_LIMITS, self.yaml)
        self._data = yaml.load(self.yaml.read_text(), Loader=_LOADER)
        monkeypatch.setattr(limits, "LIMITS", self.yaml)
        monkeypatch.setattr(limits, "LOCK", self.lock_path)
        limits.load.cache_clear()
        assert self.cli("init") == (0, f"{self.lock_path}: {len(self.data()['rows'])} rows locked", "")

    def data(self) -> dict:
        return copy.deepcopy(self._data)

    def edit(self, mutate) -> None:
        d = self.data()
        mutate(d)
        self.yaml.write_text(yaml.dump(d, Dumper=_DUMPER, sort_keys=False, allow_unicode=True))
        self._data = d
        limits.load.cache_clear()

    def set(self, key: str, **fields) -> None:
        def put(d):
            for r in d["rows"]:
                if f"{r['block']}.{r['parameter']}" == key:
                    r.update(fields)
                    return
            raise KeyError(key)
        self.edit(put)

    def lock(self) -> dict:
        return json.loads(self.lock_path.read_text())

    def lock_bytes(self) -> bytes:
        return self.lock_path.read_bytes()

    def cli(self, *argv) -> tuple[int, str, str]:
        self.capsys.readouterr()
        rc = limits.main(list(argv))
        out, err = self.capsys.readouterr()
        limits.load.cache_clear()
        return rc, out.strip(), err.strip()

    def refusal(self) -> str:
        limits.load.cache_clear()
        with pytest.raises(limits.LimitsError) as e:
            limits.load()
        limits.load.cache_clear()
        return str(e.value)


@pytest.fixture
def table(tmp_path, monkeypatch, capsys):
    t = Table(tmp_path, monkeypatch, capsys)
    yield t
    limits.load.cache_clear()
    assert limits.LOCK != REAL_LOCK


# ------------------------------------------------------------------ init

def test_init_locks_every_row_with_its_whole_definition(table):
    d = table.data()
    lock = table.lock()
    assert sorted(lock) == sorted(f"{r['block']}.{r['parameter']}" for r in d["rows"])
    assert len(lock) == len(d["rows"]) >= 75
    for r in d["rows"]:
        e = lock[f"{r['block']}.{r['parameter']}"]
        assert {f: e[f] for f in limits.LOCKED_FIELDS} == {f: r[f] for f in limits.LOCKED_FIELDS}
        assert e["history"] == [{"event": "locked", "reason": limits.INIT_REASON}]
        assert "rule" not in e and "reason" not in e
    assert lock["sh.sfdr"]["min"] == 60.0 and lock["sh.sfdr"]["max"] is None
    assert lock["eccii.supply_current"]["max"] == 250.0 and lock["eccii.supply_current"]["unit"] == "uA"
    assert table.lock_path.read_text() == json.dumps(lock, indent=1, sort_keys=True, ensure_ascii=False) + "\n"
    assert limits.load()[("sh", "sfdr")].min == 60.0


def test_init_refused_when_a_lock_exists(table):
    before = table.lock_bytes()
    rc, out, err = table.cli("init")
    assert rc == 2 and out == ""
    assert err == (f"{table.lock_path}: exists; the table is locked for good (init runs once; "
                   "use lock-new or tighten)")
    assert table.lock_bytes() == before


def test_missing_lock_refused(table):
    table.lock_path.unlink()
    msg = table.refusal()
    assert msg.startswith(f"{table.lock_path}: missing; the spec table is never unlocked")


# ------------------------------------------------------------------ every change refused

LOOSEN_AND_REDEFINE = [
    # (row, field, new value, the line load() must give)
    ("sh.sfdr", "min", 50.0, "sh.sfdr: min loosened (60.0 -> 50.0); a locked limit is never loosened"),
    ("eccii.supply_current", "max", 260.0,
     "eccii.supply_current: max loosened (250.0 -> 260.0); a locked limit is never loosened"),
    ("mirror.mirror_ratio", "min", None,
     "mirror.mirror_ratio: min loosened (1.9 -> None); a locked limit is never loosened"),
    ("mirror.mirror_ratio", "max", None,
     "mirror.mirror_ratio: max loosened (2.1 -> None); a locked limit is never loosened"),
    ("mirror.mirror_vin", "unit", "mV", "mirror.mirror_vin: definition differs from {lock} "
     "(unit: 'V' -> 'mV'); a locked row is never redefined"),
    ("sh.sfdr", "corners", "tt", "sh.sfdr: definition differs from {lock} "
     "(corners: 'form' -> 'tt'); a locked row is never redefined"),
    ("sh.sfdr", "bench", "sh/other.cir.j2", "sh.sfdr: definition differs from {lock} "
     "(bench: 'sh/bench_tran.cir.j2' -> 'sh/other.cir.j2'); a locked row is never redefined"),
    ("sh.sfdr", "measures", "SFDR at fin = fs/8", "sh.sfdr: definition differs from {lock} "
     "(measures: "),
    ("sh.sfdr", "trim", "the best of three trims", "sh.sfdr: definition differs from {lock} "
     "(trim: "),
    ("sh.sfdr", "brief", "SFDR of at least 50 dB", "sh.sfdr: definition differs from {lock} "
     "(brief: 'SFDR of at least 60 dB near Nyquist' -> 'SFDR of at least 50 dB'); "
     "a locked row is never redefined"),
]


@pytest.mark.parametrize("key,field,value,line", LOOSEN_AND_REDEFINE,
                         ids=[f"{k}-{f}" for k, f, *_ in LOOSEN_AND_REDEFINE])
def test_loosening_and_redefinition_refused(table, key, field, value, line):
    was = table.lock()[key][field]
    assert was != value
    table.set(key, **{field: value})
    msg = table.refusal()
    assert msg.splitlines()[0].startswith(line.format(lock=table.lock_path)), msg
    assert len(msg.splitlines()) == 1            # only that row, only that field
    assert table.lock()[key][field] == was       # the lock is not touched by load()


def test_measures_and_trim_refusals_name_both_values(table):
    table.set("sh.sfdr", measures="SFDR at fin = fs/8", trim="the best of three trims")
    old = table.lock()["sh.sfdr"]
    lines = table.refusal().splitlines()
    assert lines == [
        f"sh.sfdr: definition differs from {table.lock_path} (measures: {old['measures']!r} -> "
        "'SFDR at fin = fs/8'); a locked row is never redefined",
        f"sh.sfdr: definition differs from {table.lock_path} (trim: {old['trim']!r} -> "
        "'the best of three trims'); a locked row is never redefined"]


def test_deleted_row_refused(table):
    table.edit(lambda d: d.update(rows=[r for r in d["rows"]
                                        if (r["block"], r["parameter"]) != ("biquad", "thd")]))
    assert table.refusal() == (f"biquad.thd: locked row deleted from {table.yaml}; "
                               "a locked row is never deleted")


def _new_row(d, parameter="zz_new", block="eccii"):
    d["rows"].append({"block": block, "parameter": parameter, "brief": "-", "min": None,
                      "max": 3.0, "unit": "mV", "corners": "tt", "bench": "eccii/bench_dc.cir.j2",
                      "measures": "a new figure", "trim": "k = 1", "reason": "a new row's reason"})


def test_unlocked_new_row_refused(table):
    table.edit(_new_row)
    assert table.refusal() == (f"eccii.zz_new: not in {table.lock_path} (an unlocked row); lock it "
                               "with `python -m evas.limits lock-new --reason TEXT`")


def test_written_revision_lets_no_loosening_through(table):
    def loosen(d):
        for r in d["rows"]:
            if (r["block"], r["parameter"]) == ("sh", "sfdr"):
                r["min"] = 58.0
                r["measures"] = "SFDR at fin = fs/8"
        d["revisions"] = list(d.get("revisions") or []) + [
            {"block": "sh", "parameter": "sfdr", "kind": kind, "from": "60", "to": "58",
             "reason": REASON * 3} for kind in ("limit", "definition")]
    table.edit(loosen)
    lines = table.refusal().splitlines()
    assert len(lines) == 2
    assert lines[0].startswith("sh.sfdr: definition differs from")
    assert lines[1] == "sh.sfdr: min loosened (60.0 -> 58.0); a locked limit is never loosened"


def test_unrecorded_tightening_refused_with_the_command(table):
    table.set("sh.sfdr", min=62.0)
    assert table.refusal() == (f"sh.sfdr: min tightened (60.0 -> 62.0) but not recorded in "
                               f"{table.lock_path}; run `python -m evas.limits tighten sh.sfdr "
                               "--reason TEXT`")


def test_every_problem_of_the_table_is_listed(table):
    table.set("sh.sfdr", min=50.0)
    table.set("mirror.mirror_vin", unit="mV")
    table.edit(_new_row)
    lines = table.refusal().splitlines()
    assert [x.split(":")[0] for x in lines] == ["mirror.mirror_vin", "sh.sfdr", "eccii.zz_new"]


# ------------------------------------------------------------------ tighten

def test_tighten_accepted_recorded_and_no_way_back(table):
    table.set("sh.sfdr", min=62.0)
    rc, out, err = table.cli("tighten", "sh.sfdr", "--reason", REASON)
    assert (rc, err) == (0, "")
    assert out == f"sh.sfdr: tightened (min 60.0 -> 62.0), recorded in {table.lock_path}"
    e = table.lock()["sh.sfdr"]
    assert (e["min"], e["max"]) == (62.0, None)
    assert e["history"] == [{"event": "locked", "reason": limits.INIT_REASON},
                            {"event": "tightened", "field": "min", "from": 60.0, "to": 62.0,
                             "reason": REASON}]
    assert limits.load()[("sh", "sfdr")].min == 62.0
    # back to the original value: a loosening now, refused by load() and by tighten
    table.set("sh.sfdr", min=60.0)
    assert table.refusal() == "sh.sfdr: min loosened (62.0 -> 60.0); a locked limit is never loosened"
    before = table.lock_bytes()
    rc, out, err = table.cli("tighten", "sh.sfdr", "--reason", REASON)
    assert (rc, out) == (2, "")
    assert err == "sh.sfdr: min loosened (62.0 -> 60.0); a locked limit is never loosened"
    assert table.lock_bytes() == before


def test_tighten_sets_a_missing_bound_and_lowers_a_max(table):
    table.set("eccii.bw_3db", min=25.0, max=500.0)        # min raised, max set where null
    rc, out, _ = table.cli("tighten", "eccii.bw_3db", "--reason", REASON)
    assert rc == 0 and out.startswith("eccii.bw_3db: tightened (min 20.0 -> 25.0, max None -> 500.0)")
    h = table.lock()["eccii.bw_3db"]["history"]
    assert h[1:] == [{"event": "tightened", "field": "min", "from": 20.0, "to": 25.0, "reason": REASON},
                     {"event": "tightened", "field": "max", "from": None, "to": 500.0, "reason": REASON}]
    table.set("eccii.bw_3db", max=400.0)
    assert table.cli("tighten", "eccii.bw_3db", "--reason", "second step")[0] == 0
    e = table.lock()["eccii.bw_3db"]
    assert (e["min"], e["max"]) == (25.0, 400.0)
    assert e["history"][-1] == {"event": "tightened", "field": "max", "from": 500.0, "to": 400.0,
                                "reason": "second step"}
    assert limits.load()[("eccii", "bw_3db")].max == 400.0


def test_tighten_refuses_a_loosening_and_leaves_the_lock(table):
    before = table.lock_bytes()
    table.set("eccii.supply_current", max=260.0)
    rc, out, err = table.cli("tighten", "eccii.supply_current", "--reason", REASON)
    assert (rc, out) == (2, "")
    assert err == ("eccii.supply_current: max loosened (250.0 -> 260.0); "
                   "a locked limit is never loosened")
    assert table.lock_bytes() == before


def test_tighten_refuses_a_tightening_with_a_redefinition(table):
    before = table.lock_bytes()
    table.set("sh.sfdr", min=62.0, corners="tt")
    rc, out, err = table.cli("tighten", "sh.sfdr", "--reason", REASON)
    assert (rc, out) == (2, "")
    assert err == (f"sh.sfdr: definition differs from {table.lock_path} (corners: 'form' -> 'tt'); "
                   "a locked row is never redefined")
    assert table.lock_bytes() == before


@pytest.mark.parametrize("argv,err", [
    (["tighten", "sh.sfdr"], "reason: a written reason is required (--reason TEXT)"),
    (["tighten", "sh.sfdr", "--reason", "   "], "reason: a written reason is required (--reason TEXT)"),
    (["tighten", "sfdr", "--reason", REASON], "row: 'sfdr' is not block.parameter"),
    (["tighten", "sh.nosuch", "--reason", REASON],
     "sh.nosuch: not in {lock}; a new row is locked with lock-new"),
    (["tighten", "mirror.mirror_vin", "--reason", REASON],
     "mirror.mirror_vin: min and max equal {lock}; nothing to tighten"),
    (["lock-new"], "reason: a written reason is required (--reason TEXT)"),
    (["loosen", "sh.sfdr"], "arguments: argument cmd: invalid choice: 'loosen' "
                            "(choose from 'init', 'lock-new', 'tighten')"),
])
def test_bad_input_one_line_exit_2_nothing_written(table, argv, err):
    table.set("sh.sfdr", min=62.0)                   # a valid tightening is pending
    table.edit(_new_row)                             # and a new row
    before = table.lock_bytes()
    rc, out, e = table.cli(*argv)
    assert (rc, out) == (2, "")
    assert e == err.format(lock=table.lock_path) and "\n" not in e
    assert table.lock_bytes() == before


def test_smallest_step_up_is_a_tightening_down_is_a_loosening(table):
    before = table.lock_bytes()
    table.set("sh.sfdr", min=59.999999)              # just outside: loosening
    assert table.refusal() == ("sh.sfdr: min loosened (60.0 -> 59.999999); "
                               "a locked limit is never loosened")
    rc, _, err = table.cli("tighten", "sh.sfdr", "--reason", REASON)
    assert rc == 2 and err.startswith("sh.sfdr: min loosened (60.0 -> 59.999999)")
    assert table.lock_bytes() == before
    table.set("sh.sfdr", min=60.000001)              # just inside: tightening
    assert "min tightened (60.0 -> 60.000001) but not recorded" in table.refusal()
    rc, out, _ = table.cli("tighten", "sh.sfdr", "--reason", REASON)
    assert rc == 0 and table.lock()["sh.sfdr"]["min"] == 60.000001
    assert limits.load()[("sh", "sfdr")].min == 60.000001
    # and the same pair on a max
    table.set("eccii.supply_current", max=250.000001)
    assert table.refusal() == ("eccii.supply_current: max loosened (250.0 -> 250.000001); "
                               "a locked limit is never loosened")
    table.set("eccii.supply_current", max=249.999999)
    assert table.cli("tighten", "eccii.supply_current", "--reason", REASON)[0] == 0
    assert limits.load()[("eccii", "supply_current")].max == 249.999999


# ------------------------------------------------------------------ lock-new

def test_lock_new_adds_the_row_and_leaves_every_entry_byte_identical(table):
    before_text = table.lock_path.read_text()
    before = table.lock()
    table.edit(_new_row)
    rc, out, err = table.cli("lock-new", "--reason", "issue 99: a new figure of the brief")
    assert (rc, err) == (0, "")
    assert out == f"{table.lock_path}: locked eccii.zz_new"
    after = table.lock()
    assert after["eccii.zz_new"] == {
        "min": None, "max": 3.0, "unit": "mV", "corners": "tt", "bench": "eccii/bench_dc.cir.j2",
        "measures": "a new figure", "trim": "k = 1", "brief": "-",
        "history": [{"event": "locked", "reason": "issue 99: a new figure of the brief"}]}
    assert {k: v for k, v in after.items() if k != "eccii.zz_new"} == before
    ops = difflib.SequenceMatcher(None, before_text.splitlines(True),
                                  table.lock_path.read_text().splitlines(True),
                                  autojunk=False).get_opcodes()
    assert {op for op, *_ in ops} == {"equal", "insert"}   # old lines untouched, new ones added
    assert limits.load()[("eccii", "zz_new")].max == 3.0
    # again: nothing new, nothing written
    same = table.lock_bytes()
    rc, out, _ = table.cli("lock-new", "--reason", "again")
    assert rc == 0 and "nothing written" in out and table.lock_bytes() == same


def test_lock_new_never_changes_an_existing_entry(table):
    table.set("sh.sfdr", min=50.0, brief="SFDR of at least 50 dB")
    table.edit(_new_row)
    rc, _, _ = table.cli("lock-new", "--reason", "issue 99: a new figure of the brief")
    assert rc == 0
    e = table.lock()["sh.sfdr"]
    assert (e["min"], e["brief"]) == (60.0, "SFDR of at least 60 dB near Nyquist")
    assert len(e["history"]) == 1
    lines = table.refusal().splitlines()
    assert [x.split(" (")[0] for x in lines] == ["sh.sfdr: definition differs from "
                                                 f"{table.lock_path}", "sh.sfdr: min loosened"]


# ------------------------------------------------------------------ the lock itself

def test_a_hand_edited_history_is_refused(table):
    lock = table.lock()
    e = lock["sh.sfdr"]
    e["min"] = 50.0                                   # a loosening written as a tightening
    e["history"].append({"event": "tightened", "field": "min", "from": 60.0, "to": 50.0,
                         "reason": REASON})
    table.lock_path.write_text(json.dumps(lock))
    table.set("sh.sfdr", min=50.0)
    assert table.refusal() == (f"{table.lock_path}: sh.sfdr: history min: record 60.0 -> 50.0 "
                               "is not a tightening")
    e["history"][-1].update({"from": 60.0, "to": 61.0})  # a record that does not end at the entry
    table.lock_path.write_text(json.dumps(lock))
    assert table.refusal() == (f"{table.lock_path}: sh.sfdr: history min: last tightened to 61.0 "
                               "but the entry holds 50.0")


def test_load_is_cached_and_the_row_api_unchanged(table):
    rows = limits.load()
    assert limits.load() is rows
    assert [r.parameter for r in limits.rows_for("mirror")] == ["mirror_ratio", "mirror_vin"]
    assert limits.blocks()[0] == "mirror" and "sh" in limits.blocks()
    md = limits.render_md()
    assert "a locked row is never loosened, redefined or deleted" in md
    assert "specs/limits.lock" in md and "revisions:" not in md and "limits_m1" not in md
    assert "| sfdr | SFDR of at least 60 dB near Nyquist | >= 60 dB | form |" in md


def test_the_old_lock_is_not_read():
    assert REAL_LOCK.name == "limits.lock"
    assert "limits_m1" not in open(limits.__file__).read()


# ------------------------------------------------------------------ the real table

def test_real_table_matches_the_real_lock(monkeypatch):
    """specs/limits.yaml against specs/limits.lock as committed (fails until the lock is
    written once by `python -m evas.limits init`)."""
    monkeypatch.setattr(limits, "LIMITS", REAL_LIMITS)
    monkeypatch.setattr(limits, "LOCK", REAL_LOCK)
    limits.load.cache_clear()
    try:
        assert REAL_LOCK.exists(), "specs/limits.lock not written yet: run `python -m evas.limits init`"
        rows = limits.load()
        assert sorted(limits.read_lock()) == sorted(r.name for r in rows.values())
    finally:
        limits.load.cache_clear()
