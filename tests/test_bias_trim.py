"""The block's coded trims (evas.blocks.biquad_bias): code arithmetic, the tester's trim
procedure on a model response, DNL from currents. No simulator: the procedure is checked
against a section whose response follows the hand laws with known errors."""
import math

import pytest

from evas.blocks import biquad, biquad_bias as bb


def _model(err_t=1.18, err_q=0.93, g=(0.95, 1.04, 1.08)):
    """A section whose untrimmed f0 is err_t x target, Q err_q x target, gains g; the hand
    laws hold exactly (w0 ~ t, Q ~ 1/kb1, LP ~ ka0/kb0, BP ~ ka1/kb1, HP ~ ka2)."""
    d = biquad.design()
    NU = bb.NU

    def response(c):
        return dict(f0=d["f0"] * err_t * c["ktr"] / NU,
                    q=d["q"] * err_q * NU / c["kb1"],
                    g_lp=g[0] * c["ka0"] / c["kb0"], g_bp=g[1] * c["ka1"] / c["kb1"],
                    g_hp=g[2] * c["ka2"] / NU)
    return d, response


def test_codes_round_trip_and_range():
    assert bb.code(1.0) == bb.NU and bb.code(0.5) == 80 and bb.code(2.0) == 320
    with pytest.raises(bb.CodeError):
        bb.code(3.3)


def test_tester_trim_reaches_the_targets_from_the_response_alone():
    d, resp = _model()
    calls = []

    def measure(codes):
        calls.append(dict(codes))
        return {i: (resp(c), None) for i, c in codes.items()}

    r = bb.tester_trim(["tt"], measure, d)["tt"]
    assert r.ok and r.settled and r.measurements <= bb.MAX_MEAS
    assert abs(r.fit["f0"] / d["f0"] - 1) < 1 / 160 and abs(r.fit["q"] / d["q"] - 1) < 1 / 140
    for k in ("lp", "bp", "hp"):
        assert abs(r.fit[f"g_{k}"] - d["gains"][k]) < 0.01
    assert r.untrimmed["f0"] == pytest.approx(1.18 * d["f0"])
    assert r.codes["ktr"] == round(160 / 1.18)


def test_a_code_at_a_rail_fails_the_trim():
    d, resp = _model(err_t=0.25)          # needs t = 4: beyond the 9-bit DAC
    r = bb.tester_trim(["slow"], lambda codes: {i: (resp(c), None) for i, c in codes.items()}, d)["slow"]
    assert not r.ok and "rail" in r.error and r.codes["ktr"] == bb.CODE_MAX
    # a failed trim that is still judged: its rows are read in that state and fail by
    # their limits (the code rows at the rail)
    assert r.judged and r.rails == ["ktr"] and r.error == r.rail_error()


def test_a_failed_measurement_fails_the_instance():
    d, resp = _model()
    r = bb.tester_trim(["x"], lambda codes: {i: (None, "timestep too small") for i in codes}, d)["x"]
    assert not r.ok and "timestep too small" in r.error and r.codes is None
    assert not r.judged


def test_tuning_law_holds_q_and_gains():
    """Trimmed codes T, tuned to kb0 = 80 (x 0.5) and 320 (x 2), by hand:
    kb1 = 150 x sqrt(0.5) = 106.07 -> 106 and 150 x sqrt(2) = 212.13 -> 212;
    ka0 = 158 x 0.5 = 79 and x 2 = 316; ka1 = 149 x 0.7071 = 105.36 -> 105 and
    149 x 1.4142 = 210.72 -> 211; ktr and ka2 untouched. What the codes hold, with the hand
    laws Q ~ sqrt(kb0)/kb1, LP = ka0/kb0, BP = ka1/kb1: Q moves by (0.70711/(106/150)) - 1
    = +0.06 % and (1.41421/(212/150)) - 1 = +0.06 %; LP 79/80 = 316/320 = 158/160 exactly;
    BP 105/106 = 0.99057 and 211/212 = 0.99528 against 149/150 = 0.99333: -0.28 % and
    +0.20 %, within one LSB of rounding (1/106 = 0.94 %)."""
    T = dict(ktr=140, kb0=160, kb1=150, ka0=158, ka1=149, ka2=161)
    lo, hi = bb.tuned(T, 80), bb.tuned(T, 320)
    assert lo == dict(ktr=140, kb0=80, kb1=106, ka0=79, ka1=105, ka2=161)
    assert hi == dict(ktr=140, kb0=320, kb1=212, ka0=316, ka1=211, ka2=161)
    q = lambda c: math.sqrt(c["kb0"] / 160) / (c["kb1"] / 160)
    for c in (lo, hi):
        assert q(c) / q(T) - 1 == pytest.approx(0.0006, abs=0.0001)
        assert c["ka0"] / c["kb0"] == T["ka0"] / T["kb0"]
        assert abs((c["ka1"] / c["kb1"]) / (T["ka1"] / T["kb1"]) - 1) < 1 / c["kb1"]


def test_dnl_of_an_ideal_and_a_bad_dac():
    ideal = [i * 1e-7 for i in range(512)]
    assert bb.dnl(ideal)[0] == pytest.approx(0, abs=1e-9)
    bits = [1e-7 * 2 ** j for j in range(9)]
    bits[8] *= 0.99                     # MSB 1 % low: -2.56 LSB at the mid-scale step
    assert bb.bit_dnl([b for b in bits], 0.0) > 2


