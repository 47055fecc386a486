# Sizing of `bw4_1mhz` (cascade)

- stage: first cut (the simulation refinement is built for the biquad; this kind is sized from its hand equations and accepted on its full table)
- status: **accepted**
- spec table: 25 pass, 0 fail

## Section 1 (lp: fp 1 MHz, Qp 1.307)

| element | value | drawn geometry |
|---|---|---|
| R1 | 15 kOhm | rppd w=2u l=115.461u |
| R2 | 15 kOhm | rppd w=2u l=115.461u |
| R3 | 15 kOhm | rppd w=2u l=115.461u |
| R7 | 15 kOhm | rppd w=2u l=115.461u |
| R5 | 19.6 kOhm | rppd w=2u l=150.99u |
| R8 | 15 kOhm | rppd w=2u l=115.461u |
| RC1 | 1.754 kOhm | rppd w=2u l=13.263u |
| RC2 | 877 Ohm | rppd w=2u l=6.496u |
| C1 | 10.61 pF | cap_cmim w=45u l=156.951u |
| C2 | 10.61 pF | cap_cmim w=45u l=156.951u |

## Section 2 (lp: fp 1 MHz, Qp 0.541)

| element | value | drawn geometry |
|---|---|---|
| R1 | 15 kOhm | rppd w=2u l=115.461u |
| R2 | 15 kOhm | rppd w=2u l=115.461u |
| R3 | 15 kOhm | rppd w=2u l=115.461u |
| R7 | 15 kOhm | rppd w=2u l=115.461u |
| R5 | 8.115 kOhm | rppd w=2u l=62.34u |
| R8 | 15 kOhm | rppd w=2u l=115.461u |
| RC1 | 1.754 kOhm | rppd w=2u l=13.263u |
| RC2 | 877 Ohm | rppd w=2u l=6.496u |
| C1 | 10.61 pF | cap_cmim w=45u l=156.951u |
| C2 | 10.61 pF | cap_cmim w=45u l=156.951u |

## Inter-section lag (pole 8 MHz)

| element | value | drawn geometry |
|---|---|---|
| RM | 15 kOhm | rppd w=2u l=115.461u |
| CM | 1.326 pF | cap_cmim w=29.7u l=29.664u |

## Bias

- IA = 20 uA per conveyor

## Acceptance (full spec table of the sized block)

- candidate 1: every row of the table passes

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

- H: 1
