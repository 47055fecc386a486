"""Block `sh` (bootstrapped sample-and-hold): sizing, spectral helpers, and the
transistor-level benches against specs/limits.yaml (real ngspice runs)."""
from __future__ import annotations

import math
import re

import numpy as np
import pytest

from evas import corners as cs, limits, sim, spec as specmod, spectral, speclimits
from evas.blocks import sh

SHORT = ["tt", "slow", "fast"]


def _row(param):
    return next(r for r in limits.rows_for("sh") if r.parameter == param)


# ------------------------------------------------------------------ step bench (tt, short)

STEP_PERIODS, K_UP, K_DN = 9, 3, 6     # input steps up at the start of period 3, down at 6


@pytest.fixture(scope="module")
def step_run():
    """One short transient of the sized cell at tt (tests/cases/sh/bench_step.cir.j2):
    full-scale input steps (input_min -> input_max -> input_min) through the spec's
    source impedance, each at the clock edge that starts a track phase."""
    spec = specmod.load(sh.SPEC_FILE)
    sz = sh.size_sh(spec)["sz"]
    c = cs.get("tt")
    T = 1 / spec.sample_rate
    net = sim.render("sh/bench_step.cir.j2", corner=c, corner_libs=sim.lib_lines(c), sz=sz,
                     static_boost=None, fs=spec.sample_rate,
                     vlo=spec.input_min, vhi=spec.input_max, t_up=K_UP * T, t_dn=K_DN * T,
                     tedge=50e-12, rs=spec.source_impedance)
    an = [sim.Analysis(f"tran {T / 200:.6g} {(STEP_PERIODS + 0.1) * T:.6g} 0 0.1n",
                       ["v(vin)", "v(vout)", "v(voutb)"], "tr")]
    r = sim.run_batch(c, net, [{}], an, "t_sh_step")
    d = sh.tran_data(r.points[0], STEP_PERIODS * T)
    assert d is not None, f"step bench failed: {r.points[0].error}"
    return spec, T, d


def _nbits(spec):
    # the resolution the spec's SFDR asks for (60 dB -> 11 b), computed here from the spec
    return math.ceil((spec.sfdr - 1.76) / 6.02) + 1


@pytest.mark.spice
def test_size_sh_meets_settling_and_uses_the_spec(step_run):
    """Measured settling after a full-scale step through the spec's 100 Ohm source: at the
    end of the spec's settling window (0.45 T of track) and in the held sample of that
    period, the error against the settled value of the same level (the last sample of
    that level: the pedestal cancels) is within step / 2^nbits."""
    spec, T, d = step_run
    step = spec.input_max - spec.input_min
    tol = step / 2 ** _nbits(spec)
    v = sh.vdiff(d)
    for frac, what in ((0.45, "track, end of the 0.45 T window"), (0.95, "held sample")):
        y = sh.held(d["time"], v, T, STEP_PERIODS, 0.0, frac)
        for k0, k1, level in ((K_UP, K_DN, spec.input_max), (K_DN, STEP_PERIODS, spec.input_min)):
            ref = y[k1 - 1]
            assert abs(ref - level) < 0.02 * step, (what, level, ref)    # it follows the input
            for k in range(k0, k1 - 1):
                err = abs(y[k] - ref)
                assert err <= tol, (f"{what}, period {k} after the step to {level} V: error "
                                    f"{err * 1e6:.1f} uV > step/2^{_nbits(spec)} = {tol * 1e6:.1f} uV")


@pytest.mark.spice
def test_bottom_plate_sampling_elements_follow_their_rules(step_run):
    """Measured hold-island kick: in every hold half-period (clk low) the bottom plate
    voutb stays within the sizing's kick bound KICK_MAX of ground (CX bounds the switch's
    overlap-charge kick; the bottom-plate switch MBP never conducts), at both input
    levels; in track MBP holds voutb at ground. The template wires the hold cap on its own
    bottom plate (voutb), switched by MBP on phi1."""
    spec, T, d = step_run
    t, vb = d["time"], d["v(voutb)"]
    ph = np.mod(t, T) / T
    settled = t >= 2 * T
    for k in range(2, STEP_PERIODS):
        hold = (t >= (k + 0.5) * T) & (t < (k + 1) * T)
        kick = float(np.max(np.abs(vb[hold])))
        assert kick <= sh.KICK_MAX, f"period {k}: hold-island kick {kick * 1e3:.1f} mV > {sh.KICK_MAX * 1e3:.0f} mV"
        assert kick > 0.05 * sh.KICK_MAX          # the island does move (the probe sees it)
    track = settled & (ph > 0.1) & (ph < 0.45)
    assert float(np.max(np.abs(vb[track]))) < 0.1 * sh.KICK_MAX
    sz = sh.size_sh(spec)["sz"]
    txt = sim.render("sh/sh.subckt.j2", sz=sz, static_boost=None)
    assert ".subckt sh vin vout voutb clk vdd vss" in txt
    assert re.search(r"^XCH vout voutb cap_cmim", txt, re.M)
    assert re.search(r"^XMBP voutb phi1 vss vss sg13_lv_nmos", txt, re.M)


