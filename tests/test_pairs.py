"""Every figure of the eccii and biquad tables has a second, independent measurement
(evas.pairs, issue 27): the pair agrees within its stated tolerance, each error kind
planted in the row (x2, a half, a swapped sign or edge, min for max) disagrees, and a row
without a pair stands in specs/gaps.yaml as `kind: not_built`, item `second_<parameter>`
(an entry whose row has its pair is stale)."""
from __future__ import annotations

import math

import pytest

from evas import gaps, limits, pairs

BLOCKS = pairs.PAIR_TABLE_BLOCKS


@pytest.fixture(scope="module")
def table():
    """{block: [pair rows]} from reports/<block>/pairs.csv, written by CI's `pairs` steps
    (`evas pairs --block B`); measured here when a file is missing."""
    out = {}
    for b in BLOCKS:
        rows = pairs.read(b)
        if not rows:
            pairs.run(b)
            rows = pairs.read(b)
        out[b] = rows
    return out


@pytest.mark.parametrize("block", BLOCKS)
def test_every_row_has_its_pair_or_stands_in_the_gaps_list(table, block):
    have = {p["parameter"] for p in table[block]}
    listed = {m.item[len(pairs.ITEM_PREFIX):] for m in gaps.not_built()
              if m.block == block and m.item.startswith(pairs.ITEM_PREFIX)}
    rows = {r.parameter for r in limits.rows_for(block)}
    assert sorted(set(pairs.unpaired(block, have)) - listed) == [], "rows with neither a pair nor a gaps entry"
    assert sorted(listed & have) == [], "gaps entries whose row now has its pair (stale)"
    assert sorted(listed - rows) == [], "gaps entries naming no row of the table"


@pytest.mark.parametrize("block", BLOCKS)
def test_every_pair_agrees(table, block):
    bad = [f"{p['parameter']}@{p['corner']}: {p['row']} vs {p['second']} (tol {p['tol']}; {p['method']})"
           for p in table[block] if p["agree"] != "yes"]
    assert bad == []


@pytest.mark.parametrize("block", BLOCKS)
def test_every_planted_error_disagrees(table, block):
    caught, missed = 0, []
    for r in table[block]:
        pr = pairs.Pair.from_row(r)
        # x2 and a half are planted in every row its pair resolves (|row| > tol); a row
        # within its pair's resolution of zero carries the error that changes its verdict
        need = {"x2", "half"} if abs(pr.row) > pr.tol else set()
        assert need <= set(pr.planted) and pr.planted, \
            f"{pr.parameter}: planted {sorted(pr.planted)}, needs {sorted(need)}"
        missed += [f"{pr.parameter}@{pr.corner} {k}: {pr.planted[k]}" for k in pr.missed_plants()]
        caught += len(pr.planted) - len(pr.missed_plants())
    assert missed == [] and caught > 0


# ---------------------------------------------------------------- the gate itself
def test_pair_gate_just_inside_and_just_past():
    p = pairs.Pair("biquad", "f0_read", "tt", 1.000, 1.004, 0.005)
    assert p.agrees()
    assert p.agrees(row=1.004 + 0.00499)
    assert not p.agrees(row=1.004 + 0.00501)
    assert not p.agrees(row=1.004 - 0.00501)
    assert not pairs.Pair("biquad", "f0_read", "tt", math.nan, 1.0, 0.005).agrees()
    assert not pairs.Pair("biquad", "f0_read", "tt", 1.0, math.nan, 0.005).agrees()


def test_tolerance_is_a_fraction_of_the_window_and_below_the_row():
    # f0_read 0.98..1.02: 1/8 of the window is 0.005
    assert pairs.tolerance("biquad", "f0_read", 1.0, 0.125) == pytest.approx(0.005)
    # a one-sided row: the limit's size; capped at a quarter of a small row
    assert pairs.tolerance("biquad", "thd", 1.0, 0.05) == pytest.approx(0.1)
    assert pairs.tolerance("biquad", "thd", 0.2, 0.5) == pytest.approx(0.05)
    t = pairs.tolerance("biquad", "thd", 0.2, 0.5)
    p = pairs.Pair("biquad", "thd", "tt", 0.2, 0.2, t, planted=pairs.standard_plants(0.2, signed=True))
    assert all(not p.agrees(row=v) for v in p.planted.values())


def test_bad_block_is_refused_with_one_line(tmp_path):
    """`evas pairs --block nokit`: one line `block: reason`, exit 2, nothing written."""
    import subprocess
    import sys
    from evas import ROOT
    before = {p: p.stat().st_mtime for p in (ROOT / "reports").rglob("pairs.csv")}
    r = subprocess.run([sys.executable, "-m", "evas.cli", "pairs", "--block", "nokit"],
                       capture_output=True, text=True, cwd=ROOT)
    assert r.returncode == 2
    lines = [l for l in r.stderr.splitlines() if l.strip()]
    assert len(lines) == 1 and lines[0].startswith("block: ")
    assert not (ROOT / "reports" / "nokit").exists()
    assert {p: p.stat().st_mtime for p in (ROOT / "reports").rglob("pairs.csv")} == before
