# Planted faults (`make faults`)

Each fault is planted in a fresh folder under build/faults/; it is `caught` only when every check in *must fail* failed on a judged result; a check that crashed or gave no value is *not judged* (a failure of the fault run, never a catch). Written by `evas.faults`.

| fault | planted | must fail | did fail | result |
|---|---|---|---|---|
| n1_eccii | ECCII output mirrors 1:1 instead of 1:2 (n = 1, k halves) | eccii.gain_err_k1 @tt, eccii.mirror_n @tt | eccii.gain_err_k1 @tt: measured 50.12 against <= 5 %; fault n1<br>eccii.mirror_n @tt: measured 1.001 against 1.9 .. 2.1; fault n1 | caught |
| n1_biquad | every conveyor of biquad_top (the block a user gets, tester's trim) at n = 1 (the mis-sized key device: output mirror) | biquad.lp_gain_untrimmed @tt | biquad.lp_gain_untrimmed @tt: measured 0.4991 against 0.85 .. 1.15; biquad_top, all codes 160, every conveyor at n = 1<br>biquad.ka2_code @tt: measured 511 against 1 .. 510; code the trim set | caught |
| no_boot | S/H bootstrap capacitor removed (gate driven to VDD only) | sh.sfdr @tt | sh.sfdr @tt: measured 14.1 against >= 60 dB; 64-point coherent record | caught |
| open_r5 | R5 left unconnected in the biquad layout | LVS, biquad.q_pex @tt | LVS: LVS biquad: FAIL (Comparison mode: FAIL (netlists do not match).) — 2 nets, 1 devices, 0 pins mismatched: dev $8/R5:Mismatch; net $I58/-:Mismatch; net x5/X5:Mismatch<br>biquad.q_pex @tt: measured 16.2 against 0.636 .. 0.778 (post-layout)<br>biquad.kb1_code_pex @tt: measured 511 against 1 .. 510; code the trim set on the extracted core | caught |
| poly_space | two gate poly lines drawn below the Gat.b spacing | DRC | DRC: DRC biquad: FAIL 6 errors in 1 rules, 0 antenna (893/893 categories checked) — Gat.b:6 | caught |
| wrong_w | one unit of the MPO output mirror drawn narrower (mis-sized key device) | LVS | LVS: LVS biquad: FAIL (Comparison mode: FAIL (netlists do not match).) — 6 nets, 2 devices, 0 pins mismatched: dev $50/MPO:MatchWithWarning; dev $51/MPO:MatchWithWarning; net $138/NB4:Mismatch; net $133/PO:Mismatch | caught |
| short | nets zlp and zbp shorted on Metal3 | LVS | LVS: LVS biquad: FAIL (Comparison mode: FAIL (netlists do not match).) — 5 nets, 0 devices, 5 pins mismatched: net -/IA6:Mismatch; net -/IB6:Mismatch; net -/ZBP:Mismatch; net -/ZLP:Mismatch | caught |

Checks run that did not fail:

- n1_biquad: biquad.lp_gain @tt: measured 1.002 against 0.9 .. 1.1; trimmed state
- n1_biquad: biquad.q @tt: measured 0.7271 against 0.636 .. 0.778; trimmed state
- n1_biquad: biquad.f0 @tt: measured 1.019 against 0.98 .. 1.02 MHz; trimmed state
- n1_biquad: biquad.ktr_code @tt: measured 491 against 1 .. 510; code the trim set
- n1_biquad: biquad.kb1_code @tt: measured 212 against 1 .. 510; code the trim set
- n1_biquad: biquad.ka1_code @tt: measured 456 against 1 .. 510; code the trim set
- n1_biquad: biquad.kb0_code @tt: measured 160 against 1 .. 510; code the trim set
- n1_biquad: biquad.ka0_code @tt: measured 329 against 1 .. 510; code the trim set
- open_r5: biquad.ktr_code_pex @tt: measured 177 against 1 .. 510; code the trim set on the extracted core
- open_r5: biquad.ka2_code_pex @tt: measured 170 against 1 .. 510; code the trim set on the extracted core
- open_r5: biquad.ka1_code_pex @tt: measured 12 against 1 .. 510; code the trim set on the extracted core
- open_r5: biquad.kb0_code_pex @tt: measured 160 against 1 .. 510; code the trim set on the extracted core
- open_r5: biquad.ka0_code_pex @tt: measured 161 against 1 .. 510; code the trim set on the extracted core
