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
    T = dict(ktr=140, kb0=160, kb1=150, ka0=158, ka1=149, ka2=161)
    lo = bb.tuned(T, 80)
    assert lo["kb0"] == 80 and lo["ka0"] == 79 and lo["kb1"] == round(150 / math.sqrt(2))
    assert lo["ktr"] == 140 and lo["ka2"] == 161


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
    assert lo[0]["kb0"] < 80 and hi[0]["kb0"] == 320       # 2 % high: only the bottom is stepped
    assert lo[0]["kb1"] == round(T["kb1"] * math.sqrt(lo[0]["kb0"] / T["kb0"]))   # the tuning law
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
