# cells/biquad — the whole ECCII section laid out

| file | what |
|---|---|
| `plan.py` | Venv Python. Renders `build/lib/layout_biquad/{eccii,biquad}.lib` (`evas.blocks.biquad.write_libs`, fixed sizes), parses the X lines, finds the matched groups, cuts them into common-centroid units with dummies, packs the rows, and writes `build/signoff/biquad/plan.json` and, beside it, the netlist it planned from (`biquad.cdl`, `biquad_top.cdl`). The committed **`biquad.cdl`** / `biquad_top.cdl` are the LVS schematics: a draw never rewrites them (`make views` copies a plan's netlist there), so a netlist that differs from the drawing fails LVS. |
| `layout.py` | `klayout -zz` generator (`make layout BLOCK=biquad`). Runs `plan.py` first, so the layout follows the current schematic. Also writes `reports/biquad/layout.png` (clean runs only). |
| `biquad_top.cdl` | Written by `plan.py`: the core's CDL plus `biasgen`, `idac` (with their dummies) and `biquad_top`, for the block's LVS. |
| `post.py` | Post-layout AC rows `f0_pex`, `f0_pex_untrimmed`, `q_pex`, `lp_gain_pex` at tt/slow/fast → `reports/biquad/pex_rows.csv`: the extracted core inside the block (schematic bias tree and DACs), after the same tester trim as the schematic. |

The block the checker measures is `biquad_top` (tests/cases/biquad/biquad_top.subckt.j2):
this core plus the bias tree and coded DACs of `bias.subckt.j2`; see "Bias tree, coded
trims and the tester's trim" below. The layout draws the core (`biquad`) and, around it, the
block (`biquad_top`): see "Block layout" at the end.

Matched groups (per conveyor): current mirrors = same model, L, gate and supply source;
pairs = same model, L and a non-supply source (MN1/MN2, M3/M4, MD1/MDK/MD2). Each is
cut into equal units (the gcd of the finger counts; if that leaves more than one odd
count, every finger is drawn as two half-width units), placed as a symmetric row
(`evas.layout.cc`) or as two point-symmetric rows (long groups), with one dummy unit
(single finger, all terminals on the bulk net) at each row end.

Floorplan, per conveyor cell (`eccii_p`, `eccii_n`): NMOS rows then PMOS rows, each in
its own closed guard ring (p+ on vss / n+ in NWell on vdd). Gate pads on top, drains on a
Metal2 bar, sources on a Metal1 bar below; Metal2 stubs to one Metal3 track per net in the
channels, Metal4 straps per net at the right. Top: 4 conveyors below and 4 mirrored above
a channel of Metal3 tracks (one per section net), an outer p+ ring, a slotted Metal5 shield
over all conveyors tied to that ring, R1..R8 and C1/C2 on the right (each C drawn as two
plates to stay below MIM.g, 5625 µm²; a Metal4 comb on vss under the plates).

Pins: the section pins, plus the internal nodes n1..n3, x2..x8 as labelled probe pins
(the CDL lists them as ports, so extracted netlists name them as the schematic does; the
post-layout wrapper keeps the schematic's ports only).

Deviations from the rendered schematic, all in `biquad.cdl`: dummies (`MDUM*`); MIMs
split into plates of l/2; rppd `l` and MIM sizes on the 10 nm grid.

Faults: `open_r5`, `poly_space`, `wrong_w` (one MPO unit 0.5 µm/finger narrower),
`short` (Metal3 bridge zlp–zbp).

## Conveyor excess delay and the phase-lead elements (RC1, RC2, CP4)

Measured first: with the ideal test-bench conveyor in E5/E7 only, or in all but E2/E3, the
section moved f0 by +3…+7 % and Q, BP and HP by several percent, and each of these
followed kb1 (w0_kb1_unchanged failed). Two causes, in order of size:

1. **In-circuit gain** (fixed in the ECCII): X swings with Y in a filter; the uncascoded
   X driver gave the copy an error R/r_o = +3 %. MPX/MPC are now cascoded.
2. **Excess delay** τ of each conveyor (iz behind vy/R; `eccii.excess_delay()`, 9.3 ns at
   tt, k = 1, on `bench_vdrive`). In the two loops of the section it adds a real term
   −2 kb1 τ/T to the denominator (T = RC = 159 ns): f0 up by ≈ τ/T per conveyor, Q up,
   and both depend on kb1. Loop kb1 (E2 → E5) carries 2τ, loop kb0 (E2 → E3 → E7) 3τ.

EVAS cancels the delay to first order with grounded rppd in series with the capacitors,
sized from the measured τ: **RC1·C1 = 2τ** (the only lead in loop kb1) and
**RC2·C2 = τ** (RC1·C1 + RC2·C2 = 3τ in loop kb0). The outputs then leave with net delay
0 (LP: 3τ − 3τ, BP: E2 + E6 = 2τ − RC1·C1), except HP, which is one conveyor (E4) behind;
**CP4** (cap_cmim at X4, R4·CP4 = τ) leads it back, so LP + HP cancel at w0 (notch
23.8 dB → 33.6 dB at tt). RC1 ≈ 1.75 kΩ (l 13.3 µm), RC2 ≈ 0.88 kΩ, CP4 ≈ 0.62 pF.
The HP gain row is read against the designed numerator s²(1 + s·R4·CP4).
The lead is exact only at tt, k = 1: τ is 13.5 ns at k = 0.5 and 11.9 ns at the slow corner,
which is what remains in q_kb1_scaling (4.6–5.6 %) and w0_kb1_unchanged (2.2–2.4 %).
A foreign conveyor (`eccii_override`, e.g. the ideal one of the topology test) gets the plain
section.

## Bias tree, coded trims and the tester's trim (issue 16)

The block `biquad_top` takes `in`, the outputs `zlp zbp zhp`, `vcm`, **one reference
current `iref` (10 µA ±10 %, pushed in)**, the supplies and six 9-bit code buses
(`ktr kb0 kb1 ka0 ka1 ka2`, LSB first, high = vdd). Inside (`bias.subckt.j2`):

- **biasgen**: `iref` into a low-voltage cascode NMOS diode (4 units of 2.5 µA, W/L 2/2);
  IA of every conveyor from a cascoded NMOS mirror (8 units = 20 µA); a PMOS line (80 PMOS
  units at 0.125 µA = IA/160, fed by 4 NMOS units through a cascode) and its cascode bias;
  IB of the input conveyor E1 (k = 1, 160 units); 80 units for the common-mode buffer's
  bias. The feeds of the cascode-bias legs are not cascoded (start-up: with vbnc at 0 the
  `iref` pin rises and they conduct), the line's own feed is, with a weak start-up device
  beside it.
- **idac** (seven, one per trimmed conveyor): binary, 2^i PMOS units per bit, each bit under
  its own cascode whose gate is the bit's switch (a CMOS inverter between vdd and vbpc), so
  nothing switches in series with the output. k = code/160.

Hand analysis of the codes (`evas/blocks/biquad_bias.py`): the loop gains are
b0 ∝ kint2·kint3·kb0 and b1 ∝ kint2·kb1, the numerators a0 ∝ kint2·kint3·ka0,
a1 ∝ kint2·ka1, a2 ∝ ka2, so with the integrators at kint2 = kint3 = t (bus `ktr`),
**w0 ∝ t·sqrt(kb0) while Q ∝ sqrt(kb0)/kb1 and every gain are independent of t**: the
process trim moves f0 alone. It must span t = 0.75…1.30 (untrimmed f0 0.78…1.27 MHz on
schematic, 0.83…1.34 MHz after layout) plus mismatch; f0 step ≤ 1 % needs 1/(0.70·NU) ≤
0.01 and the brief's k range 0.5…2 (tuning by kb0, f0 × 0.707…1.41) needs codes 80…320:
NU = 160 and 9 bits for every DAC (k up to 3.19).

The tester's trim (`tester_trim`, the same code at each corner, on the extracted core and
on every MC instance): measure the response at all codes 160, set ktr from f0 (w0 ∝ t),
kb1 from Q (Q ∝ 1/kb1), ka0/ka1/ka2 from the LP/BP/HP gains, measure again, until the codes
no longer change; at most 4 measurements, the best measured state kept if they do not
settle; a code at a rail is a failed trim. Every biquad row is then read in that one state
(`pass2_points`): the tuning ends by the user's law (kb0 code 80/320, kb1 and ka1 ×
sqrt(kb0 ratio), ka0 × kb0 ratio), the bare steps of the invariant rows, the +2 % steps of
the sensitivities, THD at f0/10, f0 and f0_max, the supply current of the whole block.

