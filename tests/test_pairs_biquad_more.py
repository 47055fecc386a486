"""Second, independent measurements of the biquad's large-signal, supply, noise, DAC, area,
yield and common-mode rows (issue 27, item 3; evas/blocks/biquad_pairs_more.py).

(a) each of those rows has a pair in reports/biquad/pairs.csv (written by `evas pairs
--block biquad`; when the file lacks them the pairs are run here, through pairs.run, or
the module's own function where another biquad pair module does not run); each pair
agrees, and every value its planted errors would give (x2, a half, min for max, a wrong
band edge, ...) does not. (b) every measurement function of the module on synthetic data:
the right value, and a pair built on it agrees just inside its tolerance and not just
outside."""
from __future__ import annotations

import math
import shutil
import subprocess

import numpy as np
import pytest

from evas import pairs
from evas.blocks import biquad_pairs_more as PM

PARAMS = ("thd", "thd_f0", "thd_fmax", "notch_depth", "supply_current", "power_per_pole", "dr_lp",
          "dac_dnl", "mc_dac_dnl", "area", "mc_yield", "vcm_coeff_shift")
MC = {"mc_dac_dnl", "mc_yield"}
# rows that are a worst-of (over codes, instances or figures): their pair carries min_for_max
WORST_OF = {"mc_dac_dnl", "vcm_coeff_shift"}


# ---------------------------------------------------------------- (a) the pairs of the table
_pair = pairs.Pair.from_row


@pytest.fixture(scope="module")
def biquad_pairs():
    """{parameter: Pair} of this module's rows: from reports/biquad/pairs.csv when it holds
    them, else run (pairs.run, which writes the file; when another biquad pair module does
    not import or fails, this module's function alone on the kept measurements)."""
    have = {r["parameter"]: r for r in pairs.read("biquad")}
    if not set(PARAMS) <= set(have):
        try:
            pairs.run("biquad")
            have = {r["parameter"]: r for r in pairs.read("biquad")}
        except Exception:              # noqa: BLE001 - the other module; ours alone below
            have = {}
        if not set(PARAMS) <= set(have):
            from evas import check
            from evas.blocks import load_all
            load_all()
            got = PM.biquad_pairs_more(check.measurements("biquad", "short"))
            return {p.parameter: p for p in got}
    return {p: _pair(have[p]) for p in PARAMS}


@pytest.mark.spice
def test_every_row_of_the_module_has_a_pair(biquad_pairs):
    assert set(PARAMS) <= set(biquad_pairs), f"missing: {set(PARAMS) - set(biquad_pairs)}"
    for p in PARAMS:
        pr = biquad_pairs[p]
        assert pr.corner == ("mc" if p in MC else "tt"), p
        assert pr.method, p


@pytest.mark.spice
@pytest.mark.parametrize("parameter", PARAMS)
def test_pair_agrees_and_every_planted_error_disagrees(biquad_pairs, parameter):
    p = biquad_pairs[parameter]
    assert p.agrees(), f"{parameter}: row {p.row} against second {p.second} ({p.method}), tol {p.tol}"
    assert 0 < p.tol <= PM.FRAC[parameter] * pairs.window("biquad", parameter) * (1 + 1e-2)
    if p.row != 0 and parameter not in PM.RESOLVED:  # pairs.tolerance caps it at a quarter of the row
        assert p.tol <= 0.25 * abs(p.row) * (1 + 1e-2) + 1e-12
    if abs(p.row) > p.tol:                           # a row its pair resolves: x2 and a half show
        assert {"x2", "half"} <= set(p.planted)
    else:                                            # within the resolution of zero: the row at its limit
        assert "at_limit" in p.planted or parameter == "mc_yield"
    if parameter in WORST_OF:
        assert "min_for_max" in p.planted
    assert p.missed_plants() == [], f"{parameter}: planted {p.planted} against {p.second} (tol {p.tol})"


# ---------------------------------------------------------------- (b) measurement functions
from conftest import pair_gate  # noqa: E402

