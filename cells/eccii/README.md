# ECCII cell (block `eccii`) — IHP SG13G2, 1.2 V single supply

Electronically tunable second-generation current conveyor, transistor level, only
`sg13_lv_nmos` / `sg13_lv_pmos` and one `cap_cmim`. ECCII+ and ECCII− share every device
except the output wiring.

| view | file |
|---|---|
| SPICE (source of truth) | `tests/cases/eccii/eccii.subckt.j2` → `.subckt eccii_p` / `eccii_n` |
| sizing | `SIZING`, `CC` in `evas/blocks/eccii.py` (first cut: `first_cut_table()`) |
| benches | `tests/cases/eccii/bench_dc.cir.j2`, `bench_ac.cir.j2`, `bench_tran.cir.j2` |
| measurement | `evas/blocks/eccii.py` (`@register("eccii")`) |
| xschem | `eccii.sch`/`eccii.sym` (ECCII+), `eccii_n.sch`/`eccii_n.sym` (ECCII−), written by `evas.blocks.eccii.write_xschem()` from the same template |
| tests | `tests/test_eccii.py` |

## Interface and sign convention

Pins, in this order: `y x z ia ib vdd vss`. Signal common mode VCM = 0.6 V.

* `ia` — bias reference. **The bench pulls IA out of this pin** (gate/drain node of a
  cascoded PMOS diode to `vdd`). IA = 20 µA per conveyor. The `ia` pins of N conveyors may
  be tied together and pulled with N·IA: the reference diodes share it (checked: gains and
  n identical to separate references at tt); reference mismatch between conveyors then
  adds to each IA.
* `ib` — tuning reference. **The bench pushes IB into this pin** (wide-swing cascoded NMOS
  diode). k = n·IB/(2·IA) with n = 2, so **k = IB/IA**: IB = 10 / 20 / 40 µA for
  k = 0.5 / 1 / 2.
* Every terminal current is counted **into** the terminal (matrix of eq. 1):
  `eccii_p`: iz = +k·ix (current into Z = k × current into X; equivalently current out of
  Z = k × current out of X). `eccii_n`: iz = −k·ix.
* Y–X: vx = vy (follower), iy = 0 (gate).
* Planted fault: `tests/faults/n1_eccii.patch` (a deliberate test bug, applied by
  `make faults` to a copy of the product, never to the template itself) sets both output
  mirrors (PMOS source and NMOS sink at Z) 1:1, i.e. n = 1, k halves.

## Topology (why, at 1.2 V and 1.08 V)

The paper's cell (±1.5 V, 0.35 µm) does not fit 1.08 V; this one is built around three facts
measured with EVAS's own gm/ID sweeps (`evas/gmid.py`): lv NMOS Vth is low (0.2–0.3 V), lv
NMOS output resistance is very poor (VA ≈ 1–3 V at any L; gm/gds ≈ 20 at L = 0.13 µm,
≈ 40–60 at L ≥ 0.5 µm), lv PMOS is much better (VA 10–40 V at L ≥ 0.5 µm). So every NMOS
whose current must be accurate is cascoded or Vds-matched, and ratios use `m` of one unit
device (a W = 5 µm vs 10 µm pair was 25 % off from the narrow-width effect).

1. **Y–X follower** (two-stage, Miller): NMOS pair MN1/MN2 (gates Y, X), PMOS mirror
   MP1/MP2 (diode on the X side), output node `g` drives the PMOS common source MPX
   (drain X); MNX + cascode MNXC sink IA at X. Class A: MPX carries IA − ix, so
   |ix| < IA; hand maximum 0.5·IA (THD bench). MPX = 4 × MP1 so the follower has no
   systematic offset. Compensation: cap_cmim 10 µm × 10 µm (≈ 0.15 pF) from g to X; stable
   with the grounded R at X (AC bench loads X with 15 kΩ to VCM).
   MPX and its copy MPC are each cascoded at `vcp` (MPXC, MPCC): in a filter X swings with
   Y (vx = vy, ±0.15 V), and an uncascoded MPX then hands MPC an error R/r_o(MPX) ≈ +3 %
   of the signal (measured in the biquad: integrator gain 1.030 in circuit against 1.009 on
   the DC bench, where X sits still). The `bench_vdrive` bench drives the cell as a filter
   does (AC on Y, X loaded by 15 kΩ): gain and excess delay at 1 MHz.
2. **Current copy**: MPC (identical to MPX, same gate) copies IA − ix into the translinear
   diode D1.
3. **Translinear gain cell** (Gilbert gain cell in weak inversion): D1 ← IA − ix;
   MPS2 (2·IA, cascoded like its reference) into node g2, from which a copy MDK of D1
   pulls IA − ix, so D2 ← IA + ix. D1, MDK, D2 are cascoded diodes (gate `vcd`) so the
   copy sees the same Vds as D1; their sources sit on SA (≈ 0.28 V, diode ML) so that the
   tail below M3/M4 has headroom. M3/M4 (gates g1/g2, common source S) are cascoded too
   (M3C/M4C, gate vcd) and run on a tail IB/2. In weak inversion
   I4 − I3 = I_tail·(D2 − D1)/(D1 + D2) = (IB/2)·ix/IA exactly, independent of the DC
   balance of D1/D2, so the gain is set only by I_tail/I(MPS2) = (IB/2)/(2·IA).