The block also holds the **common-mode buffer** (`cells/vcmbuf`: vcm = vdd/2 from an rppd
divider, class-AB two-stage in unity feedback, biased from the tree) and an **input
snubber** (5 kΩ rppd + 5 pF cap_cmim from `in` to vss): E1's X is the current-driven input
with no resistive load, and its Y–X follower loop oscillated at 57–88 MHz without it
(`STABILITY.md`: real, Tian loop PM −5/+1/−11° at tt/slow/fast; 49–56° with the snubber).
Each output drives a 1 kΩ rppd to `vcm` (a current-input stage; the next section's X,
Rx ≤ 150 Ω, loads it less) and the rows read the current through it.

Measured (`make check BLOCK=biquad`, 7.4 min on 4 cores): codes tt ktr 163 kb1 159 ka0 161
ka1 161; slow ktr 208 (t 1.30); fast ktr 127 (t 0.79), 3–4 measurements each; f0
1.001/1.001/0.996 MHz, Q 0.706/0.707/0.707, gains within 0.4 % of 1, tuning ends
0.709…0.719 / 1.387…1.413 MHz, notch 35.5/34.0/37.3 dB, THD ≤ 0.60 % (f0/10, f0, f0_max),
supply 1677/1649/1706 µA (bias tree, DACs and buffer ≈ 120 µA), post-layout f0
0.999…1.001, Q 0.706…0.709, MC 40/40 after each instance's own trim. Not met, in
`specs/gaps.yaml`: w0_equal_rc at fast (5.3 %) and q_kb0_eq7 at slow (6.9 %) — the f0
trim moves the integrators' k, and with it their delay, away from the tt, k = 1 delay the
phase leads were sized for; the DACs' mismatch DNL (3.4 LSB worst of 40); the dynamic
range (41.6 dB against 60: 59 nA rms of conveyor flicker and white noise, 400 pA/√Hz at
1 kHz; the core on ideal sources has the same); vcm_coeff_shift (2.3/4.9/1.1 %, the HP
gain: the buffer's inductive output impedance); the block's area (0.845 mm², the DACs).
DAC DNL: a sweep of all 512 codes gave 0.0002 LSB at tt/slow/fast; the rows use the bit
currents (10 points), which give 0.006…0.015 LSB.

Open here: the buffer is not drawn (the block layout takes `vcm` as a pin); the outputs'
load is a stated 1 kΩ, not the next stage itself; xschem/symbol/LEF/Verilog-A views follow
the core's pins, not the block's; the untrimmed rows are held against the process spread
only at tt/slow/fast.

## Block layout (biquad_top, issue 16 item 8)

`layout.py -rd block=1` draws `biquad_top`; `-rd cell=biasgen|idac` one new cell alone (its
schematic `<cell>.cdl` is written beside the GDS). `make signoff BLOCK=biquad` runs the core's
flow as before and then `python -m evas.signoff block biquad` (also `make block-signoff`):
each new cell alone (DRC, LVS against its own subckt), then the whole block (DRC, LVS against
`biquad_top.cdl`).

- **idac** (one cell, placed 7×): a tile array of 16 columns × 32 rows + a dummy column at
  each row end and a dummy row top and bottom. One column is a unit pair: the PMOS source
  unit (W/L 1/5) with its drain linked in Metal1 to the source of its cascode unit (2/1)
  above. Binary weights are unit counts: bits 5–8 fill whole rows (256/128/64/32 units)
  interleaved symmetrically about the array centre, bits 0–4 share the two middle rows
  (each row mirror-symmetric, bit 1 point-symmetric across the two rows). Per row: an n+
  tap bus on vdd under the sources (joined to the n ring around the array), one GatPoly
  bus for the source gates (vbp), Metal3 tracks over the row (vbp, out, s<b>, g<b>) reached
  by Metal2 stubs, Metal4 straps on the right. Mirrored rows are equally tall and a taller
  row keeps its devices mid-band, so all bits' centroids coincide (`layout_check`: group
  `gidac`, spread 0). **Bit 0 (one unit) sits half a pitch off the centre and is not
  marked as part of the group**; the middle row has one spare slot (gate on vbp, S/D on
  vdd: `MSPARE` in the CDL). The 2×9 switch devices sit in an NMOS and a PMOS row under the
  array (conveyor-style rows with their own rings).