# ------------------------------------------------------------------ no simulator

def test_vdiff_reads_across_the_hold_cap():
    d = {"v(vout)": np.array([0.5, 0.4]), "v(voutb)": np.array([0.0, -0.1])}
    assert sh.vdiff(d).tolist() == pytest.approx([0.5, 0.5])


def test_stress_is_raw_and_reads_vds():
    """vgs_max is the raw worst |Vgs|/|Vgd|/|Vds| (issue 15): no supply referral, and a
    drain-source stress with the gate in between is seen."""
    assert not hasattr(sh, "stress_referred")
    devs = [("XA", "d", "g", "s", "vss")]
    t = np.linspace(0, 1, 5)
    data = {"time": t, "v(xsh.d)": np.array([0, 1.4, 0, 0, 0]), "v(xsh.g)": 0.7 + 0 * t,
            "v(xsh.s)": 0 * t}
    val, who = sh.stress(data, devs)
    assert val == pytest.approx(1.4) and who == "XA:ds"


def test_planted_no_boot_drops_the_boost_capacitor(tmp_path):
    """tests/faults/no_boot.patch, applied to a copy of the product, renders the cell
    without CB; the product's own template keeps it (no fault switch)."""
    from evas import faults
    sz = sh.size_sh()["sz"]
    good = sh.sim.render("sh/sh.subckt.j2", sz=sz, static_boost=None)
    tree = faults.plant("no_boot", tmp_path / "tree")
    p = faults.in_copy(tree, ["-c", "from evas.blocks import sh; print(sh.render_subckt(sh.size_sh()['sz']))"])
    assert p.returncode == 0, p.stderr
    bad = p.stdout
    assert "XCB tp bp cap_cmim" in good and "XCB" not in bad and "XMPF tp vss vddi" in bad
    assert "fault" not in (faults.ROOT / "tests" / "cases" / "sh" / "sh.subckt.j2").read_text().lower()
    # only kit devices inside the block
    for line in good.splitlines():
        f = line.split()
        if f and f[0][0].upper() in "XRCLEFGHBVI" and not line.startswith("*"):
            assert f[0][0].upper() == "X", line
            assert any(k in line for k in ("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rppd")), line


def test_coherent_sfdr_thd_on_a_known_record():
    n, m = 256, 127
    k = np.arange(n)
    y = 0.3 * np.sin(2 * np.pi * m * k / n) + 0.3e-3 * np.sin(2 * np.pi * 3 * m * k / n)
    r = spectral.coherent(y, m)
    assert r["sfdr"] == pytest.approx(60.0, abs=1e-6)
    assert r["thd"] == pytest.approx(-60.0, abs=1e-6)
    assert r["spur_bin"] == spectral.fold(3, m, n)
    assert r["amp"] == pytest.approx(0.3, rel=1e-9)
    with pytest.raises(ValueError):
        spectral.coherent(y, 128)           # not coprime with N


def test_thd_percent():
    t = np.arange(2000) / 2000 * 4
    y = np.sin(2 * np.pi * t) + 0.01 * np.sin(2 * np.pi * 2 * t) + 0.02 * np.sin(2 * np.pi * 3 * t)
    assert spectral.thd(y, 4) == pytest.approx(100 * math.hypot(0.01, 0.02), rel=1e-9)
    assert math.isnan(spectral.thd(np.full(2000, np.nan), 4))


def test_stress_reads_every_device():
    devs = [("XA", "d", "g", "s", "vss"), ("XB", "vin", "g", "vout", "vss")]
    t = np.linspace(0, 1, 5)
    data = {"time": t, "v(xsh.d)": 0 * t, "v(xsh.g)": np.array([0, 2.0, 0, 0, 0]),
            "v(xsh.s)": 0 * t, "v(vin)": 0.5 + 0 * t, "v(vout)": 0.1 + 0 * t}
    val, who = sh.stress(data, devs)
    assert val == pytest.approx(2.0) and who in ("XA:gs", "XA:gd")


