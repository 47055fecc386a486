"""One seed scheme: the 40 Monte Carlo instances of every block's check are the first 40
of `make yield` for that block (seeds seed .. seed+39 of specs/corners.yaml), and the S/H
transient noise record is drawn from the same seed, the same on any machine."""
from __future__ import annotations

import numpy as np
import pytest

from evas import corners as cs, yieldmc

SEED0 = 12345          # specs/corners.yaml monte_carlo.seed (tests/test_brief.py holds it to the brief)
N_CI = 40              # the brief's 40 runs


def test_the_seed_is_the_one_of_the_corner_file():
    mc = cs.monte_carlo()
    assert (mc["seed"], mc["n_ci"]) == (SEED0, N_CI)


def test_yield_draws_seed0_plus_i(monkeypatch, tmp_path):
    got = []
    import evas.blocks.mirror as mirror
    monkeypatch.setattr(mirror, "mc_figures", lambda seeds: got.extend(seeds) or
                        [dict(seed=s, ok=True, mirror_ratio=2.0) for s in seeds], raising=False)
    monkeypatch.setattr(mirror, "MC_FIGURES", {"mirror_ratio": ("mirror_ratio", "")}, raising=False)
    monkeypatch.setattr(yieldmc, "BUILD", tmp_path)
    from evas.executor import LocalExecutor
    yieldmc.run("mirror", 7, chunk=3, executor=LocalExecutor(1), resume=False)
    assert sorted(got) == list(range(SEED0, SEED0 + 7))


def test_eccii_check_mc_is_the_first_40_of_its_yield(monkeypatch):
    from evas.blocks import eccii as E
    got = []

    def fake(seeds, sizing=None, tag=""):
        got.extend(seeds)
        # each instance its own (a Monte Carlo whose instances do not differ is void)
        return [dict(seed=s, ok=True, mirror_n=2.0 + 1e-4 * (s % 3),
                     **{f: 1.0 + 0.01 * (s % 3) for f in E.GAIN_FIGURES.values()}) for s in seeds]
    from evas import mcstat
    monkeypatch.setattr(mcstat, "draw_check", lambda c, s: (True, "probe (test)"))
    monkeypatch.setattr(E, "mc_figures", fake)
    ms = E.run_mc()
    assert sorted(got) == list(range(SEED0, SEED0 + N_CI))
    assert all(m.valid for m in ms)


def test_sh_check_mc_is_the_first_40_of_its_yield(monkeypatch):
    from evas.blocks import sh
    got = []

    def fake(corners, sz, spec, n, m, tag, fnb=False, seeds=None, **kw):
        got.extend(seeds)
        return {corners[0].name: [(dict(sfdr=70.0), None) for _ in seeds]}
    monkeypatch.setattr(sh, "run_sine", fake)
    sh.run_mc(sz=None, spec=None)
    assert got == list(range(SEED0, SEED0 + N_CI))
    assert sh.mc_seeds() == got


@pytest.mark.parametrize("block", ["biquad", "video4"])
def test_biquad_and_video4_check_mc_go_through_yield(monkeypatch, block):
    import importlib
    mod = importlib.import_module(f"evas.blocks.{block}")
    calls = []

    def fake_run(b, n, seed0=None, **kw):
        calls.append((b, n, seed0))
        raise RuntimeError("stop here")
    monkeypatch.setattr(yieldmc, "run", fake_run)
    args = (None, None) if block == "biquad" else (None, None, {"kb0": 1})
    with pytest.raises(RuntimeError, match="stop here"):
        mod.monte_carlo(*args)
    assert calls == [(block, N_CI, None)]          # seed0 None: yieldmc's seed .. seed+n-1


def test_noise_record_is_seeded():
    from evas.blocks import sh
    a = sh.noise_samples(sh.trn_seed(), 1000)
    b = sh.noise_samples(sh.trn_seed(), 1000)
    assert np.array_equal(a, b) and sh.trn_seed() == SEED0
    # unit Gaussian: mean within 4 sigma/sqrt(n) of 0, rms within 10 % of 1
    assert abs(a.mean()) < 4 / np.sqrt(1000) and abs(a.std() - 1) < 0.1
    # PCG64 at seed 12345 begins -1.4238 (numpy's documented stream, the same on any machine)
    assert a[0] == pytest.approx(-1.4238250364546312, abs=1e-12)
    txt = sh.pwl_text(a[:3] * 2.0, 1e-9, per_line=2)
    assert txt.splitlines() == [f"+ 0.000000e+00 {2 * a[0]:.6e} 1.000000e-09 {2 * a[1]:.6e}",
                                f"+ 2.000000e-09 {2 * a[2]:.6e}"]


def test_warm_start_op_is_seeded(monkeypatch, tmp_path):
    """The warm-start op of a Monte Carlo deck (evas.sim._solve_nodesets) draws its mismatch
    instance from the corner file's seed, set (and the circuit reset) before the op, never
    from ngspice's process id; a deck written without it fails here."""
    from evas import sim
    decks = []

    class Done:
        stdout = stderr = ""

    def fake_run(cmd, cwd, **kw):
        decks.append((cwd / "deck.cir").read_text())
        return Done()
    monkeypatch.setattr(sim, "BUILD", tmp_path)
    monkeypatch.setattr(sim.subprocess, "run", fake_run)
    assert sim._solve_nodesets(cs.get("tt"), "* deck\nr1 a 0 1k\n.end", "seedtest", "0" * 40, 10) == ""
    # both tries (source stepping first, then the standard way: this fake writes no op)
    assert len(decks) == 2
    for deck, first in zip(decks, ([sim.COLD_OP], [])):
        ctl = deck.split(".control", 1)[1].splitlines()
        ctl = [l.strip() for l in ctl if l.strip()]
        i = ctl.index(f"setseed {SEED0}")
        assert ctl[i + 1:i + 3 + len(first)] == ["reset", *first, "op"]
