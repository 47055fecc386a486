# EVAS spec table — milestone 1

Generated from `specs/limits.yaml` by `make spec-doc`; do not edit by hand.
The brief's own figure stands beside each EVAS limit. Every row is locked in
`specs/limits.lock`: a locked row is never loosened, redefined or deleted, and
the checker refuses any such change whatever reason is written beside it; a
tightening is recorded in `specs/limits.lock` (`python -m evas.limits tighten`).

Corners: `form` = every corner of the chosen form (short: tt, slow, fast; full adds sf, fs),
`tt` = typical only, `mc` = 40-run fixed-seed mismatch Monte Carlo at 1.08 V.


## mirror

| parameter | brief | EVAS limit | corners | bench | reason |
|---|---|---|---|---|---|
| mirror_ratio | - | 1.9 .. 2.1 | form | `mirror/bench.cir.j2` | runner proof; 1:2 mirror with matched Vds, L=2u: ratio error < 5 % from lambda and geometry |
| mirror_vin | - | 0.2 .. 0.7 V | form | `mirror/bench.cir.j2` | diode Vgs at 10 uA must leave headroom at 1.08 V for a cascode-free mirror |

## eccii

| parameter | brief | EVAS limit | corners | bench | reason |
|---|---|---|---|---|---|
| gain_err_k0p5 | gain error within 5% | <= 5 % | form | `eccii/bench_dc.cir.j2` | confirmed: weak-inversion translinear gain cell, inversion-coefficient mismatch at k=2 about 2.5 %, mirror lambda about 1 % |
| gain_err_k1 | gain error within 5% | <= 5 % | form | `eccii/bench_dc.cir.j2` | confirmed, as gain_err_k0p5 |
| gain_err_k2 | gain error within 5% | <= 5 % | form | `eccii/bench_dc.cir.j2` | confirmed, as gain_err_k0p5 |
| mirror_n | output mirror keeps n = 2 | 1.9 .. 2.1 | form | `eccii/bench_dc.cir.j2` | n = 2 by geometry; 5 % covers Vds mismatch of the output mirror |
| supply_current | each conveyor draws at most 250 uA | <= 250 uA | form | `eccii/bench_dc.cir.j2` | confirmed: hand count 160 uA from VDD + 60 uA references at k = 2, IA = 20 uA (worst k), reference currents included |
| bw_3db | - | >= 20 MHz | form | `eccii/bench_ac.cir.j2` | excess phase f0/fbw of each integrator raises Q by about 2Q f0/fbw; >= 20 MHz keeps it below 10 % at 1.41 MHz and Q = 0.707 (kb1 trims the rest) |
| vgain_yx | - | 0.98 .. 1.02 | form | `eccii/bench_dc.cir.j2` | Y-X follower loop gain >= 50 gives < 2 % error; enters each coefficient once |
| offset_yx | - | -10 .. 10 mV | form | `eccii/bench_dc.cir.j2` | 10 mV across R = 15 kOhm is 0.7 uA, under 10 % of the 10 uA signal peak |
| rx | - | <= 150 Ohm | form | `eccii/bench_dc.cir.j2` | Rx adds to each grounded R (about 15 kOhm): < 1 % coefficient error |
| rz | - | >= 1 MOhm | form | `eccii/bench_dc.cir.j2` | Rz loads the integrating C (|Zc| about 16 kOhm at 1 MHz): integrator Q >= 60, Q error < 3 % |
| thd | THD stays below 2% at the largest input current set by hand analysis | <= 2 % | form | `eccii/bench_tran.cir.j2` | confirmed: largest input 0.5 IA peak (class-A X stage keeps IA - ix >= IA/2) |
| mc_gain_err_k1 | gain error within 5% | <= 5 % | mc | `eccii/bench_dc.cir.j2` | the brief's 5 % held by every mismatch instance: worst of the 40-run fixed-seed mismatch Monte Carlo at 1.08 V (the 7.5 % revision of session 3 was withdrawn: it argued from a simulated spread, not from hand analysis) |
| mc_gain_err_k0p5 | k is tunable from 0.5 to 2, with gain error within 5% | <= 5 % | mc | `eccii/bench_dc.cir.j2` | the brief's 5 % over its whole k range: held at the bottom end k = 0.5 by every mismatch instance (issue 25) |
| mc_gain_err_k2 | k is tunable from 0.5 to 2, with gain error within 5% | <= 5 % | mc | `eccii/bench_dc.cir.j2` | the brief's 5 % over its whole k range: held at the top end k = 2 by every mismatch instance (issue 25) |
| mc_mirror_n | output mirror keeps n = 2 | 1.9 .. 2.1 | mc | `eccii/bench_dc.cir.j2` | worst of the 40-run mismatch Monte Carlo at 1.08 V |