- **biasgen**: the conveyor generator with long groups folded: the NMOS mirror (73 units:
  reference, 8 IA sinks, line feed, cascode-bias feed) and the PMOS unit group (340 fingers
  in units of 4: line, IB1, vcm bias, NMOS cascode-bias leg) cut into point-symmetric rows
  of ≤ 160 µm; many-finger cascodes as units of ≤ 24 µm.
- **biquad_top**: the core placed unchanged; biasgen, the seven idacs and XVB (drawn as a
  small cell and flattened in) in one row below it, pins (Metal4 straps at each cell's top)
  on a channel of Metal3 tracks, one per net; ia1..8, ib1..8, vdd, vss leave the core's
  central channel to the left and come down Metal4 verticals to the same tracks. Block pins
  (iref, the six 9-bit buses, vdd, vss) are labelled at the tracks' left end, in/zlp/zbp/
  zhp/vcm on the core's channel. The core's probe pins stay open in the block.

Measured (this machine, 2 cores): idac alone DRC 0 (862 rule categories), LVS match;
biasgen alone DRC 0, LVS match; biquad_top DRC 0 (86 s), LVS match (12 s, 9 circuits).

**Area: not met.** Bounding boxes: core 656 × 368 µm = 0.2425 mm²; idac 137 × 235 µm =
0.0323 mm² (7×: 0.226 mm²); biasgen 174 × 270 µm = 0.0471 mm²; **biquad_top 1208 × 698 µm
= 0.844 mm², 0.594 mm² over the 0.25 mm² limit.** The limit cannot be met by layout alone:
core + bias tree are 0.29 mm² before any DAC. What would recover area, largest first:
(1) the DACs: 7 × 511 PMOS units of 1/5 with 511 cascodes each — a segmented DAC (MSBs
unary, LSBs from a current divider) or a shared unit array would cut most of 0.226 mm²;
E2 and E3 share the `ktr` code, so one double-width DAC (or a 1:1 split of one DAC's output)
saves one array; (2) the floorplan: the bias cells in two rows under the core (est. 0.69 mm²
instead of 0.84 — the row is 1208 µm wide against a 656 µm core); (3) biasgen: one ring
around each folded group instead of one per row (also fixes its layout check, below).

Open:
- biasgen's `layout_check` fails: its folded groups span several rows each in its own ring
  (the check wants one ring around a group), and the rows' channels differ in height, so
  the centroids are 0.18 µm (PMOS) / 0.23 µm (NMOS) apart; fix: one ring per folded group
  and equal channels (the union of the group's nets in every channel).
- The common-mode buffer (`vcmbuf`) is not drawn: `biquad_top` (the schematic the checker
  measures) still has the diode XVB and a `vcm` pin, so the layout follows it; the buffer
  goes in when the schematic takes it.
- Extraction and the post-layout rows stay on the core (`biquad`, post.py's drop-in for the
  core); the block is DRC/LVS-checked only, not extracted.
