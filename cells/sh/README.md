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

## Topology (`.subckt sh vin vout clk vdd vss`)

- **Clock**: one input `clk` (high = track). A NAND-latch non-overlap generator (two NAND2,
  two 4-inverter delay lines, buffers) makes `phi1` (track), `phi1b`, and `phi2` (hold),
  with phi1 and phi2 never high together.
- **Switch MS**: sg13_lv_nmos, W = 16 um (ng = 4), L = 0.13 um, bulk at vss (no isolated
  p-well used: the body effect sets the Ron flatness).
- **Hold capacitor**: cap_cmim 25.8 um x 25.8 um = 1.00 pF (area term, 1.5 fF/um2).
- **Bootstrap** (constant Vgs = V(CB)):
  - CB cap_cmim 23 x 23 um = 0.79 pF (9 x the gate-node parasitic).
  - hold (phi2): MB1 grounds the bottom plate bp, MP3 (PMOS, gate = g, n-well on tp)
    charges the top plate tp to vdd, MD discharges the gate g through the protection
    cascode MT (gate at vdd: |Vgd| of MD <= vdd).
  - track (phi1): MZ3/MZ1 pull x (gate of MP8) to bp, MP8 connects tp to g; MI (gate g)
    keeps bp = vin through the transmission gate MTG/MTGP (phi1), so Vgs(MS) = V(CB)
    independent of vin. MI2 (phi1, 0.3 um) helps bp while g rises. MP4 (gate g) returns
    x to tp in hold (MP8 off).
  - sequencing: the transmission gate isolates bp from vin in the non-overlap gap, and
    MB1 and MD then act together at phi2, so the top plate falls with the gate.
- **Planted fault** `fault_no_boot=True`: CB removed, tp tied to vdd by an always-on PMOS,
  the gate is then driven to VDD only (plain NMOS switch).

## Sizing (`evas.blocks.sh.size_sh(spec)`, from `specs/sh_20msps.yaml`)

| quantity | rule | value |
|---|---|---|
| bits for 60 dB | ceil((SFDR-1.76)/6.02)+1 | 11 |
| tau max | 0.45 T / ln(2^11) | 2.95 ns |
| Ron for settling | tau/C - Rs | 2851 Ohm (not binding) |
| Ron for distortion | HD = 0.5 w C dRon at fin = fs/2, dRon = 17 % Ron, SFDR + 8 dB | 74.5 Ohm (binding) |
| switch W | L / (k'n Ron Vov), Vov = 0.9 x 1.08 V - Vth(0.9 V in) = 0.47 V, k'n = 240 uA/V2 | 16 um |
| CB | 9 x (1.6 Cgate + 20 fF), Cgate = W L Cox + 2 W Cov | 0.79 pF |
| hold cap | 1 pF / 1.5 fF/um2 | 25.8 um square |
| MP8, MB1 / MD, MT | W/4 / W/2 (gate slews in < 0.5 ns) | 4 um / 8 um |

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
  |Vgs|, |Vgd| of every device over time (the note also gives the settled value,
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

## Measured (tt / slow / fast, mc) - see the table at the end of this file

Measured 2026-12-16 by `evas.blocks.sh.run_all(form short, mc=True)` (ngspice 45, kit models).

| parameter | limit | tt (1.2 V, 27 C) | slow (ss, 1.08 V, 85 C) | fast (ff, 1.32 V, -40 C) | status |
|---|---|---|---|---|---|
| sfdr (dB), fin 9.92 MHz, N 256 | >= 60 | 73.9 | 67.9 | 72.0 | pass |
| THD / SNDR (dB) | - | -71.6 / 71.1 | -67.4 / 67.3 | -68.5 / 66.1 | (info) |
| ron_max (Ohm) | <= 300 | 57.9 | 86.1 | 44.0 | pass |
| ron_flatness (max/min, 0.3..0.9 V) | <= 1.3 | 1.185 | 1.227 | 1.154 | pass |
| pedestal (mV, max-min) | <= 2.0 | 3.39 | 3.16 | 3.67 | **fail** |
|   of which gain part / residual | - | -5.7 mV/V / 0.10 | -5.3 mV/V / 0.05 | -6.2 mV/V / 0.16 | (info) |
| droop (mV, 0.56 T -> 0.95 T) | <= 0.3 | 0.0003 | 0.0003 | 0.0002 | pass |
| noise (uV, .noise, kT/C beside) | <= 75 | 64.7 (64.4) | 67.8 (70.3) | 59.9 (56.7) | pass |
| vgs_max (V), worst transient | <= 1.32 | 1.460 | 1.323 | 1.605 | **fail** |
|   settled (> 2 ns after edges) | - | 1.200 | 1.082 | 1.320 | (info) |
| trnoise_agreement (%) | <= 20 | 5.1 (68.0 vs 64.7 uV) | - | - | pass |
| mc_sfdr (dB), 40 seeds, 1.08 V, N 64 | >= 60 | min 64.2, mean 68.9, sd 1.8 | | | pass |

Planted fault `fault_no_boot` (tt, N = 64): SFDR **-16.7 dB** (THD 12.6 %): with the gate at
VDD the switch cannot pass the top of the range; caught by
`tests/test_sh.py::test_fault_no_boot_fails_sfdr`, which also checks that the good cell
passes on the same short record.

`pytest tests/test_sh.py` (real ngspice, 12.8 min on a loaded 8-core machine): 26 passed,
6 failed = pedestal and vgs_max at tt/slow/fast (the two fails above).

## Reliability

Settled (DC-like) terminal voltages of every device stay within vdd: with CB charged
to ~0.92 vdd, tp = vin + 0.92 vdd and every device touching tp or g sees at most
vdd across gate-source and gate-drain. The transients at the start of track (g rising
while bp and tp move) exceed 1.32 V for tens of ps; at the fast corner (vdd = 1.32 V,
the rating itself) any switching overshoot exceeds the limit, even in a plain inverter
(the clock inverters overshoot ~0.1 V).

## Known shortcomings / limit notes

- pedestal: the signal-dependent part is almost entirely a gain error (-5.3..-6.2 mV/V,
  i.e. -0.6 %; the residual after a straight line is 0.05..0.16 mV) and the max-min over
  0.6 V exceeds the 2 mV limit. Reducing W to 12 um gave 2.8 mV (still over) at the cost
  of SFDR; meeting 2 mV needs charge-injection cancellation (dummy switch or
  bottom-plate/differential sampling), not done here.
- vgs_max: settled levels are within vdd at every corner, but transients at the start of
  track (bp/tp moving while g rises) reach 1.46 V (tt), 1.32 V (slow), 1.60 V (fast);
  the fast corner runs the supply at the 1.32 V rating itself, so any switching overshoot
  there exceeds the limit.
- Source impedance: the 100 Ohm source needs a buffer after the ECCII transimpedance
  (outside this block).
- Simulation note: ngspice writes the partial vectors of an aborted transient and still
  reaches the EVAS_END marker, so `evas.sim` marks such a point ok; `sh.tran_data()`
  checks the end time and fails the point instead (worth moving into evas.sim).