_tol, _agrees, _inside_outside = pair_gate("biquad", PM.FRAC)


def _four_text(mags, f=1e5):
    from conftest import fourier_text
    return fourier_text(mags, "v(llp,vcm)", f, 2048, phase_step=10)


@pytest.mark.parametrize("param,row", [("thd", 0.4638), ("thd_f0", 0.2794), ("thd_fmax", 0.3409)])
def test_parse_fourier_and_thd(param, row):
    def measure(thd_pct):
        h = thd_pct / 100 * 0.01                      # distortion in h2, h3, h5 (2:3:1)
        mags = [-4e-4, 0.01, h * 2 / math.sqrt(14), h * 3 / math.sqrt(14), 0, h / math.sqrt(14), 0, 0, 0, 0]
        tab = PM.parse_fourier(_four_text(mags) + _four_text([0, 1, 0.5] + [0] * 7))   # first table only
        assert tab["vector"] == "v(llp,vcm)"
        assert tab["thd_printed"] == pytest.approx(thd_pct, rel=1e-5)
        assert tab["harmonics"][1][0] == pytest.approx(1e5)
        return PM.thd_from_harmonics(tab["harmonics"])
    assert measure(row) == pytest.approx(row, rel=1e-9)
    _inside_outside(param, row, measure)
    with pytest.raises(ValueError):
        PM.thd_from_harmonics({1: (1e5, 1.0, 0), 2: (2e5, 0.1, 0)})       # too few harmonics
    with pytest.raises(ValueError):
        PM.parse_fourier("no table here")


FOUR_DECK = """* fourier of a sine with known harmonics (no kit models)
B1 a 0 V = 0.01*sin(6.283185307179586e5*time) + {h2}*sin(2*6.283185307179586e5*time) + {h3}*cos(3*6.283185307179586e5*time)
R1 a 0 1k
.control
tran 20n 25u 0 40n
set fourgridsize=2048
fourier 100k v(a) > four.txt
quit
.endc
.end
"""


@pytest.mark.spice
def test_fourier_of_ngspice_on_a_known_sine(tmp_path):
    """ngspice's own fourier table of a sine with known h2, h3 (the THD pair's reader end to
    end): the THD read equals the analytic one to far within the tolerance."""
    assert shutil.which("ngspice"), "ngspice on PATH"

    def measure(thd_pct):
        h = thd_pct / 100 * 0.01
        (tmp_path / "f.cir").write_text(FOUR_DECK.format(h2=0.6 * h, h3=0.8 * h))
        subprocess.run(["ngspice", "-b", "f.cir"], cwd=tmp_path, capture_output=True, timeout=60, check=True)
        return PM.thd_from_harmonics(PM.parse_fourier((tmp_path / "four.txt").read_text())["harmonics"])
    row = 0.4638
    assert measure(row) == pytest.approx(row, abs=0.1 * _tol("thd", row))
    _inside_outside("thd", row, measure)


def _transient_grid(t1, n=4000, seed=3):
    rng = np.random.default_rng(seed)
    return np.sort(np.concatenate([[0.0, t1], rng.uniform(0, t1, n)]))


def test_sine_fit_reads_a_notch_residual():
    """LP+HP at the notch: a small fundamental with harmonics and a DC offset on a
    non-uniform grid (the transient's own points); the depth against a DC slope of 1.0014."""
    fz, g_dc, amp = 1.0487e6, 1.0014, PM.NOTCH_AMP
    t0, t1 = PM.NOTCH_SETTLE, PM.NOTCH_SETTLE + PM.NOTCH_PERIODS / fz
    t = _transient_grid(t1)

    def measure(depth_db):
        a = amp * g_dc * 10 ** (-depth_db / 20)
        y = (3e-7 + a * np.sin(2 * np.pi * fz * t + 0.7) + 0.3 * a * np.sin(4 * np.pi * fz * t)
             + 0.1 * a * np.cos(6 * np.pi * fz * t))
        fit = PM.sine_fit(t, y, fz, t0, t1)
        assert fit["dc"] == pytest.approx(3e-7, rel=1e-3)
        return 20 * math.log10(g_dc / (fit["amp"] / amp))
    row = 40.79
    assert measure(row) == pytest.approx(row, abs=0.01)
    _inside_outside("notch_depth", row, measure)
    with pytest.raises(ValueError):
        PM.sine_fit(t, t, fz, t1 + 1, t1 + 2)


