"""Issue 57: the wire C of an extraction, and the wire C that the post-layout simulation
carries, are held against a second extraction of the same drawing (Magic with the
kit's own deck) and against each other, so a chain that loses (or multiplies) the
parasitic capacitance on its way into ngspice fails, whatever stored answer it moves.

The gates: evas.signoff.WIRE_C_BAND (a net's C against Magic's, a factor of 1.43 either
way) and CARRY_BAND (the bench against the extracted netlist it was built from, a copy).
Each has a case just past each edge that must fail and one just inside that must pass.
The planted faults pex_c_milli (the issue's input), pex_c_half and post_schematic_core
(tests/faults/) run the whole chain in `make faults`."""
import json
import math
import re
import shutil

import pytest

from evas import ROOT, signoff
from evas.signoff import CARRY_BAND, WIRE_C_BAND, WireC, compare_wire_c

F = 1e-15


def _ref(**nets):
    return WireC("Magic without coupling", {k: v * F for k, v in nets.items()})


@pytest.mark.parametrize("band", [WIRE_C_BAND, CARRY_BAND], ids=["magic", "carry"])
def test_each_band_fails_just_past_either_edge_and_passes_just_inside(band):
    lo, hi = band
    for x, ok in ((lo * (1 - 1e-4), False), (lo * (1 + 1e-4), True), (1.0, True),
                  (hi * (1 - 1e-4), True), (hi * (1 + 1e-4), False), (1e-3, False), (1e3, False)):
        chk = compare_wire_c({"a": x * 100 * F, "b": 50 * F, "vss": 9e-12}, _ref(a=100, b=50), "t", band=band)
        assert chk.ok == ok, (band, x, chk.summary())
        if not ok:
            assert chk.problems[0].startswith("net a:") and "x" in chk.problems[0]
    # the default band is the Magic one, and a factor of 2 either way fails it
    assert compare_wire_c({"a": 100 * F}, _ref(a=100), "t").band == WIRE_C_BAND
    for x in (0.5, 2.0):
        assert not compare_wire_c({"a": x * 100 * F}, _ref(a=100), "t").ok
    assert lo > 0.5 and hi < 2.0 and math.isclose(lo * hi, 1.0, rel_tol=0.01) or band == CARRY_BAND


def test_a_net_one_side_lacks_fails_and_ground_and_tiny_nets_are_left_out():
    ref = _ref(a=100, b=50)
    missing = compare_wire_c({"a": 100 * F}, ref, "t")
    assert not missing.ok and missing.problems == ["net b: 0 fF carried, Magic without coupling 50 fF (x0)"]
    extra = compare_wire_c({"a": 100 * F, "b": 50 * F, "zz": 3 * F}, ref, "t")
    assert not extra.ok and extra.problems[0].startswith("zz: 3 fF carried on a node")
    # the ground net is the reference of every C: never compared, on either side
    assert compare_wire_c({"a": 100 * F, "b": 50 * F, "vss": 1e-9}, WireC("M", {"a": 100 * F, "b": 50 * F, "vss": 1e-12}),
                          "t", ground=("vss",)).ok
    # both under the floor: not compared; one over it: compared
    assert compare_wire_c({"a": 100 * F, "b": 50 * F, "t": 0.2 * F}, _ref(a=100, b=50, t=0.9), "t").ok
    assert not compare_wire_c({"a": 100 * F, "b": 50 * F, "t": 0.2 * F}, _ref(a=100, b=50, t=1.5), "t").ok
    # a reference that could not be made fails the comparison
    bad = compare_wire_c({"a": 1 * F}, WireC("Magic", {}, problem="Magic wrote no netlist"), "t")
    assert not bad.ok and "Magic wrote no netlist" in bad.summary()