## biquad

| parameter | brief | EVAS limit | corners | bench | reason |
|---|---|---|---|---|---|
| f0 | f0 is 1 MHz | 0.98 .. 1.02 MHz | form | `biquad/bench_top.cir.j2` | revised: process moves 1/RC by up to -17/+23 %; f0 is held after the tester's f0 trim (ktr code, f0 step <= 1 %; +-2 % covers the step and the fit), untrimmed f0 is reported by f0_untrimmed<br>For another spec: min = `f0 * (1 - 0.02)`, max = `f0 * (1 + 0.02)`, 3 significant digits. |
| kb0_trim | tunable from 0.707 to 1.41 MHz | 0.5 .. 2 | form | `biquad/bench_top.cir.j2` | the kb0 needed to bring f0 back to 1 MHz must lie inside the k range 0.5..2<br>For another spec: min = `k_min`, max = `k_max`, 3 significant digits. |
| q | Q = 0.707 | 0.636 .. 0.778 | form | `biquad/bench_top.cir.j2` | Q = R5/R is a matched ratio; +-10 % for conveyor excess phase and finite Rz<br>For another spec: min = `q * (1 - 0.10)`, max = `q * (1 + 0.10)`, 3 significant digits. |
| f0_tune_min | tunable from 0.707 | <= 0.707 MHz | form | `biquad/bench_top.cir.j2` | the brief: tunable from 0.707 MHz; one-sided, the section must reach the end at every corner (issue 25: a window around k = 0.5 let a range narrower than the brief's pass)<br>For another spec: max = `f0_min`, 4 significant digits. |
| f0_tune_max | to 1.41 MHz | >= 1.41 MHz | form | `biquad/bench_top.cir.j2` | the brief: tunable to 1.41 MHz; one-sided, the section must reach the end at every corner (issue 25)<br>For another spec: min = `f0_max`, 4 significant digits. |
| q_tune_min | tunable from 0.707 (Q = 0.707) | 0.636 .. 0.778 | form | `biquad/bench_top.cir.j2` | a tuning end counts only with Q still inside the q row's limit (issue 25)<br>For another spec: min = `q * (1 - 0.10)`, max = `q * (1 + 0.10)`, 3 significant digits. |
| q_tune_max | to 1.41 MHz (Q = 0.707) | 0.636 .. 0.778 | form | `biquad/bench_top.cir.j2` | a tuning end counts only with Q still inside the q row's limit (issue 25)<br>For another spec: min = `q * (1 - 0.10)`, max = `q * (1 + 0.10)`, 3 significant digits. |
| w0_equal_rc | with equal R and C, w0 = 1/RC | <= 5 % | form | `biquad/bench_top.cir.j2` | R and C measured from the kit models at the corner; Rx (< 1 %) and conveyor gain (sqrt of 5 %) bound the error |
| q_r5_over_r | Q = R5/R | <= 10 % | form | `biquad/bench_top.cir.j2` | as q |
| w0_kb0_scaling | stepping kb0 scales w0 by sqrt(kb0) | <= 5 % | form | `biquad/bench_top.cir.j2` | worst of kb0 = 0.5, 2; conveyor gain error 5 % enters as its square root |
| q_kb0_unchanged | and leaves Q unchanged | <= 5 % | form | `biquad/bench_top.cir.j2` | eq. (7) gives Q proportional to sqrt(kb0)/kb1 (the paper's own S_kb0^Q = +1/2), so a bare kb0 step cannot leave Q unchanged; EVAS tunes w0 with kb0 and kb1 = sqrt(kb0) together, and this row holds Q constant under that law within the 5 % gain error |
| q_kb0_eq7 | The analytic w0 and Q formulas must hold | <= 5 % | form | `biquad/bench_top.cir.j2` | a bare kb0 step of 0.5/2 moves Q by sqrt(kb0) as eq. (7) predicts; error of Q(kb0)/Q(1) against sqrt(kb0), bounded by the conveyor gain error |
| q_kb1_scaling | stepping kb1 scales Q by 1/kb1 | <= 8 % | form | `biquad/bench_top.cir.j2` | gain error 5 % plus Q fit error at Q = 1.41 |
| w0_kb1_unchanged | and leaves w0 unchanged | <= 5 % | form | `biquad/bench_top.cir.j2` | w0 does not depend on kb1 in eq. (6) |
| sens_max_err | sensitivities of 1/2 and 1 reproduced by finite perturbation | <= 0.1 | form | `biquad/bench_top.cir.j2` | largest |S_measured - S_analytic| over w0 and Q for R1 R2 R3 R5 R7 C1 C2 kb0 kb1 (+-2 % steps); 0.1 covers second-order terms and parasitics |
| lp_gain | LP gain (worked section: 1) | 0.9 .. 1.1 | form | `biquad/bench_top.cir.j2` | input and ka0/kb0 conveyor gains (5 % each, partly correlated) and R7/R8 matching<br>For another spec: min = `lp * (1 - 0.10)`, max = `lp * (1 + 0.10)`, 3 significant digits. |
| bp_gain | BP gain (worked section: 1) | 0.9 .. 1.1 | form | `biquad/bench_top.cir.j2` | as lp_gain<br>For another spec: min = `bp * (1 - 0.10)`, max = `bp * (1 + 0.10)`, 3 significant digits. |
| hp_gain | HP gain (worked section: 1) | 0.9 .. 1.1 | form | `biquad/bench_top.cir.j2` | as lp_gain<br>For another spec: min = `hp * (1 - 0.10)`, max = `hp * (1 + 0.10)`, 3 significant digits. |
| gain_ka_scaling | gains tuned by ka2, ka1, ka0 | <= 5 % | form | `biquad/bench_top.cir.j2` | worst of ka = 0.5, 2 on LP/BP/HP: conveyor gain error |
| notch_depth | - | >= 30 dB | form | `biquad/bench_top.cir.j2` | LP+HP cancellation at w0 limited by 1-3 % gain mismatch: > 30 dB |
| thd | THD stays below 2% | <= 2 % | form | `biquad/bench_top.cir.j2` | confirmed, at the hand-analysis largest input current |
| supply_current | each conveyor draws at most 250 uA | <= 2000 uA | form | `biquad/bench_top.cir.j2` | eight conveyors at the 250 uA budget each<br>For another spec: max = `n_conv * conveyor_current`, 3 significant digits. |
| area | the section fits in 0.25 mm2 | <= 0.25 mm2 | tt | `layout` | confirmed: capacitors about 0.015 mm2 at 1.5 fF/um2, conveyors well under; the block's bias tree and DACs count (issue 16)<br>For another spec: max = `area`, 3 significant digits. |
| f0_pex | still in spec after parasitic extraction (f0 is 1 MHz) | 0.98 .. 1.02 MHz | form | `layout PEX (klayout.db lumped C to ground, no wire R) of the core + biquad/bench_top.cir.j2` | as f0: the extracted section after its own kb0 trim per corner<br>For another spec: min = `f0 * (1 - 0.02)`, max = `f0 * (1 + 0.02)`, 3 significant digits. |
| q_pex | still in spec after parasitic extraction (Q = 0.707) | 0.636 .. 0.778 | form | `layout PEX (klayout.db lumped C to ground, no wire R) of the core + biquad/bench_top.cir.j2` | as q<br>For another spec: min = `q * (1 - 0.10)`, max = `q * (1 + 0.10)`, 3 significant digits. |
| lp_gain_pex | still in spec after parasitic extraction (LP gain 1) | 0.9 .. 1.1 | form | `layout PEX (klayout.db lumped C to ground, no wire R) of the core + biquad/bench_top.cir.j2` | as lp_gain<br>For another spec: min = `lp * (1 - 0.10)`, max = `lp * (1 + 0.10)`, 3 significant digits. |
| mc_yield | Monte Carlo yield at the 1.08 V floor | >= 90 % | mc | `biquad/bench_top.cir.j2` | 40 fixed-seed mismatch runs at 1.08 V against the table's f0/q/gain rows |
| f0_untrimmed | - | 0.75 .. 1.33 MHz | form | `biquad/bench_top.cir.j2` | information with the process spread's own limit: 1/RC moves by -17/+23 % over the R and C corners (kit), the conveyors' excess phase by a few %; the f0 trim (t = 0.5..2) covers far more<br>For another spec: min = `f0 * 0.75`, max = `f0 * 1.33`, 3 significant digits. |
| q_untrimmed | - | 0.636 .. 0.778 | form | `biquad/bench_top.cir.j2` | information: Q = R5/R is a matched ratio, +-10 % for conveyor excess phase (the former untrimmed q row)<br>For another spec: min = `q * (1 - 0.10)`, max = `q * (1 + 0.10)`, 3 significant digits. |
| lp_gain_untrimmed | Halve the output mirror so that n = 1: the LP gain must fail | 0.85 .. 1.15 | form | `biquad/bench_top.cir.j2` | the raw LP gain the brief's n = 1 fault must fail: LP = kin ka0/kb0 (R8/R7), each k = n IB/(2 IA) a ratio of currents from one reference; the three conveyor gains on the path each within the brief's 5 % (gain_err rows), partly cancelling in ka0/kb0, worst-case sum 15 %; the resistor ratio matched (< 0.5 %); n = 1 halves it (0.5)<br>For another spec: min = `lp * (1 - 0.15)`, max = `lp * (1 + 0.15)`, 3 significant digits. |
| ktr_code | - | 1 .. 510 | form | `biquad/bench_top.cir.j2` | 9-bit DAC 0..511: a code at a rail (0 or 511) has no step of margin left and is a failed trim |
| kb0_code | - | 1 .. 510 | form | `biquad/bench_top.cir.j2` | 9-bit DAC 0..511: a code at a rail (0 or 511) has no step of margin left and is a failed trim |
| kb1_code | - | 1 .. 510 | form | `biquad/bench_top.cir.j2` | 9-bit DAC 0..511: a code at a rail (0 or 511) has no step of margin left and is a failed trim |
| ka0_code | - | 1 .. 510 | form | `biquad/bench_top.cir.j2` | 9-bit DAC 0..511: a code at a rail (0 or 511) has no step of margin left and is a failed trim |
| ka1_code | - | 1 .. 510 | form | `biquad/bench_top.cir.j2` | 9-bit DAC 0..511: a code at a rail (0 or 511) has no step of margin left and is a failed trim |
| ka2_code | - | 1 .. 510 | form | `biquad/bench_top.cir.j2` | 9-bit DAC 0..511: a code at a rail (0 or 511) has no step of margin left and is a failed trim |
| thd_f0 | THD stays below 2% | <= 2 % | form | `biquad/bench_top.cir.j2` | the brief's 2 % at the section's centre frequency, in the trimmed state |
| thd_fmax | THD stays below 2% | <= 2 % | form | `biquad/bench_top.cir.j2` | the brief's 2 % up to the top of the tuning range, in the trimmed state |
| dac_dnl | - | <= 0.5 LSB | form | `biquad/bench_dac.cir.j2` | the trim assumes a monotonic DAC whose step is within half an LSB of nominal (f0 step <= 1 % with NU = 160 at the lowest code used) |
| mc_dac_dnl | - | <= 0.5 LSB | mc | `biquad/bench_dac.cir.j2` | as dac_dnl, under mismatch |
| dr_lp | - | >= 60 dB | form | `biquad/bench_top.cir.j2` | the section feeds the 20 MS/s S/H whose SFDR is held at 60 dB (10-bit class) and whose own kT/C noise (64 uV rms on 0.6 Vpp) leaves 70 dB: a filter below 60 dB would set the chain's resolution; 10 f0 spans the ADC's Nyquist band of the worked chain |
| power_per_pole | each conveyor draws at most 250 uA | <= 1.2 mW | form | `biquad/bench_top.cir.j2` | the brief's budget of eight conveyors at 250 uA at 1.2 V over the section's two poles<br>For another spec: max = `n_conv * conveyor_current * 1.2e-3 / 2`, 3 significant digits. |
| vcm_coeff_shift | - | <= 1 % | form | `biquad/bench_top.cir.j2` | issue 16: the common-mode buffer's output impedance may move no coefficient by more than 1 % (the grounded resistors, about 15 kOhm, return to vcm) |
| f0_read | f0 is 1 MHz | 0.98 .. 1.02 MHz | form | `biquad/bench_top.cir.j2` | the brief's f0 as a user measures it at the pins; +-2 % as the f0 row: the trim step (<= 1 %) and the reading<br>For another spec: min = `f0 * (1 - 0.02)`, max = `f0 * (1 + 0.02)`, 3 significant digits. |
| q_read | Q = 0.707 | 0.636 .. 0.778 | form | `biquad/bench_top.cir.j2` | as q: Q = R5/R is a matched ratio; +-10 % for conveyor excess phase and finite Rz<br>For another spec: min = `q * (1 - 0.10)`, max = `q * (1 + 0.10)`, 3 significant digits. |
| lp_gain_read | LP gain (worked section: 1) | 0.9 .. 1.1 | form | `biquad/bench_top.cir.j2` | as lp_gain<br>For another spec: min = `lp * (1 - 0.10)`, max = `lp * (1 + 0.10)`, 3 significant digits. |
| bp_gain_read | BP gain (worked section: 1) | 0.9 .. 1.1 | form | `biquad/bench_top.cir.j2` | as bp_gain<br>For another spec: min = `bp * (1 - 0.10)`, max = `bp * (1 + 0.10)`, 3 significant digits. |
| hp_gain_read | HP gain (worked section: 1) | 0.9 .. 1.1 | form | `biquad/bench_top.cir.j2` | as hp_gain<br>For another spec: min = `hp * (1 - 0.10)`, max = `hp * (1 + 0.10)`, 3 significant digits. |
| response_dev | - | <= 2 dB | form | `biquad/bench_top.cir.j2` | what the spec's own tolerances allow: an ideal biquad at the edge of the f0 (+-2 %), Q (+-10 %) and gain (+-10 %) windows deviates from the nominal one by at most 2.02 dB over f0/10..3 f0 at Q 0.707 (2.11 at Q 2, 2.50 at Q 5; worst of the 8 edge combinations, computed); the rule's 2 x 20 log 1.1 + 20 log 1.02 x max(2, Q) is at or below that<br>For another spec: max = `40 * log10(1.1) + 20 * log10(1.02) * max(2, q)`, 2 significant digits. |
| hf_peak | - | <= 1 dB | form | `biquad/bench_top.cir.j2` | the next stage (the S/H and its ADC) is ranged for the passband's full scale: an out-of-band tone leaving the block more than the passband's own gain tolerance (+10 %, 0.8 dB) above it clips that stage at full-scale input, and up to 100 MHz it aliases into the 20 MS/s S/H's band; an ideal biquad reads -19 (LP), -10 (BP), 0 dB (HP) at Q 0.707 |
| lp_rejection_10f0 | - | >= 34 dB | form | `biquad/bench_top.cir.j2` | a second-order LP rejects 40 dB a decade above f0 (39.9 dB at 10 f0 for Q 0.5..10); 6 dB (a factor 2) allowed for the conveyors' finite output impedance and feedthrough: the anti-alias rejection a user designs the LP for |

## video4

| parameter | brief | EVAS limit | corners | bench | reason |
|---|---|---|---|---|---|
| fp1 | fP1 3.46 MHz | 3.36 .. 3.56 MHz | form | `video4/bench_ac.cir.j2` | after kb0 trim, +-3 %<br>For another spec: min = `fp1 * (1 - 0.03)`, max = `fp1 * (1 + 0.03)`, 3 significant digits. |
| qp1 | QP1 3.42 | 3.08 .. 3.76 | form | `video4/bench_ac.cir.j2` | +-10 %: excess phase raises high Q, kb1 trims<br>For another spec: min = `qp1 * (1 - 0.10)`, max = `qp1 * (1 + 0.10)`, 3 significant digits. |
| fz1 | fZ1 4.83 MHz | 4.69 .. 4.97 MHz | form | `video4/bench_ac.cir.j2` | +-3 %<br>For another spec: min = `fz1 * (1 - 0.03)`, max = `fz1 * (1 + 0.03)`, 3 significant digits. |
| fp2 | fP2 2.65 MHz | 2.57 .. 2.73 MHz | form | `video4/bench_ac.cir.j2` | +-3 %<br>For another spec: min = `fp2 * (1 - 0.03)`, max = `fp2 * (1 + 0.03)`, 3 significant digits. |
| qp2 | QP2 0.675 | 0.608 .. 0.743 | form | `video4/bench_ac.cir.j2` | +-10 %<br>For another spec: min = `qp2 * (1 - 0.10)`, max = `qp2 * (1 + 0.10)`, 3 significant digits. |
| dc_gain | H recomputed from poles and zeros | 0.9 .. 1.1 | form | `video4/bench_ac.cir.j2` | H = (fP1/fZ1)^2 = 0.513 makes the DC gain 1; +-10 % as lp_gain<br>For another spec: min = `dc_gain * (1 - 0.10)`, max = `dc_gain * (1 + 0.10)`, 3 significant digits. |
| response_dev | good agreement with the ideal response | <= 1 dB | form | `video4/bench_ac.cir.j2` | passband 0-3 MHz |
| notch_depth | - | >= 25 dB | form | `video4/bench_ac.cir.j2` | depth at fZ1 below DC |
| thd | THD < 2 % below 120 uApp (paper, +-1.5 V) | <= 2 % | form | `video4/bench_tran.cir.j2` | at 3 MHz, at the hand-analysis largest input |
| supply_current | each conveyor at most 250 uA | <= 4000 uA | form | `video4/bench_ac.cir.j2` | sixteen conveyors at 250 uA<br>For another spec: max = `n_conv * conveyor_current`, 3 significant digits. |
| mc_yield | Monte Carlo yield at the 1.08 V floor | >= 90 % | mc | `video4/bench_ac.cir.j2` | 40 fixed-seed runs |

## sh

| parameter | brief | EVAS limit | corners | bench | reason |
|---|---|---|---|---|---|
| sfdr | SFDR of at least 60 dB near Nyquist | >= 60 dB | form | `sh/bench_tran.cir.j2` | confirmed: hand budget 0.5 w C dRon gives about 65 dB at Ron 150 Ohm, dRon 15 %<br>For another spec: min = `sfdr`. |
| ron_max | - | <= 300 Ohm | form | `sh/bench_dc.cir.j2` | settling alone (0.45 T, 11 bits, 100 Ohm source) allows 2.9 kOhm; the SFDR budget 0.5 w C dRon <= -60 dB at 9 MHz needs dRon <= 35 Ohm, i.e. Ron <= 300 Ohm at 12 % variation<br>For another spec: max = `min(10**(-sfdr / 20) / (0.5 * 2 * pi * (0.45 * fs) * C_hold) / 0.12, 0.45 / fs / (((sfdr - 1.76) / 6.02 + 1) * 0.693147 * C_hold) - R_source)`, 1 significant digits. |
| ron_flatness | - | <= 1.3 | form | `sh/bench_dc.cir.j2` | max/min Ron over the input range; with Ron C w = 0.9 mrad a 30 % swing keeps HD3 < -66 dB |
| pedestal | - | <= 2 mV | form | `sh/bench_tran.cir.j2` | signal-dependent part (max - min over input) of the held error: under 2 mV (-54 dBFS of 0.6 V, a gain/offset, mostly linear)<br>For another spec: max = `span * 10**(-(sfdr - 10) / 20) * 1e3`, 1 significant digits. |
| droop | - | <= 0.3 mV | form | `sh/bench_tran.cir.j2` | leakage over one hold (25 ns) below 1/2 LSB at 10 b of 0.6 V<br>For another spec: max = `0.5 * span / 2**ceil((sfdr - 1.76) / 6.02) * 1e3`, 1 significant digits. |
| noise | 1 pF hold gives 64 uV rms kT/C noise | <= 64 uV | form | `sh/bench_noise.cir.j2` | the brief's 64 uV (kT/C of the 1 pF hold at room temperature) at every corner; the hold capacitor is drawn for the worst corner (85 C, cap_wcs), argued from kT/C (evas.blocks.sh.size_sh) — the 75 uV of session 2 is withdrawn (issue 25)<br>For another spec: max = `floor(sqrt(kB * 300.15 / C_hold) * 1e6)`. |
| trnoise_agreement | trnoise sized from .noise | <= 20 % | tt | `sh/bench_tran.cir.j2` | sampled-noise rms of the transient vs .noise; 20 % is the 1-sigma spread of an rms estimate from about 50 samples x 3 |
| vgs_max | - | <= 1.32 V | form | `sh/bench_tran.cir.j2` | kit rating of sg13_lv devices: 1.2 V nominal + 10 % (1.32 V); the raw worst transient |Vgs|, |Vgd|, |Vds| of every device as the oxide sees it, at every corner, no subtraction of the corner supply and no duration rule (none is quoted from the kit documentation) |
| mc_sfdr | SFDR of at least 60 dB | >= 60 dB | mc | `sh/bench_tran.cir.j2` | worst of 40 mismatch runs at 1.08 V<br>For another spec: min = `sfdr`. |