def test_time_mean_of_the_supply():
    fz = 1.0487e6
    t0, t1 = PM.NOTCH_SETTLE, PM.NOTCH_SETTLE + PM.NOTCH_PERIODS / fz
    t = _transient_grid(t1)

    def measure(i_ua):
        y = -(i_ua * 1e-6 + 2e-6 * np.sin(2 * np.pi * fz * t) + 4e-7 * np.cos(4 * np.pi * fz * t))
        return -PM.time_mean(t, y, t0, t1) * 1e6
    assert measure(1676.84) == pytest.approx(1676.84, abs=0.01)
    _inside_outside("supply_current", 1676.84, measure)
    # the power: the same mean of vdd x i over the periods, / 2 poles
    _inside_outside("power_per_pole", 1.0061, lambda p_mw: -PM.time_mean(t, -(2 * p_mw * 1e-3)
                                                                         * (1 + 0.01 * np.sin(2 * np.pi * fz * t)),
                                                                         t0, t1) * 1e3 / 2)


def test_power_law_integral_and_the_dynamic_range():
    """A spectrum of power-law pieces (flat, -20 dB/dec, flat, -40 dB/dec) on a 40/decade
    grid: the integral is exact; the DR from it agrees just inside its tolerance."""
    f = np.logspace(3, 7, 4 * PM.NOISE_GRID + 1)

    def psd(f):
        s = np.where(f < 1e4, 1.0, (1e4 / f) ** 2)
        s = np.where(f < 1e5, s, 1e-2)
        return 1e-22 * np.where(f < 1e6, s, 1e-2 * (1e6 / f) ** 4)

    exact = 1e-22 * ((1e4 - 1e3) + 1e4 * (1 - 1e-1) + 1e-2 * (1e6 - 1e5) + 1e-2 * 1e6 / 3 * (1 - 1e-3))
    assert PM.power_law_integral(f, psd(f)) == pytest.approx(exact, rel=1e-9)
    assert PM.power_law_integral([1, 2], [0, 2]) == pytest.approx(1.0)     # a zero: linear piece
    sig = 7.07e-6
    noise = math.sqrt(exact)

    def measure(dr_db):
        scale = (sig / noise) ** 2 / 10 ** (dr_db / 10)
        return 20 * math.log10(sig / math.sqrt(PM.power_law_integral(f, psd(f) * scale)))
    row = 20 * math.log10(sig / noise)
    assert measure(row) == pytest.approx(row, abs=1e-9)
    _inside_outside("dr_lp", row, measure)


def test_code_dnl_of_a_synthetic_dac():
    """A 9-bit DAC with a known DNL at code 255 -> 256; read at every code and at the binary
    carries only (the carries hold every distinct step of an additive binary DAC)."""
    codes = np.arange(512)

    def currents(dnl, at=256):
        step = np.ones(511)
        step[at - 1] += dnl
        return np.concatenate([[0.0], np.cumsum(step)]) * 1.27e-7 + 2.6e-9

    def measure(dnl):
        # end-point LSB (511 + e)/511: a step of 1 + e reads 510 e/(511 + e), the others -e/(511 + e)
        return PM.code_dnl(codes, currents(511 * dnl / (510 - dnl)))
    assert measure(0.0114) == pytest.approx(0.0114, rel=1e-9)
    _inside_outside("dac_dnl", 0.0114, measure)
    _inside_outside("mc_dac_dnl", 3.407, measure, "mc")
    bits = np.array([1.0, 2.0, 4.0, 8.0, 16.0, 32.2, 64.0, 128.0, 255.1])        # additive, mismatched
    cur = np.array([(c >> np.arange(9)) & 1 for c in codes]) @ bits
    full = PM.code_dnl(codes, cur)
    carries = PM.code_dnl(PM.DAC_CARRIES, cur[PM.DAC_CARRIES])
    assert carries == pytest.approx(full, rel=1e-12)
    with pytest.raises(ValueError):
        PM.code_dnl([0, 2, 4], [0, 2, 4])