def test_the_kit_coefficients_are_the_nominal_variant_of_the_kits_magic_deck(tmp_path):
    """kit_wire_c reads `defaultareacap` / `defaultperimeter` of variant '()' only; a
    second reading of the deck by a plain pattern gives the same values for every layer."""
    got = signoff.kit_wire_c()
    assert set(got) == set(signoff.WIRE_LAYERS)
    text = signoff.magic_tech().read_text()
    blocks = re.split(r"(?m)^variants\s+", text)
    nominal = "".join(b for b in blocks[1:] if "()" in b.splitlines()[0].replace(" ", "").split(","))
    for layer, (_, _, cls) in signoff.WIRE_LAYERS.items():
        a = re.search(rf"(?m)^\s*defaultareacap\s+{cls}\s+\S+\s+([\d.]+)\s*$", nominal)
        p = re.search(rf"(?m)^\s*defaultperimeter\s+{cls}\s+\S+\s+([\d.]+)\s*$", nominal)
        assert got[layer] == (float(a.group(1)), float(p.group(1))), layer
    # another variant's numbers are not read
    fake = tmp_path / "x.tech"
    lines = ["variants (hrhc)"] + [f" defaultareacap {v[2]} m 99\n defaultperimeter {v[2]} m 99"
                                   for v in signoff.WIRE_LAYERS.values()]
    lines += ["variants (),(lrlc)"] + [f" defaultareacap {v[2]} m 1.5\n defaultperimeter {v[2]} m 2.5"
                                       for v in signoff.WIRE_LAYERS.values()]
    fake.write_text("\n".join(lines) + "\n")
    assert set(signoff.kit_wire_c(fake).values()) == {(1.5, 2.5)}
    fake.write_text("variants ()\n defaultareacap allm1 metal1 3\n")
    with pytest.raises(ValueError, match="allpoly"):
        signoff.kit_wire_c(fake)


def test_magic_nets_sums_each_labelled_net_and_sets_the_substrate_apart():
    text = ("* SPICE3 file created from mirror.ext\n"
            "C0 o d 1.25f\n"
            "C1 o vss 2.5f **FLOATING\n"
            "C2 d vss 7.75f **FLOATING\n"
            "C3 nmos_0/a_0_0# vss 0.5f **FLOATING\n"
            "C4 a_10_20# d 0.25f\n")
    w = signoff.magic_nets(text, "Magic with coupling", ground=("vss",))
    assert w.nets == pytest.approx({"o": 3.75e-15, "d": 9.25e-15}) and not w.problem
    assert (w.unnamed, w.unnamed_c) == (2, pytest.approx(0.75e-15))
    # no ground named: the node ext2spice marks **FLOATING is the substrate
    assert signoff.magic_nets(text, "M").nets == w.nets
    nosub = signoff.magic_nets("C0 o d 1f\n", "M", ground=("vss",))
    assert nosub.problem.startswith("no substrate node")
    assert signoff.magic_nets("* empty\n", "M").problem.startswith("Magic's netlist holds no capacitance")


def test_netlist_wire_c_reads_the_cells_own_cards():
    text = """* x
.SUBCKT sub a b
C9 a b 1e-12
.ENDS sub
.SUBCKT top a b vss
Cpar_a a vss 5f
Cext_1 a.P1.Metal1 b.$3.Metal2 1e-15
XC1 a vss cap_cmim w=10u l=10u
C7 a vss cmim_core l=10u w=10u
Cshort b b 1f
.ENDS top
"""
    got = signoff.netlist_wire_c(text, "top")
    assert got == pytest.approx({"a": 6e-15, "vss": 5e-15, "b": 1e-15})


