# Sizing of `sh_10msps` (sh)

- stage: first cut (the simulation refinement is built for the biquad; this kind is sized from its hand equations and accepted on its full table)
- status: **accepted**
- spec table: 23 pass, 0 fail

## Acceptance (full spec table of the sized block)

- candidate 1: every row of the table passes

## S/H device sizes

| parameter | value |
|---|---|
| w_sw | 1.6e-05 |
| l_sw | 1.3e-07 |
| ng_sw | 4 |
| r_w | 1e-06 |
| r_l | 6e-06 |
| c_dec | 4e-05 |
| w_cl | 4e-06 |
| l_cl | 5e-07 |
| w_pu | 1.5e-07 |
| l_pu | 4e-06 |
| cb_w | 2.3e-05 |
| cb_l | 2.3e-05 |
| ch_w | 4.07e-05 |
| ch_l | 4.07e-05 |
| w_mp8 | 4e-06 |
| w_mi | 1e-06 |
| w_mi2 | 1e-06 |
| mz3_src | bp |
| w_mp3 | 2e-06 |
| w_mp4 | 5e-07 |
| l_mp4 | 1.3e-07 |
| w_mz3 | 1e-06 |
| w_mz1 | 4e-06 |
| w_md | 2e-06 |
| md_gate | phi1bd |
| w_mb1 | 1.2e-05 |
| mb1_gate | phi1bd |
| l_dly | 1.3e-07 |
| w_bp | 1.2e-05 |
| cx_w | 1.15e-05 |
| cx_l | 1.15e-05 |
| cc_w | 3e-06 |
| cc_l | 3.5e-06 |
| wn_log | 5e-07 |
| wp_log | 1e-06 |
| wn_buf | 2e-06 |
| wp_buf | 4e-06 |
| c_x1 | 8e-06 |
| c_buf | 4e-06 |
| c_dly | 4e-06 |

## Derivation

| figure | value |
|---|---|
| nbits | 11 |
| tau_max_s | 5.902e-09 |
| ron_settle_ohm | 2751 |
| ron_distortion_ohm | 74.54 |
| ron_target_ohm | 74.54 |
| vov_floor_V | 0.472 |
| w_sw_um | 16 |
| w_sw_ron_um | 16 |
| c_gate_F | 4.24e-14 |
| c_par_F | 8.784e-14 |
| cb_F | 7.935e-13 |
| cb_ratio | 9.033 |
| ch_F | 2.485e-12 |
| q_ov_C | 7.84e-15 |
| cx_F | 1.984e-13 |
| cc_F | 1.575e-14 |
| c_dec_F | 2.4e-12 |
| noise_limit_uV | 45 |
| hold_cap_need_F | 2.478e-12 |
| noise_worst_corner | slow |
| fs | 1e+07 |
| C | 2e-12 |
| Rs | 200 |
| vin_min | 0.3 |
| vin_max | 0.9 |

- ktc_noise_uV: 45.52
- ron_max_ohm: 2841
- sfdr_budget_db: 63.93