def _lp_bp_hp(f, f0, q, g=(1.0, 1.0, 1.0)):
    s = 1j * f / f0
    d = s * s + s / q + 1
    return {"i(vlp)": g[0] / d, "i(vbp)": g[1] * s / q / d, "i(vhp)": g[2] * s * s / d}


def test_levy_and_the_vcm_shifts():
    f = np.logspace(4, math.log10(2e7), 861)
    r = PM.levy_lp(f, _lp_bp_hp(f, 1.0018e6, 0.7056, (1.002, 1, 1))["i(vlp)"], (5e4, 5e5))
    assert r["f0"] == pytest.approx(1.0018e6, rel=1e-9)
    assert r["q"] == pytest.approx(0.7056, rel=1e-9)
    assert r["g"] == pytest.approx(1.002, rel=1e-9)
    with pytest.raises(ValueError):
        PM.levy_lp(f, np.ones_like(f), (5e4, 5e5))               # no low-pass there
    ideal = _lp_bp_hp(f, 1e6, 0.7056)

    sh = PM.vcm_shifts(f, _lp_bp_hp(f, 1e6 * (1 - 0.0044), 0.7056 * 1.0044), ideal, 1e6)
    assert sh["f0"] == pytest.approx(-0.44, abs=1e-6)
    assert sh["q"] == pytest.approx(0.44, abs=1e-6)
    assert abs(sh["lp"]) < 0.005                     # LP read at f0/20: the f0/Q shift barely shows

    def measure(hp_pct):
        buf = _lp_bp_hp(f, 1e6, 0.7056, (1.0001, 1.0058, 1 + hp_pct / 100))
        sh = PM.vcm_shifts(f, buf, ideal, 1e6)
        assert sh["bp"] == pytest.approx(0.58, abs=1e-6)
        return max(abs(v) for v in sh.values())
    hp = 2.285                                       # the HP gain the largest shift, as at tt
    assert measure(hp) == pytest.approx(hp, abs=1e-6)
    _inside_outside("vcm_coeff_shift", hp, measure)
    assert PM.ratio_at(f, 2 * ideal["i(vbp)"], ideal["i(vbp)"], 1e6) == pytest.approx(2.0)
    # the row's per-figure shifts, from its note (the min_for_max plant)
    assert PM._shifts_of_note("buffer vs ideal vcm, same codes: f0 -0.65 % Q +0.05 % HP +2.28 %") == \
        {"f0": -0.65, "Q": 0.05, "HP": 2.28}


def test_notch_dense_finds_the_zero():
    f = np.logspace(4, math.log10(2e7), 861)
    for fz in (1.0487e6, 0.998e6):
        h = _lp_bp_hp(f, 1e6, 0.7056)
        n = h["i(vlp)"] * (1 - (f / fz) ** 2) + 1e-3
        assert PM.notch_dense(f, n) == pytest.approx(fz, rel=2e-3)


