# What EVAS delivers across its range (issue 43)

Each spec here is a point of the range `evas size` accepts (`evas/feasible.py`, `RANGES`)
or just past it. Each was sized once with `evas size docs/range/SPEC.yaml --no-refine`
at 9c7c798, each in a fresh clone on 2 cores of an 8-core machine. Three rows are
from f7ef865, which has issue 43's end-of-run fix to `sh.tran_data`: `sh40`, `sh30` and
`bp4_3m`. Issue 56 added the second table: the biquads at ec7307f, the S/H at
922ba34, which changes the S/H's sizing (switch at least 8 um, MD/MT at least 2 um, the
hold drawn with the circuit's own noise counted); `sh0p5`, whose sizing it changed, was
sized again there (`sh30` and `sh40` keep their sizes). `tables/SPEC.csv` is the spec table that
run wrote. This is a record of that day: no CI step writes these tables, and nothing
holds them to a later run.

"Beyond" counts the failing rows that no `specs: all` entry of `specs/gaps.yaml` holds.
Those entries are figures of EVAS's circuit that fail whatever the spec: fitted f0,
f0_pex, area, dr_lp, mc_yield, mc_dac_dnl, response_dev, hf_peak, lp_rejection_10f0,
q_tune_min, w0_equal_rc at fast and q_kb0_eq7 at slow. A spec with none beyond is
"delivered" as CI's lp_500k is. The drawn block's area (the `area` row, in mm2) fails its
budget for every biquad.

| spec | pass / fail | beyond | rows beyond (value@corner) | area |
|---|---|---|---|---|
| `u141k` | 138 / 9 | 0 | none | 3.17548 |
| `lp250k` | 120 / 6 | 0 | none | 1.4937 |
| `lp500k_q1` | 117 / 9 | 0 | none | 0.902202 |
| `lp1m41` | 97 / 29 | 8 | q_tune_max 0.626532@slow; q_kb0_eq7 6.12977@tt; q_kb1_scaling 10.2914@tt / 12.8766@slow; w0_kb1_unchanged 6.80328@tt / 6.70555@slow / 5.03012@fast; sens_max_err 0.130587@slow | 0.62168 |
| `lp2m` | 86 / 40 | 21 | q 0.892838@tt / 0.878244@slow; q_tune_max 0.848544@tt / 0.828844@slow / 0.879073@fast; q_kb0_unchanged 5.62478@slow; q_kb0_eq7 10.418@tt / 6.27621@fast; q_kb1_scaling 10.4721@tt / 14.9177@slow; w0_kb1_unchanged 7.09143@tt / 8.19521@slow / 5.29133@fast; sens_max_err 0.115175@tt / 0.155011@slow; q_pex sim failed@tt / sim failed@slow / sim failed@fast; lp_gain_pex sim failed@tt / sim failed@slow / sim failed@fast | sim failed |
| `lp1m_q2` | 108 / 18 | 7 | q_kb0_eq7 6.11422@tt; sens_max_err 0.225532@tt / 0.271713@slow / 0.184031@fast; thd_f0 5.56813@tt / 4.15783@slow / 5.1267@fast | 0.690331 |
| `bp300k_q3` | 100 / 11 | 6 | sens_max_err 0.160811@tt / 0.194641@slow / 0.102752@fast; lp_gain_untrimmed sim failed@tt / sim failed@slow / sim failed@fast | 1.29655 |
| `bp150k_q5` | 93 / 18 | 12 | q_r5_over_r 12.3551@tt / 13.9834@slow / 11.8008@fast; sens_max_err 0.141061@tt / 0.160591@slow / 0.118269@fast; q_untrimmed 4.41601@tt / 4.37917@slow / 4.42624@fast; lp_gain_untrimmed sim failed@tt / sim failed@slow / sim failed@fast | 2.27753 |
| `bp500k_q10` | 69 / 42 | 29 | q 8.5244@tt / 8.18449@slow / 8.70963@fast; q_tune_max 8.05816@tt / 7.47838@slow / 8.52385@fast; q_r5_over_r 32.337@tt / 42.7256@slow / 25.9385@fast; q_kb0_unchanged 5.36483@tt / 8.24658@slow; q_kb0_eq7 10.4508@tt; q_kb1_scaling 9.33826@tt / 17.6944@slow; sens_max_err 0.717527@tt / 0.869032@slow / 0.586276@fast; bp_gain 0.885494@tt / 0.858866@slow / 0.897106@fast; q_pex 8.10365@tt / sim failed@slow / 8.34256@fast; q_untrimmed 6.94585@tt / 6.47814@slow / 7.24966@fast; lp_gain_untrimmed sim failed@tt / sim failed@slow / sim failed@fast | 1.7155 |
| `bw4_200k` | 25 / 0 | 0 | none |  |
| `bw4_2m5` | 24 / 1 | 1 | thd 2.33366@fast |  |
| `bw4_3m` | 24 / 1 | 1 | thd 2.68732@fast |  |
| `bw4_3m46` | 18 / 7 | 7 | fp1 sim failed@slow; qp1 sim failed@slow; fp2 sim failed@slow; qp2 sim failed@slow; dc_gain sim failed@slow; response_dev sim failed@slow; thd 3.08162@fast |  |
| `bw4_3m5` | 18 / 7 | 7 | fp1 sim failed@slow; qp1 sim failed@slow; fp2 sim failed@slow; qp2 sim failed@slow; dc_gain sim failed@slow; response_dev sim failed@slow; thd 2.93042@fast |  |
| `bp4_3m` | 19 / 3 | 3 | response_dev 1.05749@tt / 1.67788@slow; thd 12.174@fast |  |
| `sh0p5` | 23 / 0 | 0 | none |  |
| `sh30` | 23 / 0 | 0 | none |  |
| `sh40` | 21 / 2 | 2 | sfdr 58.9086@slow; droop 0.389062@slow |  |

