# Crossings of the ranges

Each block's shortest bench was run once outside CI at the crossings of the specification's ranges,
on the schematic and without mismatch. The corners are those of `sweeps/crossings.toml`:

| corner | process | VDD | temperature | passives |
|---|---|---|---|---|
| slow_cold | ss | 1.62 V | -40 C | high |
| fast_hot_low_supply | ff | 1.62 V | 85 C | low |
| slow_fast_passives | ss | 1.62 V | -40 C | low |
| fast_slow_passives | ff | 1.98 V | 85 C | high |
| typical_hot_high_supply | tt | 1.98 V | 85 C | typical |
| slow_fast_cold | sf | 1.62 V | -40 C | typical |
| fast_slow_cold | fs | 1.62 V | -40 C | typical |
| fast_cold_low_supply | ff | 1.62 V | -40 C | low |

`make crossings` runs every bench at every corner, one at a time. The figures below were taken with
the same configuration, several benches and corners to a call:

```
signoff sim sweeps/crossings.toml startup ota_dc bank_ron --corner CORNERS -j 2
signoff sim sweeps/crossings.toml ccii_headroom ccii_dc --corner CORNERS -j 2
signoff sim sweeps/crossings.toml vmid_loop response psr --corner CORNERS -j 2
```

where CORNERS is the eight corners above, separated by commas. They come from the cells of the
commit that adds this table, with the CCII headroom mend of the design failures note (section
Offset across the inductor) in place.

## Results on the schematic

This table was taken with every block as schematic, the core included, before the core was drawn
into the configuration. Its response and psr rows are therefore schematic figures and are kept for
the record only. The next section has the same benches on the extracted core.

| bench, figure | slow_cold | fast_hot_low_supply | slow_fast_passives | fast_slow_passives | typical_hot_high_supply | slow_fast_cold | fast_slow_cold | fast_cold_low_supply |
|---|---|---|---|---|---|---|---|---|
| startup, settle_us | 14.1 | 32.9 | 13.0 | 16.3 | 5.8 | 12.7 | 11.7 | 17.2 |
| startup, Ib (uA) | 0.292 | 0.595 | 0.391 | 0.452 | 0.519 | 0.335 | 0.326 | 0.386 |
| ota_dc, gm_us | 8.35 | 11.84 | 11.12 | 9.12 | 10.44 | 9.64 | 9.27 | 11.02 |
| ota_dc, delay_ns | 136 | 90 | 106 | 111 | 100 | 120 | 124 | 107 |
| ota_dc, iout_error_na | 0.07 | 0.16 | 0.06 | 0.28 | 0.21 | 0.15 | 0.06 | 0.14 |
| ota_dc, cinp_vdd_ff | 0.72 | 1.95 | 1.22 | 0.39 | 0.42 | 1.29 | 0.59 | 0.81 |
| bank_ron, ron_c_us | 0.294 | 0.088 | 0.232 | 0.050 | 0.062 | 0.153 | 0.157 | 0.093 |
| bank_ron, leak_na | 0.010 | 0.725 | 0.010 | 0.018 | 0.018 | 0.010 | 0.010 | 0.010 |
| ccii_dc, vxy_mv | 0.24 | -0.31 | 0.22 | -0.19 | 0.29 | 0.46 | -0.23 | 0.01 |
| ccii_dc, iz_error_na | 0.14 | 0.57 | 0.17 | 0.17 | 0.03 | 0.68 | 0.83 | 0.40 |
| ccii_dc, alpha_pct | 0.37 | 0.23 | 0.36 | 0.19 | 0.19 | 0.37 | 0.36 | 0.33 |
| ccii_dc, zp_phase_deg | -9.79 | -6.26 | -7.79 | -7.74 | -6.98 | -8.70 | -8.86 | -7.62 |
| ccii_dc, rx_kohm | 299 | 195 | 225 | 256 | 225 | 261 | 273 | 231 |
| ccii_headroom, headroom_mv | 118.5 | -25.3 | 110.9 | -41.5 | 44.1 | 66.6 | 18.4 | 47.0 |
| vmid_loop, pm_deg (worst code) | 66.1 | 65.0 | 65.0 | 65.7 | 64.9 | 65.6 | 65.2 | 64.6 |
| response, tuning_ratio | 8.20 | 7.99 | 8.25 | 8.02 | 8.02 | 8.13 | 8.17 | 8.13 |
| response, peaking_db (worst code) | 0.072 | 0.000 | 0.068 | 0.000 | 0.000 | 0.029 | 0.068 | 0.024 |
| response, fc_phase_deg (range) | -96.1 to -93.6 | -85.4 to -84.6 | -98.4 to -93.8 | -84.3 to -82.7 | -85.6 to -84.4 | -94.2 to -93.4 | -96.6 to -94.7 | -94.6 to -93.4 |
| response, fc_error_pct (worst code) | 18.0 | 23.4 | 43.4 | 27.1 | 3.8 | 4.4 | 4.3 | 33.7 |
| psr, psr_100k_db (worst code) | 49.0 | 45.8 | 42.7 | 51.2 | 48.7 | 45.9 | 47.1 | 44.4 |
| psr, psr_10m_db (worst code) | 68.5 | 66.0 | 64.2 | 70.1 | 67.8 | 66.3 | 67.8 | 66.0 |
| psr, vmid_psr_100k_db (worst code) | 37.5 | 34.1 | 33.4 | 38.3 | 36.4 | 35.5 | 36.0 | 33.7 |