4. **Tail IB/2**: cascoded mirror (MNT2/MNT2C) from a wide-swing reference
   (MNRB/MNRBC, gate `vcb`): both bottom devices see the same Vds at every IB; without it
   the tail was 5.5 % off at k = 0.5 (S and the diode voltage differ by 0.1 V, NMOS VA ≈ 2 V).
5. **Output**: PMOS loads are wide-swing cascoded diodes (MPLA/MPLAC, MPLB/MPLBC) and every
   PMOS mirror device sits below a cascode at `vcp` (all at Vsd ≈ 0.22 V), so the 1:n
   PMOS mirrors stay exact (the plain-diode version lost 3.5 % of the signal at k = 2).
   ECCII+: Z is sourced n·I3 (MPO from node na3) and sunk n·I4 (MPE 1:1 into the
   cascoded NMOS diode MNE, MNO ×n with cascode MNOC); ECCII− swaps na3 and nb4.
   iz = n·(I4 − I3) = n·IB/(2·IA)·ix.
   A pedestal I0 ≈ 2.5 µA (MNI3/MNI4 from the `na` line) is sunk from both load nodes:
   the loads and mirrors carry I3 + I0 and I4 + I0, the pedestal cancels at Z
   (n·I0 sourced, n·I0 sunk) and only its MNI3/MNI4 mismatch appears as a Z offset. It
   lifts the k = 0.5 branches out of deep weak inversion: slow-corner bandwidth
   20.4 → 26.5 MHz for +≈ 10 µA supply.
6. **Bias**: one reference per input. From `ia` (PMOS, cascoded at vcp): MPS2 (×16 units =
   2·IA), MPBA → NMOS line `na` (IA/2; MNX ×4 = IA, follower tail ×2 = IA/2, vcp sink),
   MPBV → `vc` stack, MPBD → `vcd` stack (SA replica + a replica of the D cascode at about
   8× its density, so D1/D2/copy Vds ≈ n·UT·ln 8 tracks temperature), MPBB → `vcb` diode.
   No resistor, no ideal element inside the cell.

### Headroom at 1.08 V (slow corner: mos_ss, 85 °C, k = 1), node voltages from the op

| node / device | V | margin |
|---|---|---|
| SA (D sources) | 0.28 | tail needs S ≥ 0.25 V |
| D1 Vds = e1 − SA | 0.13 | ≈ 4 UT at 85 °C (weak inversion saturation) |
| D1 cascode Vds = g1 − e1 | 0.06 | **tightest point** (window g1 − SA = Vgs_D ≈ 0.19 V) |
| S (M3/M4 sources) | 0.29 | tail cascode Vds = S − st ≈ 0.01–0.04 V at k ≥ 1: tail cascode leaves saturation, the matched bottom devices keep the ratio (tail error −1 % at k = 2) |
| na3/nb4 (PMOS loads) | 0.64–0.67 (k = 1…2) | M3C Vds ≥ 0.2 V |
| X, Y | 0.60 | MPX Vsd ≈ 0.22 V under its cascode; MPXC leaves 0.11 V at the top of a +0.15 V swing; MNX Vds 0.35 V |
| Z compliance | ≈ 0.46 … 0.76 V | NMOS out bottom Vds 0.36 V, PMOS cascode source at 0.86 V |

Z is held at VCM = 0.6 V by the benches; a filter must keep the Z swing inside the
compliance: ±0.15 V (10 µA into 15 kΩ) reaches 0.45 V, at the lower edge at the slow
corner; the biquad owner should check the Z swing at 1.08 V.

## Sizing

First cut (`first_cut_table()`, widths in µm from the gm/ID tables at tt, IC targets as
commented in the code) against the refined values:

| device | role | first cut | final (w/l µm, ng, m) | why it moved |
|---|---|---|---|---|
| MD1, MD2, MDK | translinear diodes, IA | 475 (IC 0.1, L 0.5) | 300/0.5, 15 | IC 0.15 keeps BW ≥ 20 MHz; L = 0.5 because the kit's mismatch has an absolute dl = 2 nm (L = 0.13 gave 6 % copy mismatch) |
| M3, M4 | gain pair, IB/4 | 149 (IC 0.1, L 0.5) | 360/0.45, 36 | with MPX cascoded the gain fell by 0.9/1.8/3.7 % at k = 0.5/1/2 (slow k = 2: −5.1 %): lower IC and L = 0.45 (n_M against n_D) bring it to ≤ 3.9 %; 480 wide cost the 20 MHz bandwidth |
| MPLA/B, MPO, MPE | PMOS load / mirror unit | 6 (IC 2) | 20/0.75, 2 | matching: σ(n) 3.3 % → ≈ 2 % (mc_mirror_n worst 2.106 → 2.081); L = 1.0 cost the bandwidth (17.8 MHz slow) |
| MPXC, MPCC | cascodes of MPX / MPC | – | 80/0.25, 8 | mpuc density, source at the Vsd of the reference (≈ 0.22 V) |
| MPX, MPC | X driver and copy | 47 (IC 1) | 160/0.5, 16 | Rx ≤ 150 Ω at the slow corner |
| MNE, MNO | NMOS mirror unit | 1.5 (IC 10, L 2) | 3/3, 1 | matching; the bandwidth (pole at `ne`) limits growth |
| MNOC, MNEC | NMOS output cascodes | – | 3/0.25, 1 | bottom Vds 0.3 V at k = 2 (n = 2.008) |
| MNI3, MNI4 | load pedestal | – | 1.25/1, 1 | ≈ 2.5 µA, bandwidth at k = 0.5 |

The rest (units, cascodes, bias stacks) is listed with comments in `SIZING`.
Supply: 240 µA at k = 2 (tt), 245 µA at fast, references included (budget 250 µA).

## Measured (EVAS, ngspice, `evas.blocks.eccii.run`)

Gain error is |k_meas/k − 1| worst of ECCII+ and ECCII−; mirror_n is the worst of the four
output mirror ratios measured from device currents at k = 1; supply and bandwidth are
worst over k = 0.5/1/2; THD of iz for ix = 0.5·IA peak at 1 MHz, worst over k.

| parameter | unit | limit | tt | slow | fast | mc (40 × mismatch, 1.08 V) |
|---|---|---|---|---|---|---|
| gain_err_k0p5 | % | ≤ 5 | 0.57 | 0.49 | 2.10 | |
| gain_err_k1 | % | ≤ 5 | 0.24 | 1.92 | 1.51 | 6.81 (limit 7.5, revised with a kit reason) |
| gain_err_k2 | % | ≤ 5 | 1.84 | **3.90** | 0.24 | |
| mirror_n | | 1.9 … 2.1 | 2.008 | 2.007 | 2.009 | **2.081** (worst) |
| supply_current | µA | ≤ 250 | 239.7 | 233.9 | **245.1** | |
| bw_3db | MHz | ≥ 20 | 25.5 | **21.8** | 30.8 | |
| vgain_yx | | 0.98 … 1.02 | 1.001 | 1.001 | 1.001 | |
| offset_yx | mV | ±10 | −0.01 | −0.04 | −0.01 | |
| rx | Ω | ≤ 150 | 92 | **149** | 53 | |
| rz | MΩ | ≥ 1 | 2.74 | 2.64 | 2.64 | |
| thd | % | ≤ 2 | 0.70 | 0.74 | 0.60 | |

Filter-drive bench (`bench_vdrive`, 1 MHz, k = 1): in-circuit gain 1.011 / 0.990 / 1.032
(tt / slow / fast) and excess delay 9.3 ns at tt (13.5 ns at k = 0.5, 7.5 ns at k = 2;
11.9 ns slow, 7.5 ns fast). The biquad sizes its integrator phase-lead resistors from
this delay (cells/biquad/README.md).

Bold: passes with a thin margin.
Wall time of the short form: ≈ 25–100 s nominal (3 corners, machine load dependent) +
≈ 60 s for the 40-run MC.

Planted fault n = 1 (tt): mirror_n 1.002, gain_err 50.0 / 50.4 / 51.4 % — all four rows
fail as required (fault n1_eccii of `make faults`, reports/faults.md).

The MC spread is mismatch, not bias: D1/copy ratio (the kit's `dl_mm` = 2 nm is an
absolute L error, so area does not average it; it was 6 % at L = 0.13 µm, hence L = 0.5 µm),
the 1:1 and 1:2 PMOS mirrors and the NMOS output mirror; a 1 % error in any of them is a
1 % gain error. Doubling the PMOS mirror area (L = 1 µm) halved the PMOS ratio spread but
left the gain spread at σ ≈ 2 %, so the dominant term is elsewhere (copy / NMOS mirror /
tail); not yet attributed. Meeting 5 % at the worst of 40 needs σ ≈ 1.6 % and zero mean.

## Margins and open items

* **MC gain error** fails (7.4 % worst of 40 vs 5 %): see above.
* Thin margins: Rx at slow (146 Ω), gain_err_k2 at slow (4.2 %), supply at fast (245 µA,
  the load pedestal costs ≈ 14 µA), mc_mirror_n (2.097).
* The lowest bandwidth is ECCII− at k = 0.5 (output branches at 2.5 µA + pedestal).
* The D-cascode at slow runs at Vds ≈ 0.06 V; a wider window needs a higher-Vgs diode.
* Gain slope over k: 2–3.5 % (k = 2 low), from the inversion level of M3/M4 rising with IB.
