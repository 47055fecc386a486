# Sizing of `biquad_1mhz` (biquad, stage: first_cut)

| element | value | geometry |
|---|---|---|
| R1 | 15 kOhm | rppd w=2u l=115.38u |
| R2 | 15 kOhm | rppd w=2u l=115.38u |
| R3 | 15 kOhm | rppd w=2u l=115.38u |
| R7 | 15 kOhm | rppd w=2u l=115.38u |
| R5 | 10.6 kOhm | rppd w=2u l=81.58u |
| R4 | 15 kOhm | rppd w=2u l=115.38u |
| R6 | 10.6 kOhm | rppd w=2u l=81.58u |
| R8 | 15 kOhm | rppd w=2u l=115.38u |
| C1 | 10.61 pF | cap_cmim 84.1u x 84.1u |
| C2 | 10.61 pF | cap_cmim 84.1u x 84.1u |

Conveyor gains: {'ka0': 1.0, 'ka1': 1.0, 'ka2': 1.0, 'kb0': 1.0, 'kb1': 1.0}
Bias: {'IA_A': 2e-05, 'IB_A': {'0.5': 1e-05, '1': 2e-05, '2': 4e-05}}