def test_block_netlist_has_one_reference_and_no_ideal_element():
    d = biquad.design()
    libs = biquad.write_all_libs(d, "t_block")
    for lib in libs[1:]:
        for line in lib.read_text().splitlines():
            tok = line.strip().split()
            if not tok or tok[0].startswith(("*", ".")):
                continue
            assert tok[0][0].upper() == "X", f"{lib.name}: {line}"
    top = libs[3].read_text()
    assert ".subckt biquad_top in zlp zbp zhp vcm iref " in top


def _tune_model(monkeypatch, scale=1.0):
    """tune_ends against a section whose f0 follows sqrt(kb0) exactly, scaled by `scale`
    (a corner whose tuning falls short): sim.run_corners and the fit are stood in."""
    from evas import corners as cs, sim
    d = biquad.design()
    calls = []

    def f0_of(codes):
        return d["f0"] * scale * math.sqrt(codes["kb0"] / bb.NU)

    def fake_run(corners, net, points, an, tag, **k):
        out = {}
        for c in corners:
            pts = points(c)
            calls.append((c.name, [p["kb0c"] for p in pts]))
            out[c.name] = sim.BatchResult(c, [sim.PointResult(i, p, True, {}) for i, p in enumerate(pts)],
                                          0.0, "", None)
        return out

    def fake_fit(pr, d_):
        kb0 = pr.params["kb0c"]
        return dict(f0=f0_of(dict(kb0=kb0)), q=0.707, g_lp=1.0), None

    monkeypatch.setattr(sim, "run_corners", fake_run)
    monkeypatch.setattr(biquad, "fit_or_none", fake_fit)
    T = dict(ktr=160, kb0=160, kb1=160, ka0=160, ka1=160, ka2=160)
    first = {"tt": {e: (bb.tuned(T, c), dict(f0=f0_of(dict(kb0=c)), q=0.707), None)
                    for e, c in (("tmin", 80), ("tmax", 320))}}
    return d, T, first, calls, cs.get("tt")


def test_tuning_ends_are_reached_by_codes(monkeypatch):
    """Issue 25: the tester steps the kb0 code until f0 is 1 % beyond each end of the
    brief's range (0.707 / 1.41 MHz), at most biquad.TUNE_MEAS measurements."""
    d, T, first, calls, tt = _tune_model(monkeypatch, scale=1.02)   # f0 2 % high everywhere
    st = biquad.tune_ends([tt], d, lambda c: "", {"tt": T}, first, "t")["tt"]
    lo, hi = st["tmin"], st["tmax"]
    assert lo[1]["f0"] <= d["f0_min"] * (1 - biquad.TUNE_REACH)
    assert hi[1]["f0"] >= d["f0_max"] * (1 + biquad.TUNE_REACH)
    # 2 % high: only the bottom is stepped. By hand: kb0 = 80 gives 1.02 x sqrt(0.5) =
    # 0.72125 MHz, not 1 % under 0.707 (0.69993); the step aims 1.5 % under, 0.69640 MHz:
    # 80 x (0.69640/0.72125)^2 = 74.58 -> 75, f0 = 1.02 x sqrt(75/160) = 0.69834 MHz, and
    # kb1 follows the law: 160 x sqrt(75/160) = 109.54 -> 110
    assert lo[0]["kb0"] == 75 and hi[0]["kb0"] == 320 and lo[0]["kb1"] == 110
    assert lo[1]["f0"] == pytest.approx(0.69834e6, rel=1e-4)
    assert len(calls) <= biquad.TUNE_MEAS - 1
    d, T, first, calls, tt = _tune_model(monkeypatch, scale=0.97)   # 3 % low: the top is stepped
    st = biquad.tune_ends([tt], d, lambda c: "", {"tt": T}, first, "t")["tt"]
    assert st["tmax"][0]["kb0"] > 320 and st["tmax"][1]["f0"] >= d["f0_max"] * (1 + biquad.TUNE_REACH)
    assert st["tmin"][0]["kb0"] == 80 and st["tmin"][1]["f0"] <= d["f0_min"] * (1 - biquad.TUNE_REACH)
    # an end already 1 % beyond is not stepped: no further measurement
    calls.clear()
    d, T, first, calls, tt = _tune_model(monkeypatch, scale=1.0)
    first["tt"]["tmin"] = (first["tt"]["tmin"][0], dict(f0=0.69e6, q=0.707), None)
    first["tt"]["tmax"] = (first["tt"]["tmax"][0], dict(f0=1.43e6, q=0.707), None)
    st = biquad.tune_ends([tt], d, lambda c: "", {"tt": T}, first, "t")["tt"]
    assert calls == [] and st["tmin"][1]["f0"] == 0.69e6


def test_a_failed_tuning_measurement_stays_failed(monkeypatch):
    d, T, first, calls, tt = _tune_model(monkeypatch)
    first["tt"]["tmin"] = (first["tt"]["tmin"][0], None, "timestep too small")
    st = biquad.tune_ends([tt], d, lambda c: "", {"tt": T}, first, "t")["tt"]
    assert st["tmin"][1] is None and st["tmin"][2] == "timestep too small"
