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