def _gds(path):
    """A GDS written by KLayout: a top cell with a box, a path, a rotated and mirrored
    instance, an array; its bounding box known by construction (um)."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.dbu = 0.001
    sub = ly.create_cell("sub")
    top = ly.create_cell("biquad_top")
    l1 = ly.layer(8, 0)
    sub.shapes(l1).insert(kdb.DBox(0, 0, 10, 4))
    top.shapes(l1).insert(kdb.DBox(-5, -5, 5, 5))
    top.shapes(l1).insert(kdb.DPath([kdb.DPoint(0, 0), kdb.DPoint(100, 0), kdb.DPoint(100, 50)], 2.0))
    top.insert(kdb.DCellInstArray(sub.cell_index(), kdb.DCplxTrans(1, 90, True, kdb.DVector(-20, 30))))
    top.insert(kdb.DCellInstArray(sub.cell_index(), kdb.DCplxTrans(1, 0, False, kdb.DVector(200, -40)),
                                  kdb.DVector(12, 0), kdb.DVector(0, 6), 3, 2))
    ly.write(str(path))
    # sub mirrored about x then rotated 90: (x, y) -> (y, x); at (-20, 30): x -20..-16, y 30..40
    # the path (flush ends, half width 1, right-angle corner): x -5..101, y -1..50
    # the array: x 200..234, y -40..-30
    return (-20.0, -40.0, 234.0, 50.0), ly


def test_gds_reader_bbox(tmp_path):
    gds = tmp_path / "t.gds"
    (x1, y1, x2, y2), ly = _gds(gds)
    lib = PM.gds_read(gds)
    assert lib["units"] == pytest.approx(1e-9)
    b = PM.gds_bbox(lib, "biquad_top")
    assert [v * 1e-3 for v in b] == pytest.approx([x1, y1, x2, y2], abs=1e-6)
    a = PM.gds_area_mm2(gds, "biquad_top")
    assert a == pytest.approx((x2 - x1) * (y2 - y1) * 1e-6, rel=1e-12)
    kb = ly.cell("biquad_top").dbbox()
    assert a == pytest.approx(kb.width() * kb.height() * 1e-6, rel=1e-12)     # klayout agrees
    assert PM.gds_area_mm2(gds, "sub") == pytest.approx(40e-6)
    with pytest.raises(KeyError):
        PM.gds_area_mm2(gds, "nothing")

    def measure(area_mm2):                            # one 1000 um wide box of that area
        import klayout.db as kdb
        ly = kdb.Layout()
        ly.dbu = 0.001
        c = ly.create_cell("biquad_top")
        c.shapes(ly.layer(8, 0)).insert(kdb.DBox(0, 0, 1000, round(area_mm2 * 1e3, 3)))
        ly.write(str(tmp_path / "a.gds"))
        return PM.gds_area_mm2(tmp_path / "a.gds", "biquad_top")
    assert measure(0.8447) == pytest.approx(0.8447, rel=1e-9)
    _inside_outside("area", 0.8447, measure)


def test_yield_recount():
    lims = {"f0": (0.98, 1.02), "q": (0.636, 0.778), "ka2_code": (1, 510)}
    good = dict(seed=1, ok=True, f0=1.0, q=0.707, ka2_code=146)
    recs = [good, dict(good, seed=2, f0=1.0199), dict(good, seed=3, f0=1.0201),
            dict(good, seed=4, ok=False), dict(good, seed=5, q=None), dict(good, seed=6, ka2_code=511)]
    ok = [PM.judge_record(r, lims)[0] for r in recs]
    assert ok == [True, True, False, False, False, False]
    assert PM.judge_record(recs[1], lims)[2] == "f0"
    assert PM.judge_record(recs[1], lims)[1] == pytest.approx(0.0001 / 0.04)
    assert PM.recount(recs, lims) == (2, 6)

    def measure(y_pct):
        n = 40
        k = round(y_pct / 100 * n)
        rs = [dict(good, seed=i, f0=1.0 if i < k else 1.03) for i in range(n)]
        p, m = PM.recount(rs, lims)
        return 100 * p / m
    # one instance (2.5 %) more or less is outside the tolerance (1.8 %), the same count inside
    assert _agrees("mc_yield", 100.0, measure(100.0), "mc")
    assert not _agrees("mc_yield", 100.0, measure(97.5), "mc")
    assert _agrees("mc_yield", 90.0, measure(90.0), "mc")
    assert not _agrees("mc_yield", 90.0, measure(92.5), "mc")