Issue 56 (biquads at ec7307f, S/H at 922ba34; every S/H here has SFDR 60 dB, input
0.3 - 0.9 V and, unless its header says 100 Ohm, a 200 Ohm source):

| spec | pass / fail | beyond | rows beyond (value@corner) | area |
|---|---|---|---|---|
| `lp750k_q0p6` | 110 / 16 | 0 | none | 0.705035 |
| `lp750k_q1` | 113 / 13 | 0 | none | 0.705035 |
| `lp800k` | 107 / 19 | 1 | q_kb1_scaling 8.07209@slow | 0.680994 |
| `lp800k_q0p6` | 109 / 17 | 1 | q_kb1_scaling 8.21496@slow | 0.680994 |
| `lp1m` | 107 / 19 | 1 | q_kb1_scaling 9.41977@slow | 0.62168 |
| `lp1m_q0p8` | 107 / 19 | 1 | q_kb1_scaling 8.93865@slow | 0.62168 |
| `lp1m2` | 103 / 23 | 5 | q_kb1_scaling 8.88533@tt / 11.0576@slow; w0_kb1_unchanged 5.68211@tt / 5.47472@slow; sens_max_err 0.112044@slow | 0.62168 |
| `lp1m2_q0p8` | 105 / 21 | 3 | q_kb1_scaling 10.4859@slow; w0_kb1_unchanged 5.38086@slow; sens_max_err 0.102192@slow | 0.62168 |
| `u750k_q0p6` | 124 / 23 | 0 | none | 0.954277 |
| `u750k_q1` | 127 / 20 | 0 | none | 0.954277 |
| `u1m_q1` | 121 / 26 | 3 | q_kb0_eq7 5.04784@tt; sens_max_err 0.101394@slow; notch_depth 29.4707@slow | 0.844697 |
| `u1m_q0p6` | 119 / 28 | 2 | q 0.673984@slow; q_pex 0.670652@slow | 0.844697 |
| `u1m2_q0p6` | 113 / 34 | 7 | q 0.664328@tt / 0.700458@slow; q_tune_max 0.690529@slow; q_kb1_scaling 8.05629@tt; w0_kb1_unchanged 5.5502@tt; q_pex 0.662168@tt / 0.697745@slow | 0.844697 |
| `sh1m_0p5p` | 23 / 0 | 0 | none |  |
| `sh1m_4p` | 23 / 0 | 0 | none |  |
| `sh2m_4p` | 23 / 0 | 0 | none |  |
| `sh5m_2p` | 23 / 0 | 0 | none |  |
| `sh5m_4p` | 23 / 0 | 0 | none |  |
| `sh10m_1p` | 23 / 0 | 0 | none |  |
| `sh20m_0p5p` | 23 / 0 | 0 | none |  |
| `sh30m_1p` | 23 / 0 | 0 | none |  |
| `sh40m_0p5p` | 23 / 0 | 0 | none |  |
| `sh40m_0p5p_200` | 23 / 0 | 0 | none |  |
| `sh10m_4p` | 23 / 0 | 0 | none |  |
| `sh30m_2p` | 21 / 2 | 2 | sfdr 48.9777@slow; mc_sfdr 24.1511@mc |  |
| `sh20m_4p` | 21 / 2 | 2 | sfdr 31.2422@slow; mc_sfdr 13.7083@mc |  |

