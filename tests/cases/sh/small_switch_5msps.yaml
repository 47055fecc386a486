# Issue 56: an S/H spec inside the range whose switch is small (8 um, w_drv 2: MD at its
# floor). Before issue 56 MD was 1 um here and the gate-to-top-plate pair (MP3 gd) read
# 1.32104 V at fast against the 1.32 V rating (tests/test_sh.py runs its stress bench).
kind: sh
name: chk_sh_5msps_2p
sample_rate: 5 MS/s
hold_cap: 2 pF
sfdr: 60 dB
input_min: 0.3 V
input_max: 0.9 V
source_impedance: 200 Ohm
supply: {vdd: 1.2 V, vdd_floor: 1.08 V, temp_min: -40 degC, temp_max: 85 degC}
budget: {conveyor_current: 250 uA, area: 0.05 mm2}
