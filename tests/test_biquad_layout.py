"""The coded current DAC array of the biquad block (cells/biquad, cell idac) drawn alone:
binary-weighted units in a common-centroid array with dummies, read from the geometry.

The section's own sign-off (layout check, full DRC with antenna, LVS, extraction and the
post-layout rows) is the `signoff biquad` step of `make test`, the block's (biasgen,
idac, biquad_top: layout check, DRC, LVS) the `signoff biquad_top` step, and the planted
layout faults (poly_space, open_r5, wrong_w, short) its `faults` step: no test repeats
them. Needs klayout (app, SG13_dev PCells), the IHP kit and the klayout module."""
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
