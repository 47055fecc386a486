# Block `sh`: bootstrapped sample-and-hold, 20 MS/s, 1 pF (IHP SG13G2, 1.2 V)

Files: `tests/cases/sh/sh.subckt.j2` (the cell), `bench_dc.cir.j2`, `bench_tran.cir.j2`,
`bench_noise.cir.j2` (benches), `evas/blocks/sh.py` (sizing `size_sh`, runner, measures),
`evas/spectral.py` (coherent FFT, THD), `tests/test_sh.py`, `cells/sh/sh.sch` + `sh.sym`
(xschem, kit symbols, generated from the template by `cells/sh/gen_xschem.py`; a test
netlists it with xschem and compares every device and net with the template),
`reports/sh/spectrum.png`.

## From the filter's current output to the S/H input

The ECCII biquad delivers its output as a current (the Z terminal, class-A, about
±0.5 IA = ±10 uA peak at IA = 20 uA). It is turned into the S/H input voltage by a
grounded rppd resistor R_T to VCM = 0.6 V (VCM from a low-impedance reference): for
±0.3 V around 0.6 V (the spec's 0.3..0.9 V), R_T = 0.3 V / 10 uA = 30 kOhm. The conveyor
Z output is high impedance, so by itself that node would be a 30 kOhm source - far too high
to charge 1 pF in 0.45 T (the spec's settling bound is (Rs+Ron) C <= 2.95 ns). The
filter's output is therefore buffered (the lead's choice of the ADC driver: a source
follower/OTA buffer, not part of this block); the spec fixes the source impedance the S/H
sees at **100 Ohm** (`specs/sh_20msps.yaml: source_impedance`), and every S/H bench drives
`vin` through an explicit 100 Ohm from an ideal source.

## Topology (`.subckt sh vin vout voutb clk vdd vss`)

- **Internal supply vddi** (since 2026-12, issue 18 item 4): every device of the cell
  runs from `vddi`, not from `vdd`: the PMOS sources and n-wells of the clock chain, MP3
  (which charges CB), the gate of the protection cascode MT, the well of MTGP. XRV (rppd,
  1 x 6 um, about 1.6 kOhm) feeds vddi from vdd; XCL1..3, three diode-connected
  sg13_lv_nmos (4 / 0.5 um) in series, clamp it to vss; XCDEC (cap_cmim 40 um square,
  2.4 pF = 3 CB) carries the clock edges and the recharge of CB. At 1.32 V the clamp
  conducts (about 20 uA) and vddi sits 40 mV (quiet) to 60 mV (mean) below vdd; at 1.08 V
  it is mostly off (a few uA) and vddi is only the load drop below vdd (10-35 mV). Every clock, the
  boosted top plate (charged to vddi) and the hold-phase gates so swing inside the rails
  by more than the edge kicks (see Reliability). XPU (sg13_lv_pmos 0.15 / 4 um, gate at
  vss, always on) holds x1 a few mV above ground while clk is high: the first inverter's
  gate is the external clock at vdd's level, and x1 must not sit at or below ground
  under it.

- **Output**: the held value is the voltage across the hold capacitor, `v(vout) - v(voutb)`
  (bottom-plate sampling). This is how a charge-redistribution (SAR) ADC takes it: its
  capacitor array samples across the plates, and after the sample the bottom plate goes to
  the ADC's references. Every bench reads `vout - voutb`.
- **Clock**: one input `clk` (high = track), static inverters only: `x1` = NOT clk,
  `phi1` = NOT x1 (track), `phi1b`, and `phi1bd` (phi1b two inverters later, via `phi1d`)
  runs the hold-phase devices. No gate has a series stack, so no internal node floats.
  Edge-control loads (cap_cmim squares to vss): 96 fF on x1, 24 fF on phi1, phi1b, phi1d
  (see Reliability). (Until 2026-12 a NAND-latch non-overlap generator made phi1; its only
  effect was a later rise of phi1, which nothing needs: every hold-phase device runs on
  phi1bd, derived from phi1 itself.)
- **Switch MS**: sg13_lv_nmos, W = 16 um (ng = 4), L = 0.13 um, bulk at vss (no isolated
  p-well used: the body effect sets the Ron flatness).
- **Hold capacitor** CH: cap_cmim 28.4 um x 28.4 um = 1.210 pF between `vout` and `voutb`:
  the spec's 1 pF raised so that the noise row holds the brief's 64 uV (kT/C of 1 pF at
  27 C) at every corner (issue 25, `evas.blocks.sh.hold_cap_for_noise`). The worst corner
  by kT/C is slow: 85 C with cap_wcs (cap_cmim 1.1 x), kB T / (1.1 C) <= (64 uV)^2 needs
  C >= 1.097 pF; x 1.10 for the switches' and clock's noise on top of kT/C (measured at
  slow: +1.0 % rms here, +3.0 % rms for the 2 pF, 10 MS/s example) with 2 % rms of margin:
  1.207 pF, drawn on the 0.1 um grid. (x 1.06 left the 10 MS/s example at 44.9 uV against
  45, inside the 1 % risk band.) The switch, bootstrap and clock stay sized for the spec's
  1 pF (measured cost: SFDR -0.5 / -1.1 / +1.3 dB at tt/slow/fast, MC -0.9 dB).
  That noise of the rest of the circuit adds as a voltage, not as a share of kT/C: at slow
  over the range (1-40 MS/s, 0.5-4 pF, 100 and 200 Ohm) it is 0-12.4 uV rms beyond the
  drawn hold's kT/C, and with the 10 % alone a 3 pF hold read 37.10 uV against 37 and a
  4 pF hold 32.51 uV against 32 at 1 MS/s (issue 56). So the hold is also never below
  kB T x 1.03 / (cap scale x (limit^2 - (12.5 uV)^2)) over the corners; that rule sets it
  from about 2 pF up (4 pF: 5.35 pF drawn, 31.10 uV at slow at 1 MS/s). For this cell's
  1 pF the first rule stands.
- **Bottom-plate switch MBP** (12 um, gate phi1) grounds `voutb` in track and opens first,
  when phi1 falls: that instant is the sample. Its charge injection sees a bottom plate at
  ground and a fixed gate swing, so it is an offset (+5..7 mV with the 12 um MBP), not a function of the
  signal. MS's gate falls later (phi1bd), with the capacitor floating as one island.
- **Island shunt CX** (cap_cmim 11.5 um square, 0.20 pF, vout to vss) and **CC** (3 x
  3.5 um, 15.8 fF, phi1bd to vout): the overlap charge MS pulls off the island when its gate
  falls moves the island by q/(CX + parasitics) and the held value only by the share of
  voutb's parasitic in the island. Without CX the island fell 0.4-0.6 V, MBP turned on from
  its drain side and the held value lost 8 mV/V (worse than no bottom-plate switch); CX
  bounds the kick to 40 mV, CC cancels its constant part so voutb stays at or above ground.
- **Bootstrap** (constant Vgs = V(CB)):
  - CB cap_cmim 23 x 23 um = 0.79 pF (9 x the gate-node parasitic).
  - hold (phi1bd): MB1 (12 um) grounds the bottom plate bp, MP3 (PMOS, gate = g, n-well on
    tp) charges the top plate tp to vddi, MD (2 um) discharges the gate g through the
    protection cascode MT (gate at vddi: |Vgd| of MD <= vddi).
  - track (phi1): MZ3/MZ1 pull x (gate of MP8) to bp, MP8 connects tp to g; MI (gate g)
    keeps bp = vin through the transmission gate MTG/MTGP (phi1), so Vgs(MS) = V(CB)
    independent of vin. MI2 (phi1, 1 um) helps bp while g rises. MZ3 (gate phi1) is 1 um,
    MZ1 (gate g) 4 um. MP4 (gate g) returns
    x to tp in hold (MP8 off).
  - sequencing: MB1 and MD stay on until phi1bd falls, i.e. after phi1 has risen and MP8
    has lifted the gate from CB with bp still grounded; only then does MI take bp to vin.
    At hold, the transmission gate isolates bp from vin when phi1 falls, and MB1 and MD act
    together at phi1bd, so the top plate falls with the gate. bp and g never float. (With
    MB1/MD on a separate hold phase, bp floated in the gaps: phi1's edge kicked it up,
    lifting tp to 1.34 V, and the gate's charge demand pulled it to -0.26 V, 1.46 V across
    the gates at vdd beside it.)
- **Planted fault** `tests/faults/no_boot.patch` (a deliberate test bug that `make faults`
  applies to a copy of the product): CB removed, tp tied to vddi by an always-on PMOS,
  the gate is then driven to VDD only (plain NMOS switch).

## Sizing (`evas.blocks.sh.size_sh(spec)`, from `specs/sh_20msps.yaml`)

| quantity | rule | value |
|---|---|---|
| bits for 60 dB | ceil((SFDR-1.76)/6.02)+1 | 11 |
| tau max | 0.45 T / ln(2^11) | 2.95 ns |
| Ron for settling | tau/C - Rs | 2851 Ohm (not binding) |
| Ron for distortion | HD = 0.5 w C dRon at fin = fs/2, dRon = 17 % Ron, SFDR + 8 dB | 74.5 Ohm (binding) |
| switch W | L / (k'n Ron Vov), Vov = 0.9 x 1.08 V - Vth(0.9 V in) = 0.47 V, k'n = 240 uA/V2; at least 8 um (issue 56: below it the fixed devices on the gate node outweigh the switch, ron_flatness at slow read 1.402 with 2 um at 1 MS/s 0.5 pF against 1.3) | 16 um |
| CB | 9 x (1.6 Cgate + 20 fF + 13 fF per um of MD above 1 um), Cgate = W L Cox + 2 W Cov | 0.79 pF |
| hold cap | max(spec C, kB T / (cap scale x (64 uV)^2) over the corners x 1.10, kB T / (cap scale x ((64 uV)^2 - (12.5 uV)^2)) over the corners x 1.03) / 1.5 fF/um2 (slow: 85 C, cap_wcs 1.1 x) | 28.4 um square (1.210 pF) |
| MP8 | W/4 (slew in < 0.5 ns) | 4 um |
| MBP | 3 W/4: the track-start recharge current of CH flows through it, voutb dips dV Rbp/(Rs+Ron+Rbp) below ground under a gate at vdd | 12 um |
| MZ3, MZ1, MI2 | MZ3 small (its overlap couples the fall of bp into phi1), MI2 supplies bp after MB1 lets go | 1, 4, 1 um |
| x1 load; phi1, phi1b, phi1d loads | overshoot = Cgd dV / C(node); phi1d kept light (a slower phi1bd lengthens the MD / gate-lift overlap, V(CB) falls) | 8 um (96 fF); 4 um (24 fF) each |
| MD, MT | W/8, at least 2 um: the gate falls after the sample, no speed needed; small MD couples less into g, but with 1 um (switches up to 12 um) the gate undershot to -38 mV at fast as the top plate fell, and the gate-to-top-plate pair read 1.321 V over the 1.32 V rating (issue 56) | 2 um |
| MB1 | 3 W/4: holds bp while the gate takes its charge from CB (dip below 20 mV) | 12 um |
| CX | q_ov / 40 mV, q_ov = W COV (vin_max + Vth) = 7.8 fC | 0.20 pF (11.5 um square) |
| CC | W COV (vin_max + 0.9 vdd_floor) / vdd_floor, rounded up to a square, + 0.5 um of length: its driver phi1bd runs on vddi, dipped about 0.1 V by CB's recharge when the edge comes (3 x 3 um let the tt hold kick reach -42 mV) | 15.8 fF (3 x 3.5 um) |
| XRV, XCL1..3 | vddi 40-60 mV below vdd at 1.32 V (ff, -40 C), where the three-diode clamp (4 / 0.5 um each) conducts about 20 uA; at 1.08 V the clamp is mostly off (about 4 uA at 1.06 V, ss, 85 C; measured: the mean supply current rises 6 uA at slow) | rppd 1 x 6 um |
| XCDEC | 3 x CB: carries CB's recharge (0.1-0.2 pC) and the clock edges; R C_dec about 4 ns, short against T/2 | 2.4 pF (40 um square) |
| XPU | weak always-on pull-up of x1 (a few uA): x1 sits 2-3 mV above ground under the external clock | 0.15 / 4 um |

## Benches and how each figure is measured (ngspice writes data, Python measures)

- `bench_dc`: one hold phase charges CB, then track is held; +20 uA then -20 uA drawn
  from vout; Ron = dV(vin - vout) / 40 uA at 13 input levels 0.3..0.9 V (one ngspice
  process per corner, points by alterparam). -> `ron_max`, `ron_flatness`; also V(CB)
  at 0.6 V for the noise bench.
- `bench_noise`: clk held high, CB's track charge replaced by a bench-only DC source
  (the value measured in bench_dc) fed through 10 MOhm so CB stays a capacitor in the
  small-signal analysis; `.noise v(vout) vsig` 1 kHz..100 GHz integrated -> `noise`,
  compared with sqrt(kT/C) at the corner temperature.
- `bench_tran` (coherent): fs = 20 MHz, N = 256, M = 127 (prime) -> fin = 9.92 MHz,
  0.3..0.9 V through 100 Ohm; the held value is read at 0.95 T of every period; FFT with
  no window -> `sfdr` (THD, SNDR in the note). DC levels 0.3..0.9 V: held error at
  0.95 T -> `pedestal` = max - min over the levels (the note splits it into the gain
  part and the residual after a straight line); `droop` = change from 0.56 T to 0.95 T.
  Fine-step (20 ps) runs at full-scale sine and both DC extremes -> `vgs_max` = worst
  |Vgs|, |Vgd|, |Vds| of every device over time, raw (the note also gives the settled value,
  excluding 2 ns after each clock edge).
- trnoise: a TRNOISE source in series with the input, sized from the .noise result so
  that its output through the .noise transfer |H|^2 (including the sinc^4 of the
  linear interpolation, NT = 199 ps) equals the .noise rms; 128 held samples with DC
  input; a noiseless copy of the run removes the numerical scatter in quadrature ->
  `trnoise_agreement` = |rms - .noise| / .noise.
- Monte Carlo: `mos/res/cap_typ_mismatch` at 1.08 V, seeds 12345..12384 (40), N = 64,
  M = 31 (fin = 9.69 MHz). N = 64 is enough here: the spurs are harmonics that fall
  on single exact bins for any N, and the noise floor (kT/C, 64 uV against a 212 mV rms
  tone, -70 dB spread over 32 bins) stays 15 dB below the worst spur -> `mc_sfdr`.

## Measured (tt / slow / fast, mc)

Measured by `evas check --block sh` (ngspice 45, kit models), 5.1 min on 2 cores;
rows in `reports/spec_table.csv`. Rows marked (1.00 pF) are from the 1.00 pF hold before
issue 25; the others with the drawn 1.210 pF.

| parameter | limit | tt (1.2 V, 27 C) | slow (ss, 1.08 V, 85 C) | fast (ff, 1.32 V, -40 C) | status |
|---|---|---|---|---|---|
| sfdr (dB), fin 9.92 MHz, N 256 | >= 60 | 69.1 | 65.8 | 71.1 | pass |
| THD / SNDR (dB) (1.00 pF) | - | -69.5 / 69.4 | -66.8 / 66.8 | -69.8 / 69.6 | (info) |
| ron_max (Ohm) | <= 300 | 70.1 | 105.9 | 52.3 | pass |
| ron_flatness (max/min, 0.3..0.9 V) | <= 1.3 | 1.219 | 1.264 | 1.186 | pass |
| pedestal (mV, max-min) | <= 2.0 | 0.091 | 0.105 | 0.165 | pass |
|   gain part / residual / mean offset (1.00 pF) | - | -0.04 mV/V / 0.11 / 5.9 mV | -0.13 mV/V / 0.06 / 5.0 mV | 0.19 mV/V / 0.13 / 6.9 mV | (info) |
| droop (mV, 0.56 T -> 0.95 T) | <= 0.3 | 0.070 | 0.043 | 0.098 | pass |
| noise (uV, .noise; kT/C of the drawn C at the corner's temperature and cap scale beside) | <= 64 | 58.9 (58.5) | 61.8 (61.6) | 54.4 (54.4) | pass (slow 3.5 % inside) |
| noise with the 1.00 pF hold (before issue 25) | <= 64 | 64.5 | 67.7 | 59.5 | fail at tt and slow |
| vgs_max (V), raw | <= 1.32 | 1.200 | 1.110 | 1.320 | pass |
|   worst device / next inside the cell | - | XID1N gs (clk) / 1.198 XID1N gd | XMT ds / 1.079 XMP3 gd | XID1N gs (clk) / 1.317 XID1N gd, 1.302 XMP3 gd | (info) |
| trnoise_agreement (%) | <= 20 | 3.6 | - | - | pass |
| mc_sfdr (dB), 40 seeds, 1.08 V, N 64 | >= 60 | min 66.8 | | | pass |

Before bottom-plate sampling (single-ended hold on vout) the pedestal was 3.2-3.7 mV, a
-5.3..-6.2 mV/V gain error (the switch's overlap charge scales with the gate swing
vin + Vth after it turns off), and vgs_max 1.46 / 1.32 / 1.60 V raw.

### Before / after the stress redesign (issue 18 item 4, raw vgs_max incl. |Vds|)

| | tt | slow | fast |
|---|---|---|---|
| vgs_max before (NAND-latch clock) | 1.421 V, XN1A ds (stack node n1m at -0.22 V) | 1.280 V | 1.562 V, XN1A ds; next XN2A 1.52, clock inverters 1.42 |
| vgs_max after | 1.234 V, XMBP gd | 1.108 V, XMBP gd | 1.359 V, XMBP gd (voutb -34 mV) |
| SFDR before / after (dB) | 73.7 / 70.7 | 70.0 / 67.7 | 77.6 / 71.5 |
| pedestal before / after (mV) | 0.100 / 0.101 | 0.052 / 0.137 | 0.177 / 0.217 |
| mc_sfdr before / after (dB) | 71.3 / 68.3 (min of 40) | | |

Cost: 3-6 dB of SFDR (mostly the 3x MBP: at 16 um it cost another 3-5 dB), the mean
offset of the bottom-plate switch +3 mV (constant, calibrated with the ADC offset), and
about 0.17 pF of cap_cmim (112 um2) for the edge loads.

### Before / after the internal supply vddi (issue 18 item 4, second part)

Worked spec (`specs/sh_20msps.yaml`), `evas check --block sh --form short`:

| | tt | slow | fast |
|---|---|---|---|
| vgs_max before (all on vdd) | 1.234 V, XMBP gd | 1.108 V, XMBP gd | **1.359 V**, XMBP gd (next XMB1 1.351, XMP3/8/4 1.345) |
| vgs_max after (vddi) | 1.200 V, XID1N gs = clk | 1.110 V, XMT ds | 1.320 V, XID1N gs = clk (next 1.317 XID1N gd, 1.302 XMP3 gd) |
| SFDR before / after (dB) | 70.7 / 69.5 | 67.7 / 66.9 | 71.5 / 69.9 |
| ron_max before / after (Ohm) | 66.2 / 70.1 | 101.3 / 105.9 | 48.6 / 52.3 |
| ron_flatness before / after | 1.206 / 1.219 | 1.254 / 1.264 | 1.170 / 1.186 |
| pedestal before / after (mV) | 0.101 / 0.103 | 0.137 / 0.086 | 0.217 / 0.188 |
| droop before / after (mV) | 0.008 / 0.084 | 0.048 / 0.052 | 0.004 / 0.118 |
| mc_sfdr before / after (dB) | 68.3 / 67.7 (min of 40) | | |
| supply current before / after (uA, mean) | 14.5 / 26.9 | 13.9 / 19.7 | 16.0 / 42.1 |

`specs/examples/sh_10msps.yaml` (`evas size ... --no-refine`, 23/23 rows, was 22/23):
vgs_max 1.231 / 1.108 / **1.355** V before (XMBP gd at fast), 1.200 / 1.113 / 1.320 V
after (next at fast 1.317 V XID1N gd, 1.304 V XMP3 gd); SFDR 72.2 / 68.6 / 74.7 dB before,
71.4 / 68.0 / 72.9 dB after; mc_sfdr 69.5 -> 69.0 dB.

Cost: 0.8-1.6 dB of SFDR (part the lower V(CB) at slow and tt, Ron +4-8 %; part the
larger CC: with CC at 3 x 3 um the fast corner read 71.5 dB but the tt hold kick reached
-42 mV, over KICK_MAX), droop up to 0.12 mV of 0.3 (vddi recovers through XRV x XCDEC,
about 4 ns, after the dip at the start of hold, and phi1bd, which follows it, moves the
island through CC), supply current +6 uA (slow) to +26 uA (fast) for the clamp, and 2.4 pF
of cap_cmim (1600 um2) plus one rppd 1 x 6 um, three 4 / 0.5 um NMOS and one 0.15 / 4 um PMOS.

## Reliability (`vgs_max`)

The row is the raw worst |Vgs|, |Vgd|, |Vds| of every device over time (20 ps steps,
full-scale sine and both DC extremes), against the kit rating 1.32 V at every corner.

What was done:

1. **No floating stack node.** The NAND2 latch left the node between its two NMOS
   floating for the whole hold phase (both inputs low); the falling inputs kicked it to
   -0.22 V through the gate overlaps and it stayed there under an output at vdd: 1.42 V
   (tt) / 1.56 V (fast) across XN1A, 1.52 V across XN2A. The clock is now static inverters
   only (`x1` = NOT clk, then the existing buffers), same depth to the sampling edge.
2. **Edge overshoot of the inverters** (Miller kick Cgd dV / C(node), 0.1 V on the
   minimum-size chain at fast): x1, which takes the ideal 50 ps clk edge, is loaded with
   96 fF (kick ~7 mV), phi1/phi1b/phi1d with 24 fF each. phi1d is kept light on purpose:
   MD (on phi1bd) still drains the gate while MP8 lifts it at the start of track, and a
   slower phi1bd (7 um square on phi1d) lowered V(CB) by 0.15 V at tt (Ron +40 %).
3. **phi1 below ground at the start of hold**: bp falls by vin when MB1 grounds it and
   MZ3's overlap (4 um, gate phi1) pulled phi1 40 mV below ground; MZ3 is now 1 um (MZ1,
   gate g, keeps 4 um), MI2 1 um.
4. **voutb below ground at the start of track**: the hold capacitor recharges from vin
   through MS and MBP, so voutb dips dV Rbp / (Rs + Ron + Rbp) (dV up to the full-scale
   step between samples) under MBP's gate at vdd. MBP 4 -> 12 um: 86 -> 31-34 mV.

5. **Every device on an internal supply vddi** (2026-12; the items above left the fast
   corner at 1.359 V, XMBP gd). With the supply at the rating, any node held at a rail
   and kicked past it put the device beside it over 1.32 V: voutb -34..-50 mV under MBP's
   gate at vdd (XMBP gd 1.359 V), phi1bd +17 mV over bp at -14 mV (XMB1 1.351 V), g -21 mV
   under tp at vdd (XMP3/XMP8/XMP4 1.345 V), XMTGP/XMT 1.34 V, the clock inverters
   1.338 V (phi1 -18 mV). A static CMOS node at a rail always overshoots it by some
   amount (the Miller kick has the sign of the input edge), and about 100 sizings did not
   bring the kicks to zero, so the swings were moved inside the rails instead: every PMOS
   source and n-well of the clock chain, MP3 (CB charges to vddi), the gate of MT and the
   well of MTGP run from vddi, fed from vdd by the rppd XRV and clamped by three
   diode-connected lv NMOS. At the fast corner vddi is 1.28 V quiet, 1.26 V mean (1.13 V
   at the deepest edge dip): the largest kick pair (voutb -58 mV under phi1 at vddi, XMBP gd) now
   reads under 1.286 V. At 1.08 V the clamp is mostly off and vddi is 10-35 mV under vdd (the
   load drop), which is what costs Ron and SFDR at slow. An ideal 50 mV drop, swept first,
   gave 1.306 V inside the cell; 40 mV at rest is enough because the edges that make the
   kicks also pull vddi down.
6. **The first inverter**: its gate is the external clock, 0..vdd, so XID1N's |Vgs| is
   the clock amplitude itself: 1.320 V at fast, equal to the rating (the raw row reads
   exactly this, an ideal bench source against ground). Its |Vgd| = clk - x1 would
   exceed it by any negative wobble of x1 (x1 sat 0.2 uV above ground in simulation):
   XPU, a weak always-on PMOS pull-up (0.15 / 4 um), holds x1 2.7 mV above ground while
   clk is high (XID1N/XID1P gd 1.317 V).

Per device after (raw, 20 ps steps; `vgs_max` row first):

| corner | worst | next (inside the cell) |
|---|---|---|
| tt (1.2 V) | 1.200 V XID1N gs (the clock) | 1.198 XID1N/XID1P gd, 1.196 XMP3 gd / XMP8 ds / XMP4 gs, 1.182 XIB1N gs |
| slow (1.08 V) | 1.110 V XMT ds | 1.080 XID1N gs, 1.079 XMP3 gd, 1.078 XID1N gd |
| fast (1.32 V) | 1.320 V XID1N gs (the clock) | 1.317 XID1N/XID1P gd, 1.302 XMP3 gd / XMP8 ds / XMP4 gs, 1.286 XIB1N gs, XMZ3/XMZ1 ds |
| fast, `specs/examples/sh_10msps.yaml` | 1.320 V XID1N gs (the clock) | 1.317 XID1N gd, 1.304 XMP3 gd (was 1.355 V, XMBP gd) |

Hv (thick-oxide) devices were not needed: every device stays sg13_lv_nmos/pmos.

## Known shortcomings / notes

- Source impedance: the 100 Ohm source needs a buffer after the ECCII transimpedance
  (outside this block).
- The offset of the bottom-plate switch (+5..7 mV with the 12 um MBP, constant over the input) is left
  to the ADC's offset calibration.
- A transient that aborts ('timestep too small') is re-run once with a 0.6x maximum step
  (`run_sine`); a second failure stays a failed point. Measured while redesigning the
  supply (2026-12): the coherent-sine run (reltol 1e-3, 0.5 ns maximum step) aborts in
  1 to 2 of 10 small perturbations of a sizing, the unchanged cell included (vddi tied to
  vdd through a 1-9 mV ideal drop: 2 of 10), always 1-3.5 ns after the start of hold,
  while MD discharges the gate and x flips from bp to tp (MZ1/MP4); the 0.6x retry
  covers it. The checked sizings (worked and 10 MS/s) run through.
- Supply current (mean, sine input): 26.9 / 19.7 / 42.1 uA at tt / slow / fast, was
  14.5 / 13.9 / 16.0 uA: the clamp draws about 26 uA at fast, 12 uA at tt and 6 uA at slow. The clamp's
  voltage follows the lv NMOS threshold; the corners pair fast MOS with -40 C and slow
  MOS with 85 C, which keeps its knee near 1.2-1.25 V at all three. A slow-MOS, hot die
  at 1.32 V (not a corner of this flow) would see less clamping and a vddi closer to vdd.
- Simulation note: ngspice writes the partial vectors of an aborted transient and still
  reaches the EVAS_END marker, so `evas.sim` marks such a point ok; `sh.tran_data()`
  checks the end time and fails the point instead.
- Second measurements (issue 44, `evas/blocks/sh_pairs.py`, `reports/sh/pairs.csv`):
  every row is read again by a deck of its own, and all pairs agree. What they showed
  about the rows, none changed:
  - `sfdr` reads 0.3-1.2 dB low at reltol 1e-3: at reltol 1e-4 and 1e-5 the same cell
    reads about 70.2 dB at tt against the row's 69.1 (the row's numerics reproduce the
    row to 0.01 dB). The row errs on the safe side.
  - `mc_sfdr`'s spread over the 40 instances is mostly numerical at reltol 1e-3: each
    instance scatters about +-0.7 dB about its reltol 1e-4 value (correlation 0.18), and
    four instances abort and run again at the retry's step. The row's least (66.8 dB,
    seed 12362) still sits below the least at reltol 1e-4 (67.1 dB, seed 12363), and the
    row's best (70.5 dB, seed 12365) reads 68.1 dB there: the minimum errs on the safe
    side, but which instance sets it is not the mismatch's doing.
  - `droop` is no leakage: the held value dips about 70 uV just after the sampling edge
    and recovers with a time constant of about 5 ns, so the row (0.56 T to 0.95 T)
    measures that recovery; a line over 0.6-0.97 T reads 0.057 mV at tt.
  - `vgs_max` at tt and fast is the clock amplitude across XID1N's gate and source.