# ------------------------------------------------------------------ small switches (issue 56)

def _spec_at(tmp_path, fs_msps, c_pf):
    txt = (sh.ROOT / "tests" / "cases" / "sh" / "small_switch_5msps.yaml").read_text()
    assert "5 MS/s" in txt and "hold_cap: 2 pF" in txt
    txt = txt.replace("5 MS/s", f"{fs_msps:g} MS/s").replace("hold_cap: 2 pF", f"hold_cap: {c_pf:g} pF")
    f = tmp_path / f"sh_{fs_msps:g}_{c_pf:g}.yaml"
    f.write_text(txt)
    return specmod.load(f)


@pytest.mark.parametrize("fs_msps,c_pf", [(1, 0.5), (2, 4), (5, 2), (10, 1), (20, 0.5),
                                          (20, 1), (10, 2), (30, 4), (40, 4)])
def test_small_switch_floors_follow_their_rules(tmp_path, fs_msps, c_pf):
    """Issue 56, over the range: the switch is never narrower than 8 um (ron_flatness at slow
    failed below it: 1.402 with 2 um at 1 MS/s 0.5 pF); MD/MT (the gate's discharge to ground
    in hold) follow the switch (w_drv / 2) but never go below 2 um (at 1 um the gate undershot
    to -38 mV at fast and the gate-to-top-plate pair read 1.321 V, over the rating); CB counts
    the floor's extra MD/MT width (C_MD_EXTRA per um) in the gate-node parasitic."""
    r = sh.size_sh(_spec_at(tmp_path, fs_msps, c_pf))
    sz, why = r["sz"], r["why"]
    w_sw = sz["w_sw"] * 1e6
    assert w_sw >= sh.W_SW_MIN_UM == 8
    assert w_sw == why["w_sw_um"] == max(8, why["w_sw_ron_um"])
    w_drv = max(2, round(w_sw / 4))
    assert sz["w_md"] == pytest.approx(max(2, w_drv // 2) * 1e-6) and sz["w_md"] >= 2e-6
    c_gate = w_sw * 0.13 * sh.COX + 2 * w_sw * sh.COV
    c_par = 1.6 * c_gate + 20e-15 + sh.C_MD_EXTRA * (max(2, w_drv // 2) - max(1, w_drv // 2))
    assert why["c_par_F"] == pytest.approx(c_par)
    assert sz["cb_w"] * 1e6 == pytest.approx(math.ceil(math.sqrt(9 * c_par / sh.C_CMIM) * 2) / 2)


@pytest.mark.spice
def test_small_switch_stress_is_within_the_rating_at_fast(tmp_path):
    """The stress bench of the S/H (sh.run_stress: sine and DC extremes, 20 ps steps) at the
    fast corner for issue 56's spec (5 MS/s, 2 pF: an 8 um switch, w_drv 2), read against
    the vgs_max row. With the former 1 um MD the same bench reads over the rating (the
    measured 1.32104 V at MP3 gd), so the test fails if the floor goes."""
    spec = _spec_at(tmp_path, 5, 2)
    sz = sh.size_sh(spec)["sz"]
    assert sz["w_sw"] == pytest.approx(8e-6) and sz["w_md"] == pytest.approx(2e-6)
    fast = [cs.get("fast")]
    row = _row("vgs_max")
    val, who, err = sh.run_stress(fast, sz, spec)["fast"]
    assert err == "", err
    # the clock input's gates sit at the corner's 1.32 V supply: the raw reading is that
    # level or above, never below (nothing is subtracted)
    assert 1.32 - 1e-4 <= val and row.passes(val), (val, who)
    val1, who1, err1 = sh.run_stress(fast, dict(sz, w_md=1e-6), spec)["fast"]
    assert err1 == "", err1
    assert not row.passes(val1) and who1.split(":")[0] in ("XMP3", "XMP4", "XMP8"), (val1, who1)


# ------------------------------------------------------------------ hold C and noise (issue 56)

@pytest.mark.parametrize("fs_msps,c_pf", [(1, 0.5), (1, 1), (2, 1.5), (5, 2), (1, 2.5),
                                          (1, 3), (5, 3.5), (1, 4), (20, 4)])
def test_hold_cap_leaves_room_for_the_circuits_own_noise(tmp_path, fs_msps, c_pf):
    """The drawn hold (nominal ch_w x ch_l) meets at every corner of the full form both
    rules: kT/C times 1.10 under the noise limit, and kT/C times 1.03 under the limit less
    the rest of the circuit's NOISE_V_EXTRA (12.5 uV; 0-12.4 uV measured at slow over the
    range). It is the smallest 0.1 um square that does, unless the spec's own C is larger.
    With the first rule alone 3 pF read 37.10 uV against 37 and 4 pF 32.51 against 32."""
    spec = _spec_at(tmp_path, fs_msps, c_pf)
    sz = sh.size_sh(spec)["sz"]
    v_lim = sh.noise_limit(spec)
    assert v_lim == pytest.approx(math.floor(math.sqrt(sh.K_B * 300.15 / spec.hold_cap) * 1e6) * 1e-6)
    assert sh.NOISE_V_EXTRA == 12.5e-6 and sh.NOISE_X_MARGIN == 1.03 and sh.NOISE_C_MARGIN == 1.10

    def meets(side_um):
        c_nom = side_um ** 2 * sh.C_CMIM
        ok = c_nom >= spec.hold_cap * (1 - 1e-9)
        for c in cs.form("full"):
            ktc2 = sh.K_B * (c.temp + 273.15) / (c_nom * sh.CAP_SCALE[c.cap])
            ok = ok and ktc2 * 1.10 <= v_lim ** 2 and ktc2 * 1.03 + sh.NOISE_V_EXTRA ** 2 <= v_lim ** 2
        return ok
    side = sz["ch_w"] * 1e6
    assert sz["ch_l"] == sz["ch_w"]
    assert meets(side), (side, v_lim)
    assert not meets(side - 0.1) or (side - 0.1) ** 2 * sh.C_CMIM < spec.hold_cap


@pytest.mark.spice
def test_noise_at_4pf_meets_its_limit_with_the_circuits_noise_counted(tmp_path, monkeypatch):
    """The product's own noise bench (sh.run_ron for the held boost at mid input, then
    sh.run_noise) at slow, 1 MS/s with 4 pF (the range's largest hold; the limit is 32 uV):
    the hold drawn by the rule passes with room (under 31.7 uV) and the circuit's noise
    beyond the drawn hold's kT/C is under NOISE_V_EXTRA; the hold drawn by the former rule
    (NOISE_V_EXTRA 0: kT/C x 1.10 alone) reads over 32 uV and fails the row."""
    spec = _spec_at(tmp_path, 1, 4)
    slow = [cs.get("slow")]
    vcm = 0.5 * (spec.input_min + spec.input_max)
    row = next(r for r in speclimits.rows_for(spec)[0] if r.parameter == "noise")
    assert row.max == 32

    def noise(sz):
        _, boost = sh.run_ron(slow, sz, spec, vins=[vcm])
        rows, res = sh.run_noise(slow, sz, spec, boost)
        (m,) = rows
        assert m.valid, m.note
        return m.value, res["slow"]

    sz = sh.size_sh(spec)["sz"]
    val, res = noise(sz)
    assert row.passes(val) and val < 31.7, val
    extra = math.sqrt(max(0.0, res["tot"] ** 2 - res["ktc"] ** 2))
    assert 5e-6 < extra < sh.NOISE_V_EXTRA, extra
    monkeypatch.setattr(sh, "NOISE_V_EXTRA", 0.0)
    sz0 = sh.size_sh(spec)["sz"]
    assert sz0["ch_w"] < sz["ch_w"]
    val0, _ = noise(sz0)
    assert not row.passes(val0) and val0 > 32.0, val0


# ------------------------------------------------------------------ ngspice

# The rows of the S/H (sfdr, ron_max, ..., noise, vgs_max at tt/slow/fast, trnoise_agreement,
# mc_sfdr) are gated by the check step of `make test` (evas check --block sh: limits,
# gaps list, stale entries) and the no_boot fault by its faults step: no test repeats
# them. What the table does not show is read from the measurements that step kept
# (evas.check.measurements: run again here when the sources changed since).

@pytest.fixture(scope="module")
def measured():
    from evas import check
    return check.measurements("sh", "short")


@pytest.mark.spice
def test_noise_is_ktc(measured):
    """The second method for the noise row: the .noise of the static track state,
    integrated, against kT/C of the hold capacitor as drawn (cap_cmim at the corner's
    CAP model and temperature: 1.210 pF nominal, 1.331 pF x1.1 at slow/85 C -> 58.5,
    61.6, 54.4 uV at tt/slow/fast); the switches add a little (+1 % at slow), the
    parasitics at the hold node can take a little off (-0.02 % at fast). A switch-noise
    excess of more than 15 % rms, a noise below kT/C by more than 2 %, a C off by a factor
    2 (41 %) or a corner swapped (slow vs fast differ 13 %) fails."""
    for c in SHORT:
        m = measured[("noise", c)]
        assert m.valid, m.note
        k = m.extra["ktc_uV"]
        assert -0.02 <= (m.value - k) / k < 0.15, (c, m.value, k, m.note)
    # the corner order kT/C implies: larger C and hotter at slow, smaller C and colder at fast
    kt = {c: measured[("noise", c)].extra["ktc_uV"] for c in SHORT}
    assert kt["fast"] < kt["tt"] < kt["slow"], kt


@pytest.mark.spice
def test_trnoise_is_seeded_and_sized(measured):
    """The transient noise record is drawn from the one seed (specs/corners.yaml) and
    its rms stands beside the .noise figure it was sized from."""
    m = measured[("trnoise_agreement", "tt")]
    assert m.valid, m.note
    assert f"seed {cs.monte_carlo()['seed']}" in m.note, m.note
    assert abs(m.extra["trnoise_rms_uV"] / m.extra["noise_uV"] - 1) * 100 == pytest.approx(m.value, abs=1e-6)


def test_failed_point_is_nan_not_pass():
    """A transient that stops early is a failed point (value nan, sim_ok False)."""
    pt = sh.sim.PointResult(0, {}, True, {"tr": {"time": np.array([0.0, 1e-9]),
                                                  "v(vout)": np.array([0.0, 0.1])}})
    assert sh.tran_data(pt, 1e-6) is None and not pt.ok
    # an interpolated grid (interp: points k x tstep) that ends one step short of tstop by
    # rounding reached it (issue 43: the 40 MS/s MC, 2640 points to 1.649375 of 1.65 us);
    # two steps short, or its last interval's worth and a little more, it stopped
    step, tstop = 6.25e-10, 1.65e-6
    for n_pts, ok in ((2641, True), (2640, True), (2639, False)):
        t = np.arange(n_pts) * step
        pt = sh.sim.PointResult(0, {}, True, {"tr": {"time": t, "v(vout)": 0 * t}})
        assert (sh.tran_data(pt, tstop) is not None) is ok and pt.ok is ok, n_pts
    t = np.append(np.arange(2639) * step, 2638 * step + 0.99 * step)   # last interval short
    pt = sh.sim.PointResult(0, {}, True, {"tr": {"time": t, "v(vout)": 0 * t}})
    assert sh.tran_data(pt, tstop) is None and not pt.ok
    m = sh._m("sfdr", "tt", None, "dB", False, "x")
    assert not m.valid and not _row("sfdr").passes(m.value)


def test_xschem_schematic_matches_template(tmp_path):
    """cells/sh/sh.sch netlists (xschem, kit symbols) to the same devices and nets as the
    simulated template."""
    from conftest import require
    require("xschem")
    import importlib.util
    import os
    import subprocess
    from evas import ROOT
    spec_ = importlib.util.spec_from_file_location("gen_xschem", ROOT / "cells/sh/gen_xschem.py")
    g = importlib.util.module_from_spec(spec_)
    spec_.loader.exec_module(g)
    ref = {n: (m, tuple(nets.values())) for n, m, nets, p in g.devices()}
    rc = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/xschem/xschemrc")
    subprocess.run(["xschem", "--rcfile", rc, "-n", "-s", "-q", "-x", "-o", str(tmp_path),
                    "-N", "sh.spice", str(ROOT / "cells/sh/sh.sch")], cwd=tmp_path,
                   capture_output=True, timeout=120)
    got = {}
    for line in (tmp_path / "sh.spice").read_text().splitlines():
        f = line.split()
        if f and f[0].startswith("X"):
            got[f[0][1:]] = (("cap_cmim", (f[1], f[2])) if f[3] == "cap_cmim"
                             else ("rppd", (f[1], f[2], f[3])) if f[4] == "rppd"
                             else (f[5], tuple(f[1:5])))
    assert got == ref