The budget for the residual loop delay holds at every crossing. Peaking is at most 0.072 dB and the
tuning ratio at least 7.99, against 0.5 dB and 7.5.

## Misses and limits

- ccii_headroom was 92.9 mV at slow_fast_passives before this run. With low passives the bias
  current is higher (0.39 uA against 0.29 uA), so the n level-shift diodes need more gate voltage and
  ngate rose to within 173 mV of VDD. The diodes, the X-stage nfet and its replica are now twice as
  wide, and two cascodes of the bias references were resized. It reads 110.9 mV there and 118.5 mV
  at slow_cold, against the 100 mV of the project's row.
- ccii_headroom is low or negative at the fast and hot crossings and at the mixed-process cold ones,
  by its 4 UT rule. There the lvt follower and X-stage pfet sit at their own VSG, 75 to 95 mV, which
  is under 4 UT at 85 C. The CCII still works at those corners (V_XY, copy errors, alpha and the Z+
  phase above), and the row is judged at slow only, where the review's headroom case lies.
- psr_100k had missed at the cold low-supply crossings (39.5 dB at ff, 1.62 V, -40 C with low
  passives, and 39.8 dB at sf, 1.62 V, -40 C) with the strongly inverted OTA load. With the load
  in weak inversion it reads 44.4 and 45.9 dB. The least margin is now at slow_fast_passives,
  42.7 dB at code 0.
- The corner moves with the RC product of the passives, 43% high at slow_fast_passives. The
  corner row is typical only, and a code-to-corner trim is later work.
- bank_ron leakage rises to 0.73 nA at fast_hot_low_supply, because the bench sweeps TOP to 1.1 V
  whatever the supply, which forward-biases the switch wells (on HOLDV) by 0.29 V. In use TOP stays
  within 0.1 V of VMID.

## Rejection and response on the extracted core

The configuration now simulates the drawn core extracted from its layout (capacitance only), as the
specification's configuration does, and `make crossings` builds the layout first. Both tables below
come from

```
signoff sim sweeps/crossings.toml psr response --corner CORNERS -j 2 --out build/runs/NAME
```

at vin_ofs = 0. "Before" is the core of commit 5758632. "After" is commit 5d569c3, with the
conveyor changes of attempts 10 and 11 in the design failures note (section Supply rejection at the
crossings). "Drain piece" is commit e8d6524, with attempt 13 of that section, and has the psr bench
only (build/runs/cas_cross).
Every worst psr figure is at code 0. The xy, n1 and vc rows are the rejection of VDD at X less Y of
the conveyor, at N1 and at VC, at code 0, which the psr bench prints since this change.

