"""The coded current DAC array of the biquad block (cells/biquad, cell idac) drawn alone:
binary-weighted units in a common-centroid array with dummies, read from the geometry.

The section's own sign-off (layout check, full DRC with antenna, LVS, extraction and the
post-layout rows) is the `signoff biquad` step of `make test`, the block's (biasgen,
idac, biquad_top: layout check, DRC, LVS) the `signoff biquad_top` step, and the planted
layout and netlist faults (tests/faults/*.patch, applied to a copy) its `faults` step: no
test repeats them. Needs klayout (app, SG13_dev PCells), the IHP kit and the klayout module."""
from evas import ROOT, signoff

CELL = "biquad"
OUT = ROOT / "build" / "test_biquad_layout"


def test_idac_array_common_centroid():
    """Nine-bit DAC: bit b has 2**b units (bit 0 is the LSB cell beside the array); the
    array's device centroids coincide (spread below 1 nm) and it has dummies."""
    gds = signoff.draw(CELL, OUT / "idac_cc" / "idac.gds", cell="idac")
    r = signoff.layout_check(gds, "idac", require_shield=False)
    assert r.ok, r.summary()
    g = r.groups["gidac"]
    assert g["spread_um"] < 1e-3 and g["dummies"] > 0
    assert g["devices"] == {"ABCEFGHIJ"[b]: 2 ** b for b in range(1, 9)}


def test_post_layout_rows_of_one_extraction_are_kept(tmp_path, monkeypatch):
    """The post-layout rows of an extracted netlist are kept under a name made of the
    netlist's bytes, the corners and options and EVAS's source fingerprint: the sign-off
    step reads the check step's rows of the same extraction instead of simulating them
    again, and a netlist one byte different (or another corner set) is simulated."""
    import importlib.util
    import json
    from evas import check
    spec = importlib.util.spec_from_file_location("biquad_post", ROOT / "cells" / "biquad" / "post.py")
    post = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(post)
    monkeypatch.setattr(check, "MEAS_DIR", tmp_path / "kept")
    net = tmp_path / "biquad_pex.spice"
    net.write_text(".subckt biquad a b\nR1 a b 1k\n.ends\n")
    ran = []
    monkeypatch.setattr(post, "_pex_rows", lambda *a: ran.append(a) or [
        post.Measurement("biquad", "q_pex", "tt", 0.7071, "", True, "simulated")])
    # the benches are not rendered here; their wire C gate passes, then fails below
    from types import SimpleNamespace as NS
    monkeypatch.setattr(post, "Benches", lambda *a, **k: NS())
    monkeypatch.setattr(post, "wire_checks", lambda *a, **k: [NS(ok=True, summary=lambda: "ok")])
    first = post.pex_rows(net, ("tt",))
    again = post.pex_rows(net, ("tt",))
    assert len(ran) == 1 and again[0].value == first[0].value == 0.7071 and again[0].note == "simulated"
    post.pex_rows(net, ("tt", "slow"))
    net.write_text(".subckt biquad a b\nR1 a b 1.1k\n.ends\n")
    post.pex_rows(net, ("tt",))
    assert len(ran) == 3
    kept = sorted((tmp_path / "kept").glob("biquad_post_*.json"))
    assert len(kept) == 3 and json.loads(kept[0].read_text())[0]["parameter"] == "q_pex"
    # kept rows are not read when the bench no longer carries the extraction's wire C
    monkeypatch.setattr(post, "wire_checks", lambda *a, **k: [NS(ok=False, summary=lambda: "wire C FAIL")])
    gone = post.pex_rows(net, ("tt",))
    assert len(ran) == 3 and not any(m.sim_ok for m in gone) and "wire C FAIL" in gone[0].note
    monkeypatch.setattr(post, "wire_checks", lambda *a, **k: [NS(ok=True, summary=lambda: "ok")])
    # a failed run is never kept
    monkeypatch.setattr(post, "_pex_rows", lambda *a: ran.append(a) or [
        post.Measurement("biquad", "q_pex", "fast", float("nan"), "", False, "sim failed")])
    post.pex_rows(net, ("fast",))
    post.pex_rows(net, ("fast",))
    assert len(ran) == 5
