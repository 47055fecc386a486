# Sizing of `biquad_1mhz` (biquad)

- stage: first cut (refinement not run: --no-refine)
- status: **failed**
- spec table: 121 pass, 26 fail (26 of them in specs/gaps.yaml)

## Failing rows

- f0 @tt: 1.0394 (limit 0.98 .. 1.02 MHz) -- codes ktr=170 ka2=142 kb1=150 ka1=149 kb0=160 ka0=161 after 3 measurements [in specs/gaps.yaml: a figure of EVAS's circuit not yet met for any spec]
- f0 @slow: 1.02913 (limit 0.98 .. 1.02 MHz) -- codes ktr=214 ka2=141 kb1=145 ka1=148 kb0=160 ka0=164 after 4 measurements (not settled: the best measured state kept) [in specs/gaps.yaml: a figure of EVAS's circuit not yet met for any spec]
- f0 @fast: 1.04399 (limit 0.98 .. 1.02 MHz) -- codes ktr=132 ka2=141 kb1=153 ka1=148 kb0=160 ka0=157 after 3 measurements [in specs/gaps.yaml: a figure of EVAS's circuit not yet met for any spec]
- q_tune_min @slow: 0.782678 (limit 0.636 .. 0.778) -- codes ktr=214 ka2=141 kb1=97 ka1=99 kb0=71 ka0=73 [in specs/gaps.yaml: a figure of EVAS's circuit not yet met for any spec]
- w0_equal_rc @fast: 5.30358 (limit <= 5 %) -- R=13870.0 C=9.549p t=0.8250 [in specs/gaps.yaml: a figure of EVAS's circuit not yet met for any spec]
- q_kb0_eq7 @slow: 7.22169 (limit <= 5 %) [in specs/gaps.yaml: a figure of EVAS's circuit not yet met for any spec]
- area @tt: 0.844697 (limit <= 0.25 mm2) -- block bounding box (core 0.2559 mm2 + bias tree + 7 DACs; the vcm buffer is not drawn yet: a lower bound), cells/biquad/layout.py [in specs/gaps.yaml: a figure of EVAS's circuit not yet met for any spec]
- f0_pex @tt: 1.03021 (limit 0.98 .. 1.02 MHz) -- schematic 1.039, shift -0.88 %; codes ktr=175 ka2=145 kb1=150 ka1=152 kb0=160 ka0=162 after 3 measurements [in specs/gaps.yaml: a figure of EVAS's circuit not yet met for any spec]
- f0_pex @slow: 1.02779 (limit 0.98 .. 1.02 MHz) -- schematic 1.029, shift -0.13 %; codes ktr=223 ka2=146 kb1=145 ka1=153 kb0=160 ka0=167 after 4 measurements [in specs/gaps.yaml: a figure of EVAS's circuit not yet met for any spec]
- f0_pex @fast: 1.03739 (limit 0.98 .. 1.02 MHz) -- schematic 1.044, shift -0.63 %; codes ktr=135 ka2=142 kb1=152 ka1=149 kb0=160 ka0=158 after 4 measurements [in specs/gaps.yaml: a figure of EVAS's circuit not yet met for any spec]
- mc_yield @mc: 0 (limit >= 90 %) -- 0/40 runs in spec after each run's own trim, 95 % CI 0-9 % [in specs/gaps.yaml: a figure of EVAS's circuit not yet met for any spec]
- mc_dac_dnl @mc: 3.40698 (limit <= 0.5 LSB) -- worst of 40 mismatch instances at 1.08 V, every code from the bit currents [in specs/gaps.yaml: a figure of EVAS's circuit not yet met for any spec]
- dr_lp @tt: 41.5787 (limit >= 60 dB) -- 10.0 uA peak input (LP gain 1.002) over 59.1 nA rms output noise, 1 kHz..10 MHz (393 pA/rtHz at 1 kHz, 48.3 at f0/10; load 997 Ohm) [in specs/gaps.yaml: a figure of EVAS's circuit not yet met for any spec]
- dr_lp @slow: 41.8705 (limit >= 60 dB) -- 10.0 uA peak input (LP gain 1.001) over 57.0 nA rms output noise, 1 kHz..10 MHz (358 pA/rtHz at 1 kHz, 44.9 at f0/10; load 1103 Ohm) [in specs/gaps.yaml: a figure of EVAS's circuit not yet met for any spec]
- dr_lp @fast: 41.4195 (limit >= 60 dB) -- 10.0 uA peak input (LP gain 0.999) over 60.0 nA rms output noise, 1 kHz..10 MHz (422 pA/rtHz at 1 kHz, 50.9 at f0/10; load 895 Ohm) [in specs/gaps.yaml: a figure of EVAS's circuit not yet met for any spec]
- vcm_coeff_shift @tt: 2.45609 (limit <= 1 %) -- buffer vs ideal vcm, same codes: f0 -0.52 % Q -0.04 % LP +0.01 % BP -0.89 % HP +2.46 % [in specs/gaps.yaml: a figure of EVAS's circuit not yet met for any spec]
- vcm_coeff_shift @slow: 5.11237 (limit <= 1 %) -- buffer vs ideal vcm, same codes: f0 -0.53 % Q -0.05 % LP +0.02 % BP -1.21 % HP +5.11 % [in specs/gaps.yaml: a figure of EVAS's circuit not yet met for any spec]
- vcm_coeff_shift @fast: 1.15292 (limit <= 1 %) -- buffer vs ideal vcm, same codes: f0 -0.38 % Q -0.02 % LP +0.00 % BP -0.57 % HP +1.15 % [in specs/gaps.yaml: a figure of EVAS's circuit not yet met for any spec]
- response_dev @tt: 2.6585 (limit <= 2 dB) -- used outputs against the spec's ideal biquad, f0/10..3 f0 [in specs/gaps.yaml: a figure of EVAS's circuit not yet met for any spec]
- response_dev @slow: 3.80781 (limit <= 2 dB) -- used outputs against the spec's ideal biquad, f0/10..3 f0 [in specs/gaps.yaml: a figure of EVAS's circuit not yet met for any spec]
- hf_peak @tt: 11.2339 (limit <= 1 dB) -- 3 f0..100 MHz over passband: LP -17.2 BP -6.0 HP +11.2 [in specs/gaps.yaml: a figure of EVAS's circuit not yet met for any spec]
- hf_peak @slow: 10.7273 (limit <= 1 dB) -- 3 f0..100 MHz over passband: LP -15.8 BP -5.7 HP +10.7 [in specs/gaps.yaml: a figure of EVAS's circuit not yet met for any spec]
- hf_peak @fast: 14.4141 (limit <= 1 dB) -- 3 f0..100 MHz over passband: LP -18.1 BP -6.2 HP +14.4 [in specs/gaps.yaml: a figure of EVAS's circuit not yet met for any spec]
- lp_rejection_10f0 @tt: 24.2086 (limit >= 34 dB) -- |LP(0.02 f0)| / |LP(10 f0)| [in specs/gaps.yaml: a figure of EVAS's circuit not yet met for any spec]
- lp_rejection_10f0 @slow: 20.3089 (limit >= 34 dB) -- |LP(0.02 f0)| / |LP(10 f0)| [in specs/gaps.yaml: a figure of EVAS's circuit not yet met for any spec]
- lp_rejection_10f0 @fast: 28.4449 (limit >= 34 dB) -- |LP(0.02 f0)| / |LP(10 f0)| [in specs/gaps.yaml: a figure of EVAS's circuit not yet met for any spec]

## Elements (as the netlist holds them)

| element | value | drawn geometry |
|---|---|---|
| R1 | 15.6 kOhm | rppd w=2u l=120.09u |
| R2 | 15.6 kOhm | rppd w=2u l=120.09u |
| R3 | 15.6 kOhm | rppd w=2u l=120.09u |
| R7 | 15.6 kOhm | rppd w=2u l=120.09u |
| R5 | 11.03 kOhm | rppd w=2u l=84.824u |
| R4 | 15.6 kOhm | rppd w=2u l=120.09u |
| R6 | 11.03 kOhm | rppd w=2u l=84.824u |
| R8 | 15.6 kOhm | rppd w=2u l=120.09u |
| RC1 | 1.754 kOhm | rppd w=2u l=13.263u |
| RC2 | 877 Ohm | rppd w=2u l=6.496u |
| C1 | 10.61 pF | cap_cmim w=45u l=156.951u |
| C2 | 10.61 pF | cap_cmim w=45u l=156.951u |
| CP4 | 596.5 fF | cap_cmim w=19.9u l=19.876u |

| conveyor gain | value |
|---|---|
| ka0 | 1 |
| ka1 | 1 |
| ka2 | 1 |
| kb0 | 1 |
| kb1 | 1 |

## Bias

- IA = 20 uA per conveyor
- IB = 10 uA for k = 0.5
- IB = 20 uA for k = 1
- IB = 40 uA for k = 2

## Acceptance (full spec table of the sized block)

- candidate 1 (first cut): 121 pass, 26 fail (26 of them in specs/gaps.yaml): f0@tt 1.0394 vs 0.98 .. 1.02 MHz, f0@slow 1.02913 vs 0.98 .. 1.02 MHz, f0@fast 1.04399 vs 0.98 .. 1.02 MHz, q_tune_min@slow 0.782678 vs 0.636 .. 0.778, w0_equal_rc@fast 5.30358 vs <= 5 %, q_kb0_eq7@slow 7.22169 vs <= 5 %, area@tt 0.844697 vs <= 0.25 mm2, f0_pex@tt 1.03021 vs 0.98 .. 1.02 MHz, f0_pex@slow 1.02779 vs 0.98 .. 1.02 MHz, f0_pex@fast 1.03739 vs 0.98 .. 1.02 MHz, mc_yield@mc 0 vs >= 90 %, mc_dac_dnl@mc 3.40698 vs <= 0.5 LSB, dr_lp@tt 41.5787 vs >= 60 dB, dr_lp@slow 41.8705 vs >= 60 dB, dr_lp@fast 41.4195 vs >= 60 dB, vcm_coeff_shift@tt 2.45609 vs <= 1 %, vcm_coeff_shift@slow 5.11237 vs <= 1 %, vcm_coeff_shift@fast 1.15292 vs <= 1 %, response_dev@tt 2.6585 vs <= 2 dB, response_dev@slow 3.80781 vs <= 2 dB, hf_peak@tt 11.2339 vs <= 1 dB, hf_peak@slow 10.7273 vs <= 1 dB, hf_peak@fast 14.4141 vs <= 1 dB, lp_rejection_10f0@tt 24.2086 vs >= 34 dB, lp_rejection_10f0@slow 20.3089 vs >= 34 dB, lp_rejection_10f0@fast 28.4449 vs >= 34 dB

## ECCII device sizes (each conveyor)

| device | w (um) | l (um) | ng | m |
|---|---|---|---|---|
| mpu | 10.0 | 1.0 | 1.0 | 1.0 |
| mpuc | 10.0 | 0.25 | 1.0 | 1.0 |
| mnu | 2.5 | 1.0 | 1.0 | 1.0 |
| mnna2 | 1.0 | 1.0 | 1.0 | 1.0 |
| mnv1 | 5.0 | 0.5 | 1.0 | 1.0 |
| mnv2 | 1.0 | 1.0 | 1.0 | 1.0 |
| mnvd1 | 2.5 | 0.5 | 1.0 | 1.0 |
| mnvd2 | 0.8 | 0.13 | 1.0 | 1.0 |
| mpv | 2.5 | 2.0 | 1.0 | 1.0 |
| mn1 | 20.0 | 0.5 | 2.0 | 1.0 |
| mp1 | 40.0 | 0.5 | 4.0 | 1.0 |
| mpx | 160.0 | 0.5 | 16.0 | 1.0 |
| mpxc | 80.0 | 0.25 | 8.0 | 1.0 |
| mnxc | 20.0 | 0.13 | 2.0 | 1.0 |
| md | 300.0 | 0.5 | 15.0 | 1.0 |
| mcd | 50.0 | 0.13 | 5.0 | 1.0 |
| ml | 60.0 | 0.5 | 6.0 | 1.0 |
| mnbu | 10.0 | 4.0 | 1.0 | 1.0 |
| mnbc | 40.0 | 0.13 | 4.0 | 1.0 |
| mnvb | 0.4 | 4.0 | 1.0 | 1.0 |
| m3 | 360.0 | 0.45 | 36.0 | 1.0 |
| m3c | 60.0 | 0.13 | 6.0 | 1.0 |
| mni | 1.25 | 1.0 | 1.0 | 1.0 |
| mpl | 20.0 | 0.75 | 2.0 | 1.0 |
| mpoc | 10.0 | 0.25 | 1.0 | 1.0 |
| mno | 3.0 | 3.0 | 1.0 | 1.0 |
| mnoc | 3.0 | 0.25 | 1.0 | 1.0 |

