# Crossings of the ranges

Each block's shortest bench was run once outside CI at the crossings of the specification's ranges,
with `make crossings` (`signoff sim sweeps/crossings.toml BENCH --corner CORNER`, schematic, no
mismatch). The corners are:

| corner | process | VDD | temperature | passives |
|---|---|---|---|---|
| slow_cold | ss | 1.62 V | -40 C | high |
| fast_hot_low_supply | ff | 1.62 V | 85 C | low |
| slow_fast_passives | ss | 1.62 V | -40 C | low |
| fast_slow_passives | ff | 1.98 V | 85 C | high |
| typical_hot_high_supply | tt | 1.98 V | 85 C | typical |

The figures below come from the cells of the commit that adds this note. startup, ota_dc and
bank_ron were run with the present olpf_bias, olpf_ota and olpf_bank; the CCII benches, vmid_loop and
response with the present olpf_ccii (third attempt).

## Results

| bench, figure | slow_cold | fast_hot_low_supply | slow_fast_passives | fast_slow_passives | typical_hot_high_supply |
|---|---|---|---|---|---|
| startup, settle_us | 14.1 | 32.9 | 13.0 | 16.3 | 5.8 |
| startup, Ib (uA) | 0.292 | 0.595 | 0.391 | 0.452 | 0.519 |
| ota_dc, gm_us | 8.31 | 11.7 | 11.0 | 9.10 | 10.4 |
| ota_dc, delay_ns | 32.2 | 21.9 | 26.1 | 25.6 | 23.9 |
| ota_dc, iout_error_na | 0.078 | 0.19 | 0.068 | 0.35 | 0.28 |
| bank_ron, ron_c_us | 0.294 | 0.088 | 0.232 | 0.050 | 0.062 |
| bank_ron, leak_na | 0.0097 | 0.73 | 0.0097 | 0.018 | 0.018 |
| ccii_dc, vxy_mv | 0.19 | -0.41 | 0.17 | -0.28 | 0.23 |
| ccii_dc, iz_error_na | 0.073 | 0.68 | 0.087 | 0.25 | 0.12 |
| ccii_dc, alpha_pct | 0.37 | 0.23 | 0.36 | 0.18 | 0.19 |
| ccii_dc, zp_phase_deg | -2.46 | -1.64 | -1.95 | -2.03 | -1.82 |
| ccii_dc, rx_kohm | 302 | 196 | 228 | 258 | 227 |
| ccii_headroom, headroom_mv | 100.7 | -68.0 | 92.9 | -40.3 | 43.7 |
| vmid_loop, pm_deg (worst code) | 86.9 | 86.2 | 85.9 | 87.2 | 86.7 |
| response, tuning_ratio | 8.27 | 8.04 | 8.21 | 8.14 | 8.10 |
| response, peaking_db (worst code) | 0.076 | 0 | 0.076 | 0 | 0 |
| response, fc_phase_deg (range) | -98.9 to -94.7 | -87.1 to -85.9 | -99.3 to -94.3 | -85.7 to -84.7 | -87.0 to -85.9 |
| response, fc_error_pct (worst code) | 18.0 | 24.1 | 42.2 | 27.0 | 3.6 |

## Misses

- ccii_headroom reads 92.9 mV at slow_fast_passives, under the 100 mV that the project's row asks
  at the slow corner. With low passives the bias current is higher (0.39 uA against 0.29 uA), so the
  followers and sources need more voltage at the cold, low supply. It is listed in `signoff/pending`.
- ccii_headroom is negative at the two fast crossings and at typical_hot_high_supply by its 4 UT
  rule. There the lvt follower and X-stage pfet sit at their own VSG, 75 to 95 mV, which is under
  4 UT at 85 C. The CCII still works at those corners (V_XY, copy errors, alpha and the Z+ phase
  above), and the row is judged at slow only, where the review's headroom case lies.
- The corner moves with the RC product of the passives, 42% high at slow_fast_passives. The
  corner row is typical only, and a code-to-corner trim is later work.
- bank_ron leakage rises to 0.73 nA at fast_hot_low_supply, because the bench sweeps TOP to 1.1 V
  whatever the supply, which forward-biases the switch wells (on HOLDV) by 0.29 V. In use TOP stays
  within 0.1 V of VMID.