Read with care:

- **lp2m and lp1m41** are now refused by `evas validate` and `evas size`: their f0 or
  tuning end is above the biquad's 1.41 MHz (`biquad_f0`).
- **lp2m was run without its layout.** The clone lacked `.venv`, and the layout planner
  needs it, so that run's `q_pex`, `lp_gain_pex` and `area` rows read "sim failed" from
  the set-up, not from the spec. Its 15 other rows beyond are the spec's own. The other
  biquads ran with their layout.
- **`lp_gain_untrimmed` in the BP-only rows** (bp300k_q3, bp150k_q5, bp500k_q10) is the
  row issue 43 found wrongly kept for an unused LP output (limit 0 .. 0). It and `dr_lp`
  are now left out for such a spec. Without that row these runs have 3, 9 and 26 rows
  beyond.
- **Cascades** (`bw4_*`): two LP sections, a fourth-order Butterworth with poles at fp,
  Q 1.307 and 0.541. `bp4_3m` is bp4_stagger at three times its frequencies. The `sim failed` rows at slow come from a trim outside k = 0.5..2,
  read from the run's log: section 1's kb0 is 2.146 at 3.5 MHz. bw4_1mhz, at 1 MHz, is
  committed under `specs/examples` (25 pass, 0 fail at 7a7d113).
- **The S/H** has no area row: it has no layout. Its `vgs_max` at fast reads 1.320 V, the
  limit by equality, in every table: the external clock at the corner's 1.32 V across the
  first inverter's gate, as in CI's S/H (a risk the README names). The delivered region
  is in `delivered.yaml`: up to 30 MS/s x pF of sample rate times hold C. At 40 MS/s x pF
  `sh10m_4p` passes and `sh40` fails, so the bound is not the product alone; past it the
  SFDR at slow falls fast (`sh30m_2p`, `sh20m_4p`).

What the README and `specs/gaps.yaml` make of it:

- **Refused at once:** biquads above 1.41 MHz.
- **Accepted but not delivered,** each as a `not_built` entry:
  - biquad Q above about 1 (`size.biquad_q_above_1`);
  - cascades other than LP-notch + LP above about 1 MHz (`size.cascade_above_1mhz`);
  - the S/H above 30 MS/s x pF of sample rate times hold C (`size.sh_fs_c_above_30`,
    until issue 56 `size.sh_40msps`); it passes at 40 MS/s with 0.5 pF;
  - biquads above 0.75 MHz other than the worked section (`size.biquad_above_750khz`,
    issue 56).
- **Delivered:** the regions of `delivered.yaml`, which `tests/test_feasible.py` holds
  against these tables.
