# Planted faults (`make faults`)

Each fault is a patch, tests/faults/<fault>.patch, that says in its first lines that it is a deliberate test bug; it is applied to a copy of the product in a fresh folder build/faults/<fault>/tree (the product carries no fault switch) and the copy's own EVAS runs the checks. A fault is `caught` only when every check in *must fail* failed and every check in *must pass* passed, each on a judged result; a check that crashed or gave no value is *not judged* (a failure of the fault run, never a catch). Written by `evas.faults`.

| fault | planted | must fail | did fail | result |
|---|---|---|---|---|
| drc_reader_m1 | the reader of the kit DRC's report database drops every item whose rule starts with M1. (every Metal1 rule waived) | DRC planted | DRC planted: at.gds: as expected; past.gds: the deck did not run whole: DRC drc_past: FAIL 57 errors in 38 rules, 0 antenna (893/893 categories checked) — the two readers of the report database disagree (parse_lyrdb against klayout.rdb): M1.a 0 against 1, M1.b 0 against 1 — V1.a:4, V2.a:4, V3.a:4, V4.a:4, TV1.a:4, TV2.a:4 | caught |
| drc_waive_vias | the DRC verdict drops every via rule (Via1..Via4, TopVia1, TopVia2) after both readers of the report database agreed | DRC planted | DRC planted: at.gds: as expected; past.gds: expected TV1.a:4 (named 0), TV1.b:1 (named 0), TV2.a:4 (named 0), TV2.b:1 (named 0), V1.a:4 (named 0), V1.b:1 (named 0), V2.a:4 (named 0), V2.b:1 (named 0), V3.a:4 (named 0), V3.b:1 (named 0), V4.a:4 (named 0), V4.b:1 (named 0) | caught |
| l_grid | MNO of eccii_n one 5 nm grid step longer in the section's netlist (l 3u -> 3.005u) | LVS; must pass: ports | LVS: LVS biquad: FAIL (Comparison mode: FAIL (netlists do not match).) — 3 nets, 1 devices, 0 pins mismatched: dev $33/MNO:MatchWithWarning; net $46/NE:Mismatch; net $43/NO:Mismatch; net vss/VSS:Mismatch | caught |
| n1_biquad | every conveyor of biquad_top (the block a user gets, tester's trim) at n = 1 (the mis-sized key device: output mirror) | biquad.lp_gain_untrimmed @tt | biquad.lp_gain_untrimmed @tt: measured 0.498 against 0.85 .. 1.15; biquad_top, all codes 160<br>biquad.ka2_code @tt: measured 511 against 1 .. 510; code the trim set | caught |
| n1_eccii | ECCII output mirrors 1:1 instead of 1:2 (n = 1, k halves) in the conveyor's netlist template | eccii.gain_err_k1 @tt, eccii.mirror_n @tt | eccii.gain_err_k1 @tt: measured 50.12 against <= 5 %<br>eccii.mirror_n @tt: measured 1.001 against 1.9 .. 2.1 | caught |
| no_boot | S/H bootstrap capacitor removed (gate driven to VDD only) | sh.sfdr @tt | sh.sfdr @tt: measured 14.1 against >= 60 dB; 64-point coherent record | caught |
| open_r5 | R5 left unconnected in the biquad layout | LVS, biquad.q_pex @tt | LVS: LVS biquad: FAIL (Comparison mode: FAIL (netlists do not match).) — 2 nets, 1 devices, 0 pins mismatched: dev $8/R5:Mismatch; net $I58/-:Mismatch; net x5/X5:Mismatch<br>biquad.q_pex @tt: measured 15.94 against 0.636 .. 0.778 (post-layout)<br>biquad.kb1_code_pex @tt: measured 511 against 1 .. 510; code the trim set on the extracted core | caught |
| pex_c_half | the post-layout wrapper of the extracted netlist writes every Cpar at half its value (the bench carries half the extraction's wire C) | post-layout wire C; must pass: PEX wire C | post-layout wire C: wire C of the simulated bench against the extracted netlist biquad_pex.spice: FAIL 0/35 nets within x0.999..x1.001, worst ib2 x0.500 (2309.7 fF carried, 4619.4 fF in the reference); 35 problems: net ia1: 36.63 fF carried, the extracted netlist biquad_pex.spice 73.27 fF (x0.5); net ia2: 41.45 fF carried, the extracted netlist biquad_pex.spice 82.9 fF (x0.5); net ia3: 46.14 fF carried, the extracted netlist biquad_pex.spice 92.29 fF (x0.5); net ia4: 41.6 fF carried, the extracted netlist biquad_pex.spice 83.2 fF (x0.5); wire C of the simulated bench against Magic without coupling: FAIL 0/35 nets within x0.7..x1.43, worst ib1 x0.401 (2309.7 fF carried, 4839.9 fF in the reference; 299 unnamed nodes, 9426.3 fF, not compared); 35 problems: net ia1: 36.63 fF carried, Magic without coupling 91.35 fF (x0.4011); net ia2: 41.45 fF carried, Magic without coupling 101 fF (x0.4105); net ia3: 46.14 fF carried, Magic without coupling 110.4 fF (x0.4181); net ia4: 41.6 fF carried, Magic without coupling 101.3 fF (x0.4108) | caught |
| pex_c_milli | every parasitic C that is not a kit device written 1000 times smaller by the step that makes the extracted netlist ngspice-ready (fF read as aF) | PEX wire C, post-layout wire C | PEX wire C: wire C of the extracted netlist against Magic without coupling: FAIL 0/35 nets within x0.7..x1.43, worst ib1 x0.001 (4.6 fF carried, 4839.9 fF in the reference; 299 unnamed nodes, 9426.3 fF, not compared); 35 problems: net ia1: 0.07327 fF carried, Magic without coupling 91.35 fF (x0.0008021); net ia2: 0.0829 fF carried, Magic without coupling 101 fF (x0.0008209); net ia3: 0.09229 fF carried, Magic without coupling 110.4 fF (x0.0008362); net ia4: 0.0832 fF carried, Magic without coupling 101.3 fF (x0.0008215)<br>post-layout wire C: wire C of the simulated bench against the extracted netlist biquad_pex.spice: PASS 35/35 nets within x0.999..x1.001, worst vdd x1.000 (4.6 fF carried, 4.6 fF in the reference); wire C of the simulated bench against Magic without coupling: FAIL 0/35 nets within x0.7..x1.43, worst ib1 x0.001 (4.6 fF carried, 4839.9 fF in the reference; 299 unnamed nodes, 9426.3 fF, not compared); 35 problems: net ia1: 0.07327 fF carried, Magic without coupling 91.35 fF (x0.0008021); net ia2: 0.0829 fF carried, Magic without coupling 101 fF (x0.0008209); net ia3: 0.09229 fF carried, Magic without coupling 110.4 fF (x0.0008362); net ia4: 0.0832 fF carried, Magic without coupling 101.3 fF (x0.0008215) | caught |
| poly_space | two gate poly lines drawn below the Gat.b spacing | DRC Gat.b | DRC Gat.b: DRC biquad: FAIL 6 errors in 1 rules, 0 antenna (893/893 categories checked) — Gat.b:6 | caught |
| port_order | zlp and zbp swapped in the section's own port order (.SUBCKT biquad) of its netlist | ports; must pass: LVS | ports: biquad: cells/biquad/biquad.cdl port 2 is zbp, cells/biquad/biquad.sym pin 2 is zlp; biquad: cells/biquad/biquad_top.cdl port 2 is zlp, cells/biquad/biquad.cdl port 2 is zbp | caught |
| port_swap | ports y and x of eccii_p swapped in the subcircuit line of the section's netlist | LVS | LVS: LVS biquad: FAIL (Comparison mode: FAIL (netlists do not match).) — 12 nets, 5 devices, 0 pins mismatched: dev $1/CP4:Mismatch; dev $12/R2:Mismatch; dev $13/R3:Mismatch; dev $14/R4:Mismatch | caught |
| post_schematic_core | the post-layout bench built with the schematic core instead of the extracted one | post-layout wire C; must pass: PEX wire C | post-layout wire C: wire C of the simulated bench against the extracted netlist biquad_pex.spice: FAIL 0/35 nets within x0.999..x1.001, worst ia1 x0.000 (0.0 fF carried, 4619.4 fF in the reference); 35 problems: net ia1: 0 fF carried, the extracted netlist biquad_pex.spice 73.27 fF (x0); net ia2: 0 fF carried, the extracted netlist biquad_pex.spice 82.9 fF (x0); net ia3: 0 fF carried, the extracted netlist biquad_pex.spice 92.29 fF (x0); net ia4: 0 fF carried, the extracted netlist biquad_pex.spice 83.2 fF (x0); wire C of the simulated bench against Magic without coupling: FAIL 0/35 nets within x0.7..x1.43, worst ia1 x0.000 (0.0 fF carried, 4839.9 fF in the reference; 299 unnamed nodes, 9426.3 fF, not compared); 35 problems: net ia1: 0 fF carried, Magic without coupling 91.35 fF (x0); net ia2: 0 fF carried, Magic without coupling 101 fF (x0); net ia3: 0 fF carried, Magic without coupling 110.4 fF (x0); net ia4: 0 fF carried, Magic without coupling 101.3 fF (x0) | caught |
| short | nets zlp and zbp shorted on Metal3 | LVS | LVS: LVS biquad: FAIL (Comparison mode: FAIL (netlists do not match).) — 5 nets, 0 devices, 5 pins mismatched: net -/IA6:Mismatch; net -/IB6:Mismatch; net -/ZBP:Mismatch; net -/ZLP:Mismatch | caught |
| w_grid | MPO of eccii_p one 5 nm grid step wider in the section's netlist (w 20u -> 20.005u) | LVS; must pass: ports | LVS: LVS biquad: FAIL (Comparison mode: FAIL (netlists do not match).) — 3 nets, 1 devices, 0 pins mismatched: dev $50/MPO:MatchWithWarning; net $137/NA3:Mismatch; net $132/PO:Mismatch; net vdd/VDD:Mismatch | caught |
| w_grid_narrow | MPO of eccii_n one 5 nm grid step narrower in the section's netlist (w 20u -> 19.995u) | LVS; must pass: ports | LVS: LVS biquad: FAIL (Comparison mode: FAIL (netlists do not match).) — 3 nets, 1 devices, 0 pins mismatched: dev $50/MPO:MatchWithWarning; net $137/NB4:Mismatch; net $133/PO:Mismatch; net vdd/VDD:Mismatch | caught |
| wrong_w | one unit of the MPO output mirror drawn 0.5 um per finger narrower (mis-sized key device) | LVS | LVS: LVS biquad: FAIL (Comparison mode: FAIL (netlists do not match).) — 6 nets, 2 devices, 0 pins mismatched: dev $50/MPO:MatchWithWarning; dev $51/MPO:MatchWithWarning; net $138/NB4:Mismatch; net $133/PO:Mismatch | caught |

Checks run that did not fail:

- l_grid: ports: every view's port order agrees
- n1_biquad: biquad.lp_gain @tt: measured 1 against 0.9 .. 1.1; trimmed state
- n1_biquad: biquad.q @tt: measured 0.7307 against 0.636 .. 0.778; trimmed state
- n1_biquad: biquad.f0 @tt: measured 1.02 against 0.98 .. 1.02 MHz; trimmed state
- n1_biquad: biquad.ktr_code @tt: measured 494 against 1 .. 510; code the trim set
- n1_biquad: biquad.kb1_code @tt: measured 214 against 1 .. 510; code the trim set
- n1_biquad: biquad.ka1_code @tt: measured 454 against 1 .. 510; code the trim set
- n1_biquad: biquad.kb0_code @tt: measured 160 against 1 .. 510; code the trim set
- n1_biquad: biquad.ka0_code @tt: measured 329 against 1 .. 510; code the trim set
- open_r5: biquad.ktr_code_pex @tt: measured 178 against 1 .. 510; code the trim set on the extracted core
- open_r5: biquad.ka2_code_pex @tt: measured 170 against 1 .. 510; code the trim set on the extracted core
- open_r5: biquad.ka1_code_pex @tt: measured 14 against 1 .. 510; code the trim set on the extracted core
- open_r5: biquad.kb0_code_pex @tt: measured 160 against 1 .. 510; code the trim set on the extracted core
- open_r5: biquad.ka0_code_pex @tt: measured 161 against 1 .. 510; code the trim set on the extracted core
- pex_c_half: PEX wire C: wire C of the extracted netlist against Magic without coupling: PASS 35/35 nets within x0.7..x1.43, worst ib1 x0.802 (4619.4 fF carried, 4839.9 fF in the reference; 299 unnamed nodes, 9426.3 fF, not compared)
- port_order: LVS: LVS biquad: MATCH (Comparison mode: PASS (netlists match).)
- post_schematic_core: PEX wire C: wire C of the extracted netlist against Magic without coupling: PASS 35/35 nets within x0.7..x1.43, worst ib1 x0.802 (4619.4 fF carried, 4839.9 fF in the reference; 299 unnamed nodes, 9426.3 fF, not compared)
- w_grid: ports: every view's port order agrees
- w_grid_narrow: ports: every view's port order agrees
