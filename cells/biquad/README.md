# cells/biquad — the whole ECCII section laid out

| file | what |
|---|---|
| `plan.py` | Venv Python. Renders `build/lib/layout_biquad/{eccii,biquad}.lib` (`evas.blocks.biquad.write_libs`, fixed sizes), parses the X lines, finds the matched groups, cuts them into common-centroid units with dummies, packs the rows, and writes `build/signoff/biquad/plan.json` and **`biquad.cdl`** (regenerated on every draw). |
| `layout.py` | `klayout -zz` generator (`make layout BLOCK=biquad`). Runs `plan.py` first, so the layout follows the current schematic. Also writes `reports/biquad/layout.png` (clean runs only). |
| `post.py` | Post-layout AC rows `f0_pex`, `f0_pex_untrimmed`, `q_pex`, `lp_gain_pex` at tt/slow/fast → `reports/biquad/pex_rows.csv`. |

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