| bench, figure | slow_cold | fast_hot_low_supply | slow_fast_passives | fast_slow_passives | typical_hot_high_supply | slow_fast_cold | fast_slow_cold | fast_cold_low_supply |
|---|---|---|---|---|---|---|---|---|
| psr_100k_db, before | 44.2 | 40.0 | 38.0 | 45.3 | 42.8 | 41.2 | 42.0 | 39.1 |
| psr_100k_db, after | 46.3 | 42.0 | 40.1 | 47.4 | 44.8 | 43.2 | 44.3 | 41.5 |
| psr_100k_db, drain piece | 53.3 | 46.5 | 45.7 | 52.7 | 49.5 | 49.5 | 50.3 | 46.5 |
| psr_10m_db, before | 60.5 | 55.9 | 56.7 | 61.3 | 59.7 | 58.7 | 60.1 | 58.0 |
| psr_10m_db, after | 60.5 | 55.9 | 56.7 | 61.3 | 59.7 | 58.7 | 60.1 | 58.0 |
| psr_10m_db, drain piece | 60.4 | 55.6 | 56.4 | 61.1 | 59.4 | 58.5 | 59.9 | 57.7 |
| vmid_psr_100k_db, before | 38.4 | 34.7 | 34.1 | 39.5 | 37.4 | 36.3 | 36.9 | 34.4 |
| vmid_psr_100k_db, after | 38.2 | 34.6 | 33.9 | 39.2 | 37.2 | 36.1 | 36.6 | 34.2 |
| vmid_psr_100k_db, drain piece | 38.0 | 34.5 | 33.7 | 38.9 | 37.0 | 35.9 | 36.4 | 34.1 |
| xy_psr_100k_db, after | 29.5 | 32.6 | 30.5 | 32.1 | 33.1 | 29.4 | 30.8 | 31.8 |
| xy_psr_100k_db, drain piece | 38.0 | 38.5 | 37.8 | 39.3 | 39.7 | 37.3 | 38.4 | 38.7 |
| n1_psr_100k_db, after | 34.4 | 34.8 | 33.6 | 36.5 | 36.4 | 32.9 | 35.3 | 34.7 |
| n1_psr_100k_db, drain piece | 39.7 | 37.0 | 37.3 | 39.8 | 39.0 | 37.7 | 39.2 | 37.9 |
| vc_psr_100k_db, after | 53.5 | 47.8 | 52.6 | 72.1 | 56.6 | 57.9 | 58.6 | 50.5 |
| vc_psr_100k_db, drain piece | 55.3 | 46.3 | 47.4 | 60.3 | 53.0 | 52.9 | 53.9 | 47.2 |
| tuning_ratio, before | 8.06 | 7.81 | 8.13 | 7.84 | 7.83 | 8.00 | 8.04 | 8.00 |
| tuning_ratio, after | 8.08 | 7.83 | 8.14 | 7.86 | 7.85 | 8.01 | 8.06 | 8.01 |
| peaking_db (worst code), before | 0.14 | 0.00 | 0.14 | 0.00 | 0.00 | 0.08 | 0.13 | 0.08 |
| peaking_db (worst code), after | 0.16 | 0.00 | 0.16 | 0.00 | 0.00 | 0.08 | 0.15 | 0.08 |
| fc_phase_deg, before | -99.5 to -97.2 | -88.7 to -88.0 | -103.5 to -97.9 | -86.7 to -85.0 | -88.4 to -87.2 | -98.0 to -96.4 | -100.6 to -98.1 | -99.2 to -96.5 |
| fc_phase_deg, after | -99.6 to -97.2 | -88.7 to -88.1 | -103.5 to -98.0 | -86.7 to -85.0 | -88.5 to -87.3 | -98.1 to -96.5 | -100.7 to -98.2 | -99.3 to -96.6 |
| fc_error_pct (worst code), before | 18.18 | 23.81 | 40.98 | 28.29 | 5.37 | 2.87 | 2.43 | 31.86 |
| fc_error_pct (worst code), after | 18.15 | 23.83 | 41.13 | 28.09 | 5.11 | 2.92 | 2.59 | 31.94 |

The extraction costs 4 to 6 dB of rejection at 100 kHz against the schematic table, and the three
crossings that are cold or hot at 1.62 V with low passives are the worst. At commit 5d569c3
slow_fast_passives kept only 0.1 dB over the specification's 40 dB. With the drain piece on every P
unit of the conveyor the least is 45.7 dB, at slow_fast_passives, and every crossing clears the
plan's 43 dB. The rejection at X less Y rose by 6 to 9 dB, and psr_10m moved by less than 0.4 dB.

The crossings that were within 2 dB of the limit before the drain piece, slow_fast_passives and
fast_cold_low_supply, are judged in CI by signoff/olpf_crossings.toml, every row at vin_ofs = -50, 0
and +50 mV, which makes twelve runs of about a minute each. fast_hot_low_supply now reads 46.5 dB and
is not in that configuration, since each corner there adds six whole-IP AC runs to CI.

The input end at +50 mV is the worst. `signoff run signoff/olpf_crossings.toml -j 2` gives, at
code 0:

| commit | corner | psr_100k_db at -50 mV | at 0 | at +50 mV | psr_10m_db | peaking_db | tuning_ratio |
|---|---|---|---|---|---|---|---|
| 6904d51 | slow_fast_passives | 40.8 | 40.1 | 38.6 | 56.7 | 0.17 | 8.14 |
| 6904d51 | fast_cold_low_supply | 41.8 | 41.5 | 40.9 | 58.0 | 0.08 | 8.01 |
| e8d6524 | slow_fast_passives | 46.0 | 45.7 | 44.5 | 56.4 | 0.18 | 8.09 |
| e8d6524 | fast_cold_low_supply | 46.7 | 46.5 | 46.2 | 57.7 | 0.09 | 7.98 |

At commit 6904d51 psr_100k missed at slow_fast_passives and +50 mV by 1.4 dB. With the drain piece
the least is 44.5 dB there, over the plan's 43 dB, and the configuration reads SIGNOFF PASS with
the row off the pending list (commit 3a2beff). The psr_10m, peaking and tuning_ratio columns of
commit e8d6524 give the worst over the three input points, and the phase at each code's corner lies
between -103.3 and -96.2 deg.

With the C_S hold-level follower and the trimmed R and R1 (TRIM at 12) in the IP, the CI run on a
clean clone of commit 9fc8c2e gives, from the same configuration (worst code, and the tuning ratio
the least over the input levels):

| corner | psr_100k_db at -50 / 0 / +50 mV | psr_10m_db | peaking_db | tuning_ratio |
|---|---|---|---|---|
| slow_fast_passives | 44.8 / 44.4 / 43.0 | 51.5 | 0.23 | 8.22 |
| fast_cold_low_supply | 45.3 / 45.2 / 44.8 | 52.1 | 0.13 | 8.10 |

Before the trimmed resistors, the CI run of commit 942851d read 45.7 dB at slow_fast_passives and
47.8 dB at fast_cold_low_supply for the worst psr_100k. The other six crossings have not been run
again for rejection and response since the trimmed resistors went in, and the block benches of the
first table not since the conveyor's drain pieces, the mid-rail fast charge and the follower.

## Trim at the crossings

The trim bench ran once at every crossing on the extracted core (`signoff sim sweeps/crossings.toml
trim --corner CORNER -j 1`, four corners at a time, commit d5993ae). It picks TRIM at 27 C and
1.8 V with the crossing's process and passives and judges every code at the crossing's own
temperature and supply, so crossings that share process and passives share a pick. The error is
the worst code's distance from 40 kHz/k, and the residual is code 0 against the mean of k times
the corner over codes 1 to 7, read back as a delay.

| corner | untrimmed k fc at 27 C (kHz) | TRIM | t | worst error (%) | peaking (dB) | code 0 spread (%) | residual (us) |
|---|---|---|---|---|---|---|---|
| slow_cold | 32.44 | 4 | 0.801 | 1.41 | 0.27 | +0.45 | +0.03 |
| fast_hot_low_supply | 51.54 | 24 | 1.300 | 4.23 | 0.03 | +1.05 | +0.08 |
| slow_fast_passives | 54.68 | 27 | 1.372 | 6.61 | 0.40 | +4.71 | +0.30 |
| fast_slow_passives | 30.52 | 3 | 0.775 | 7.54 | 0.02 | -2.15 | -0.18 |
| typical_hot_high_supply | 40.18 | 12 | 1.000 | 2.97 | 0.04 | -0.21 | -0.02 |
| slow_fast_cold | 40.24 | 12 | 1.000 | 4.16 | 0.24 | +1.13 | +0.08 |
| fast_slow_cold | 40.10 | 12 | 1.000 | 3.52 | 0.31 | +1.58 | +0.11 |
| fast_cold_low_supply | 51.54 | 24 | 1.300 | 4.74 | 0.25 | +2.50 | +0.17 |

The trimmed error misses 5% at the two crossings that need the ends of the trim range. At
slow_fast_passives code 0 sits 4.7% over the other codes, because the loop delay grows with t while
R_z Cu does not (the per-group R_z trim is not built) and the residual reaches +0.30 us against the
plan's 0.2 us. At fast_slow_passives the codes land low together, from the step of 3.2% at t = 0.775
and the drift of res_high_po between the 27 C pick and 85 C. Peaking stays under 0.5 dB at every
crossing. Both misses are on the pending list.