@pytest.mark.spice
def test_the_simulated_bench_is_read_from_what_ngspice_expands(tmp_path):
    """bench_node_c reads ngspice's own expansion (`listing e`); simulated_wire_c is the
    bench with the extracted core less the same bench with the schematic core, per net
    (a core port named by the block node it joins); check_simulated_wire_c holds it
    against the extracted netlist and the reference pex() kept beside it."""
    core = """.SUBCKT core a b vss
Cpar_a a vss 5.0e-15
Cpar_n1 n1 vss 2.0e-15
R1 a n1 1k
R2 n1 b 1k
.ENDS core
"""
    sch = """.SUBCKT core a b vss
R1 a n1 1k
R2 n1 b 1k
.ENDS core
"""
    pexf = tmp_path / "core_pex.spice"
    pexf.write_text(core)

    def bench(sub):
        return f"* bench\n{sub}.subckt blk in out vss\nXc in out vss core\nCload out vss 1p\n.ends blk\n" \
               "V1 in 0 dc 0\nXdut in out 0 blk\n"

    c = signoff.simulated_wire_c(bench(core), bench(sch), tmp_path / "w")
    assert c == pytest.approx({"in": 5e-15, "n1": 2e-15})
    # pex() keeps Magic's figures beside the netlist; the bench is held against both
    signoff.write_wire_reference(pexf, WireC("Magic without coupling", {"in": 4.5e-15, "n1": 2.2e-15}), ("vss",))
    json.loads(signoff.wire_reference_path(pexf).read_text())
    # the core's port a is the block's node 'in' here: the reference names the core's nets
    res = signoff.check_simulated_wire_c(pexf, "core", bench(core), bench(sch), tmp_path / "w2")
    assert not res[0].ok and "net a: 0 fF carried" in res[0].summary()
    # a bench whose nodes carry the core's names: both pass; half the C: both fail
    named = lambda sub: f"* bench\n{sub}V1 a 0 dc 0\nXc a b 0 core\nRl b 0 1k\n"
    signoff.write_wire_reference(pexf, WireC("Magic without coupling", {"a": 4.5e-15, "n1": 2.2e-15}), ("vss",))
    ok = signoff.check_simulated_wire_c(pexf, "core", named(core), named(sch), tmp_path / "w3")
    assert all(r.ok for r in ok), [r.summary() for r in ok]
    half = named(core.replace("5.0e-15", "2.5e-15").replace("2.0e-15", "1.0e-15"))
    bad = signoff.check_simulated_wire_c(pexf, "core", half, named(sch), tmp_path / "w4")
    assert not bad[0].ok and not bad[1].ok
    # no reference beside the netlist: the comparison with it fails
    signoff.wire_reference_path(pexf).unlink()
    miss = signoff.check_simulated_wire_c(pexf, "core", named(core), named(sch), tmp_path / "w5")
    assert miss[0].ok and not miss[1].ok and "no second extraction" in miss[1].summary()
    # two nodes of one last name: the mapping refuses
    twice = "* b\n" + core + ".subckt blk a vss\nXc a n1 vss core\n.ends blk\nX1 p 0 blk\nX2 q 0 blk\nV1 p 0 0\nV2 q 0 0\n"
    with pytest.raises(ValueError, match="both end in"):
        signoff.simulated_wire_c(twice, "* b\n" + sch + ".subckt blk a vss\nXc a n1 vss core\n.ends blk\n"
                                 "X1 p 0 blk\nX2 q 0 blk\nV1 p 0 0\nV2 q 0 0\n", tmp_path / "w6")


def test_the_sections_extraction_and_its_bench_carry_magics_wire_c():
    """What the sign-off step wrote (build/signoff/biquad/pex/): the extracted netlist's
    wire C per net against Magic's, read again from the files; the section's nets all
    inside the band, the total within it too, and Magic's unnamed nodes (the conveyors'
    inner nets, which the lumped-C engine does not carry: gap pex_wire_rc) counted."""
    pex = ROOT / "build" / "signoff" / "biquad" / "pex" / "biquad_pex.spice"
    ref, gnd = signoff.read_wire_reference(pex)
    assert not ref.problem, ref.problem
    carried = signoff.netlist_wire_c(pex.read_text(), "biquad")
    chk = compare_wire_c(carried, ref, "extracted netlist", ground=gnd)
    assert chk.ok, chk.summary()
    nets = [n for n in ref.nets if n not in gnd]
    assert len(nets) >= 30 and set(nets) == {n for n in carried if n not in gnd}
    tot_c, tot_r = sum(carried[n] for n in nets), sum(ref.nets[n] for n in nets)
    assert WIRE_C_BAND[0] <= tot_c / tot_r <= WIRE_C_BAND[1]
    assert ref.unnamed > 0 and ref.unnamed_c > 0
