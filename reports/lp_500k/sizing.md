# Sizing of `lp_500k` (biquad)

- stage: first cut (refinement not run: --no-refine)
- status: **failed**
- spec table: 115 pass, 11 fail (11 of them in specs/gaps.yaml)

## Failing rows

- f0 @tt: 0.511171 (limit 0.49 .. 0.51 MHz) -- codes ktr=167 kb1=165 kb0=160 ka0=161 after 3 measurements [in specs/gaps.yaml: a figure of EVAS's circuit not yet met for any spec]
- f0 @fast: 0.51073 (limit 0.49 .. 0.51 MHz) -- codes ktr=129 kb1=163 kb0=160 ka0=157 after 3 measurements [in specs/gaps.yaml: a figure of EVAS's circuit not yet met for any spec]
- w0_equal_rc @fast: 5.42491 (limit <= 5 %) -- R=13870.0 C=19.097p t=0.8063 [in specs/gaps.yaml: a figure of EVAS's circuit not yet met for any spec]
- area @tt: 0.902202 (limit <= 0.5 mm2) -- block bounding box (core 0.4634 mm2 + bias tree + 7 DACs; the vcm buffer is not drawn yet: a lower bound), cells/biquad/layout.py [in specs/gaps.yaml: a figure of EVAS's circuit not yet met for any spec]
- mc_yield @mc: 7.5 (limit >= 90 %) -- 3/40 runs in spec after each run's own trim, 95 % CI 3-20 % [in specs/gaps.yaml: a figure of EVAS's circuit not yet met for any spec]
- mc_dac_dnl @mc: 2.27186 (limit <= 0.5 LSB) -- worst of 40 mismatch instances at 1.08 V, every code from the bit currents [in specs/gaps.yaml: a figure of EVAS's circuit not yet met for any spec]
- dr_lp @tt: 43.6285 (limit >= 60 dB) -- 10.0 uA peak input (LP gain 1.002) over 46.7 nA rms output noise, 1 kHz..5 MHz (407 pA/rtHz at 1 kHz, 64.5 at f0/10; load 997 Ohm) [in specs/gaps.yaml: a figure of EVAS's circuit not yet met for any spec]
- dr_lp @slow: 44.0218 (limit >= 60 dB) -- 10.0 uA peak input (LP gain 1.000) over 44.5 nA rms output noise, 1 kHz..5 MHz (375 pA/rtHz at 1 kHz, 60.0 at f0/10; load 1103 Ohm) [in specs/gaps.yaml: a figure of EVAS's circuit not yet met for any spec]
- dr_lp @fast: 43.3583 (limit >= 60 dB) -- 10.0 uA peak input (LP gain 0.999) over 48.0 nA rms output noise, 1 kHz..5 MHz (434 pA/rtHz at 1 kHz, 67.9 at f0/10; load 895 Ohm) [in specs/gaps.yaml: a figure of EVAS's circuit not yet met for any spec]
- lp_rejection_10f0 @tt: 33.5235 (limit >= 34 dB) -- |LP(0.02 f0)| / |LP(10 f0)| [in specs/gaps.yaml: a figure of EVAS's circuit not yet met for any spec]
- lp_rejection_10f0 @slow: 29.9731 (limit >= 34 dB) -- |LP(0.02 f0)| / |LP(10 f0)| [in specs/gaps.yaml: a figure of EVAS's circuit not yet met for any spec]

## Elements (as the netlist holds them)

| element | value | drawn geometry |
|---|---|---|
| R1 | 15.6 kOhm | rppd w=2u l=120.09u |
| R2 | 15.6 kOhm | rppd w=2u l=120.09u |
| R3 | 15.6 kOhm | rppd w=2u l=120.09u |
| R7 | 15.6 kOhm | rppd w=2u l=120.09u |
| R5 | 11.03 kOhm | rppd w=2u l=84.824u |
| R8 | 15.6 kOhm | rppd w=2u l=120.09u |
| RC1 | 876.9 Ohm | rppd w=2u l=6.496u |
| RC2 | 438.5 Ohm | rppd w=2u l=3.113u |
| C1 | 21.22 pF | cap_cmim w=45u l=313.955u |
| C2 | 21.22 pF | cap_cmim w=45u l=313.955u |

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

- candidate 1 (first cut): 115 pass, 11 fail (11 of them in specs/gaps.yaml): f0@tt 0.511171 vs 0.49 .. 0.51 MHz, f0@fast 0.51073 vs 0.49 .. 0.51 MHz, w0_equal_rc@fast 5.42491 vs <= 5 %, area@tt 0.902202 vs <= 0.5 mm2, mc_yield@mc 7.5 vs >= 90 %, mc_dac_dnl@mc 2.27186 vs <= 0.5 LSB, dr_lp@tt 43.6285 vs >= 60 dB, dr_lp@slow 44.0218 vs >= 60 dB, dr_lp@fast 43.3583 vs >= 60 dB, lp_rejection_10f0@tt 33.5235 vs >= 34 dB, lp_rejection_10f0@slow 29.9731 vs >= 34 dB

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


![Bode over the corners](bode.png)
