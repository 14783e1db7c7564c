# Crossings

sram16x8 is signed off at five corners, which pair each process with one end of the supply and temperature ranges. Before those corners count as closed, the shortest bench of each block runs once, outside CI, at the crossings that the specification's ranges also allow. `make crossings` runs them with `benches/crossings.py` and writes this file.

## What the crossings show

| Crossing | Rows missed | Split of the trim read (mV) | Least window, WL to SAE (ps) |
|---|---|---|---|
| fast_hot_low_supply | none | 168.66 | 42.4 |
| slow_hot_low_supply | none | 218.20 | 85.1 |
| fast_cold_high_supply | none | 391.11 | 44.3 |
| fs_hot_high_supply | none | 227.82 | 51.3 |
| sf_cold_low_supply | none | 462.48 | 82.7 |
| slow_low_passives | none | 399.26 | 113.1 |
| fast_high_passives | none | 243.85 | 37.1 |

Since the crossings were last run, the trim bench reads all 16 rows at fast_hot_low_supply, where the split is least, and prints the window from the row wordline to sense enable at every crossing. The data columns' precharge now waits for SAE to fall, which keeps their bitlines within 0.1 V of VDD, and the replica core, the sense timing and the test column did not change. Each crossing reads one die without mismatch. The five dies with mismatch at fast_hot_low_supply are read in CI by the row split_hot_low_supply_dies, which stands in signoff/pending, since sense enable still races the bitline there (design notes, 'Sense enable races the bitline').

## Conditions

The supply and temperature crossings run the project's configuration at the corner whose process and passives they keep, with supply and temperature given by `--at`. The passives crossings need res and cap corners that no corner of the specification pairs with their process, so the script writes a configuration under build/ that includes signoff/sram16x8.toml and adds them as corners of their own, at the supply and temperature of the corner whose process they share.

| Crossing | Process | Supply (V) | Temperature (C) | Res and cap | Run at |
|---|---|---|---|---|---|
| fast_hot_low_supply | ff | 1.62 | 105 | low | ff_hot |
| slow_hot_low_supply | ss | 1.62 | 105 | high | ss_cold |
| fast_cold_high_supply | ff | 1.98 | -40 | low | ff_hot |
| fs_hot_high_supply | fs | 1.98 | 105 | typ | fs_cold |
| sf_cold_low_supply | sf | 1.62 | -40 | typ | sf_hot |
| slow_low_passives | ss | 1.62 | -40 | low | own corner |
| fast_high_passives | ff | 1.98 | 105 | high | own corner |

## Figures

The runs were made on commit ae493ea. The offset bench runs 5 mismatch samples, and the trim bench runs one die without mismatch, which searches its code at 1.8 V and 27 C and then reads at the crossing. A verdict is that of the specification's row for the figure, judged here at the crossing. The split row needs five dies, so on this one die split_mv is judged by the 150 mV stretch row and by the 120 mV row of the hot low-supply crossing's die without mismatch.

| Run | Crossing | Bench | Figure | Value | Verdict |
|---|---|---|---|---|---|
| 1 | fast_hot_low_supply | trim | search_split_code0_mv | 152.21 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_test_split_code0_mv | 149.80 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_trim_ok_code0 | 0 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code1_mv | 184.02 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_test_split_code1_mv | 177.50 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_trim_ok_code1 | 0 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code2_mv | 233.01 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_test_split_code2_mv | 219.42 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_trim_ok_code2 | 0 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code3_mv | 263.68 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_test_split_code3_mv | 245.22 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_trim_ok_code3 | 0 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code4_mv | 321.48 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_test_split_code4_mv | 294.73 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_trim_ok_code4 | 1 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code5_mv | 353.58 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_test_split_code5_mv | 322.00 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_trim_ok_code5 | 1 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code6_mv | 393.70 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_test_split_code6_mv | 356.29 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_trim_ok_code6 | 1 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code7_mv | 422.14 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_test_split_code7_mv | 381.06 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_trim_ok_code7 | 1 | printed, no row |
| 1 | fast_hot_low_supply | trim | target_mv | 194.15 | printed, no row |
| 1 | fast_hot_low_supply | trim | split_code | 2 | printed, no row |
| 1 | fast_hot_low_supply | trim | split_trim_failed | 0 | printed, no row |
| 1 | fast_hot_low_supply | trim | code | 4 | trim_window met on the schematic, 4 code (at least 2, at most 5) |
| 1 | fast_hot_low_supply | trim | trim_failed | 0 | trim_failed met on the schematic, 0 dies (at most 0) |
| 1 | fast_hot_low_supply | trim | read_failed | 0 | printed, no row |
| 1 | fast_hot_low_supply | trim | rows_read | 16 | printed, no row |
| 1 | fast_hot_low_supply | trim | split_mv | 168.66 | split_stretch met on the schematic, 168.66 mV (at least 150); split_hot_low_supply met on the schematic, 168.66 mV (at least 120) |
| 1 | fast_hot_low_supply | trim | access_ns | 0.8746 | access met on the schematic, 0.8746 ns (at most 4); access_stretch met on the schematic, 0.8746 ns (at most 3) |
| 1 | fast_hot_low_supply | trim | lead_ps | 170.4 | printed, no row |
| 1 | fast_hot_low_supply | trim | replica_ps | 105.3 | printed, no row |
| 1 | fast_hot_low_supply | trim | fixed_ps | 107.9 | printed, no row |
| 1 | fast_hot_low_supply | trim | window_ps | 42.8 | printed, no row |
| 1 | fast_hot_low_supply | trim | least_window_ps | 42.4 | printed, no row |
| 8 | fast_hot_low_supply | write | t_wordline | 2.4351e-09 | printed, no row |
| 8 | fast_hot_low_supply | write | t_rise | 2.4947e-09 | printed, no row |
| 8 | fast_hot_low_supply | write | t_fall | 2.4947e-09 | printed, no row |
| 8 | fast_hot_low_supply | write | write_ns | 0.05956 | write_time met on the schematic, 0.0595604 ns (at most 1) |
| 8 | fast_hot_low_supply | write | t_wordline_off | 7.511e-09 | printed, no row |
| 8 | fast_hot_low_supply | write | t_precharge_on | 8.0259e-09 | printed, no row |
| 8 | fast_hot_low_supply | write | precharge_margin_ns | 0.51491 | printed, no row |
| 15 | fast_hot_low_supply | snm | read_snm_mv | 343.7 | read_snm met on the schematic, 343.7 mV (at least 150) |
| 22 | fast_hot_low_supply | offset | offset_mv | -8.0566 to 11.279, sigma 8.32 | sa_offset met on the schematic, 8.323617 mV (at most 12), sigma of 5 samples |
| 22 | fast_hot_low_supply | offset | bitline_drop_mv | 274.09 to 276.98, sigma 1.25 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code0_mv | 165.72 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_test_split_code0_mv | 154.77 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_trim_ok_code0 | 0 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code1_mv | 224.78 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_test_split_code1_mv | 203.26 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_trim_ok_code1 | 0 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code2_mv | 309.45 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_test_split_code2_mv | 273.12 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_trim_ok_code2 | 0 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code3_mv | 368.25 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_test_split_code3_mv | 322.39 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_trim_ok_code3 | 1 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code4_mv | 462.27 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_test_split_code4_mv | 403.01 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_trim_ok_code4 | 1 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code5_mv | 518.46 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_test_split_code5_mv | 452.26 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_trim_ok_code5 | 1 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code6_mv | 587.30 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_test_split_code6_mv | 512.85 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_trim_ok_code6 | 1 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code7_mv | 637.82 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_test_split_code7_mv | 558.57 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_trim_ok_code7 | 1 | printed, no row |
| 2 | slow_hot_low_supply | trim | target_mv | 194.15 | printed, no row |
| 2 | slow_hot_low_supply | trim | split_code | 1 | printed, no row |
| 2 | slow_hot_low_supply | trim | split_trim_failed | 0 | printed, no row |
| 2 | slow_hot_low_supply | trim | code | 3 | trim_window met on the schematic, 3 code (at least 2, at most 5) |
| 2 | slow_hot_low_supply | trim | trim_failed | 0 | trim_failed met on the schematic, 0 dies (at most 0) |
| 2 | slow_hot_low_supply | trim | read_failed | 0 | printed, no row |
| 2 | slow_hot_low_supply | trim | rows_read | 2 | printed, no row |
| 2 | slow_hot_low_supply | trim | split_mv | 218.20 | split_stretch met on the schematic, 218.2 mV (at least 150); split_hot_low_supply met on the schematic, 218.2 mV (at least 120) |
| 2 | slow_hot_low_supply | trim | access_ns | 1.2601 | access met on the schematic, 1.2601 ns (at most 4); access_stretch met on the schematic, 1.2601 ns (at most 3) |
| 2 | slow_hot_low_supply | trim | lead_ps | 236.2 | printed, no row |
| 2 | slow_hot_low_supply | trim | replica_ps | 180.3 | printed, no row |
| 2 | slow_hot_low_supply | trim | fixed_ps | 141.5 | printed, no row |
| 2 | slow_hot_low_supply | trim | window_ps | 85.6 | printed, no row |
| 2 | slow_hot_low_supply | trim | least_window_ps | 85.1 | printed, no row |
| 9 | slow_hot_low_supply | write | t_wordline | 2.5947e-09 | printed, no row |
| 9 | slow_hot_low_supply | write | t_rise | 2.6919e-09 | printed, no row |
| 9 | slow_hot_low_supply | write | t_fall | 2.6919e-09 | printed, no row |
| 9 | slow_hot_low_supply | write | write_ns | 0.097143 | write_time met on the schematic, 0.0971435 ns (at most 1) |
| 9 | slow_hot_low_supply | write | t_wordline_off | 7.7288e-09 | printed, no row |
| 9 | slow_hot_low_supply | write | t_precharge_on | 8.4594e-09 | printed, no row |
| 9 | slow_hot_low_supply | write | precharge_margin_ns | 0.73059 | printed, no row |
| 16 | slow_hot_low_supply | snm | read_snm_mv | 400.3 | read_snm met on the schematic, 400.3 mV (at least 150) |
| 23 | slow_hot_low_supply | offset | offset_mv | -8.0566 to 10.986, sigma 8.36 | sa_offset met on the schematic, 8.362186 mV (at most 12), sigma of 5 samples |
| 23 | slow_hot_low_supply | offset | bitline_drop_mv | 262.37 to 264.21, sigma 0.692 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code0_mv | 152.21 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_test_split_code0_mv | 149.80 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_trim_ok_code0 | 0 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code1_mv | 184.02 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_test_split_code1_mv | 177.50 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_trim_ok_code1 | 0 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code2_mv | 233.01 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_test_split_code2_mv | 219.42 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_trim_ok_code2 | 0 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code3_mv | 263.68 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_test_split_code3_mv | 245.22 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_trim_ok_code3 | 0 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code4_mv | 321.48 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_test_split_code4_mv | 294.73 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_trim_ok_code4 | 1 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code5_mv | 353.58 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_test_split_code5_mv | 322.00 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_trim_ok_code5 | 1 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code6_mv | 393.70 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_test_split_code6_mv | 356.29 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_trim_ok_code6 | 1 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code7_mv | 422.14 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_test_split_code7_mv | 381.06 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_trim_ok_code7 | 1 | printed, no row |
| 3 | fast_cold_high_supply | trim | target_mv | 194.15 | printed, no row |
| 3 | fast_cold_high_supply | trim | split_code | 2 | printed, no row |
| 3 | fast_cold_high_supply | trim | split_trim_failed | 0 | printed, no row |
| 3 | fast_cold_high_supply | trim | code | 4 | trim_window met on the schematic, 4 code (at least 2, at most 5) |
| 3 | fast_cold_high_supply | trim | trim_failed | 0 | trim_failed met on the schematic, 0 dies (at most 0) |
| 3 | fast_cold_high_supply | trim | read_failed | 0 | printed, no row |
| 3 | fast_cold_high_supply | trim | rows_read | 2 | printed, no row |
| 3 | fast_cold_high_supply | trim | split_mv | 391.11 | split_stretch met on the schematic, 391.11 mV (at least 150); split_hot_low_supply met on the schematic, 391.11 mV (at least 120) |
| 3 | fast_cold_high_supply | trim | access_ns | 0.6081 | access met on the schematic, 0.6081 ns (at most 4); access_stretch met on the schematic, 0.6081 ns (at most 3) |
| 3 | fast_cold_high_supply | trim | lead_ps | 112.3 | printed, no row |
| 3 | fast_cold_high_supply | trim | replica_ps | 74.5 | printed, no row |
| 3 | fast_cold_high_supply | trim | fixed_ps | 82.0 | printed, no row |
| 3 | fast_cold_high_supply | trim | window_ps | 44.3 | printed, no row |
| 3 | fast_cold_high_supply | trim | least_window_ps | 44.3 | printed, no row |
| 10 | fast_cold_high_supply | write | t_wordline | 2.2984e-09 | printed, no row |
| 10 | fast_cold_high_supply | write | t_rise | 2.338e-09 | printed, no row |
| 10 | fast_cold_high_supply | write | t_fall | 2.338e-09 | printed, no row |
| 10 | fast_cold_high_supply | write | write_ns | 0.039532 | write_time met on the schematic, 0.0395324 ns (at most 1) |
| 10 | fast_cold_high_supply | write | t_wordline_off | 7.3812e-09 | printed, no row |
| 10 | fast_cold_high_supply | write | t_precharge_on | 7.7236e-09 | printed, no row |
| 10 | fast_cold_high_supply | write | precharge_margin_ns | 0.34233 | printed, no row |
| 17 | fast_cold_high_supply | snm | read_snm_mv | 432.4 | read_snm met on the schematic, 432.4 mV (at least 150) |
| 24 | fast_cold_high_supply | offset | offset_mv | -8.3496 to 11.279, sigma 8.5 | sa_offset met on the schematic, 8.495088 mV (at most 12), sigma of 5 samples |
| 24 | fast_cold_high_supply | offset | bitline_drop_mv | 342.64 to 345.12, sigma 0.957 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code0_mv | 113.58 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_test_split_code0_mv | 107.11 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_trim_ok_code0 | 0 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code1_mv | 151.82 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_test_split_code1_mv | 137.42 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_trim_ok_code1 | 0 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code2_mv | 208.51 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_test_split_code2_mv | 181.45 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_trim_ok_code2 | 0 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code3_mv | 247.15 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_test_split_code3_mv | 210.51 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_trim_ok_code3 | 0 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code4_mv | 314.44 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_test_split_code4_mv | 262.08 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_trim_ok_code4 | 1 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code5_mv | 352.54 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_test_split_code5_mv | 292.07 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_trim_ok_code5 | 1 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code6_mv | 401.77 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_test_split_code6_mv | 330.51 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_trim_ok_code6 | 1 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code7_mv | 436.04 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_test_split_code7_mv | 358.07 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_trim_ok_code7 | 1 | printed, no row |
| 4 | fs_hot_high_supply | trim | target_mv | 194.15 | printed, no row |
| 4 | fs_hot_high_supply | trim | split_code | 2 | printed, no row |
| 4 | fs_hot_high_supply | trim | split_trim_failed | 0 | printed, no row |
| 4 | fs_hot_high_supply | trim | code | 4 | trim_window met on the schematic, 4 code (at least 2, at most 5) |
| 4 | fs_hot_high_supply | trim | trim_failed | 0 | trim_failed met on the schematic, 0 dies (at most 0) |
| 4 | fs_hot_high_supply | trim | read_failed | 0 | printed, no row |
| 4 | fs_hot_high_supply | trim | rows_read | 2 | printed, no row |
| 4 | fs_hot_high_supply | trim | split_mv | 227.82 | split_stretch met on the schematic, 227.82 mV (at least 150); split_hot_low_supply met on the schematic, 227.82 mV (at least 120) |
| 4 | fs_hot_high_supply | trim | access_ns | 0.7783 | access met on the schematic, 0.7783 ns (at most 4); access_stretch met on the schematic, 0.7783 ns (at most 3) |
| 4 | fs_hot_high_supply | trim | lead_ps | 147.9 | printed, no row |
| 4 | fs_hot_high_supply | trim | replica_ps | 108.0 | printed, no row |
| 4 | fs_hot_high_supply | trim | fixed_ps | 91.2 | printed, no row |
| 4 | fs_hot_high_supply | trim | window_ps | 51.3 | printed, no row |
| 4 | fs_hot_high_supply | trim | least_window_ps | 51.3 | printed, no row |
| 11 | fs_hot_high_supply | write | t_wordline | 2.3802e-09 | printed, no row |
| 11 | fs_hot_high_supply | write | t_rise | 2.4513e-09 | printed, no row |
| 11 | fs_hot_high_supply | write | t_fall | 2.4513e-09 | printed, no row |
| 11 | fs_hot_high_supply | write | write_ns | 0.071077 | write_time met on the schematic, 0.0710772 ns (at most 1) |
| 11 | fs_hot_high_supply | write | t_wordline_off | 7.4492e-09 | printed, no row |
| 11 | fs_hot_high_supply | write | t_precharge_on | 7.8673e-09 | printed, no row |
| 11 | fs_hot_high_supply | write | precharge_margin_ns | 0.4181 | printed, no row |
| 18 | fs_hot_high_supply | snm | read_snm_mv | 467 | read_snm met on the schematic, 467 mV (at least 150) |
| 25 | fs_hot_high_supply | offset | offset_mv | -8.6426 to 13.623, sigma 10.2 | sa_offset met on the schematic, 10.18038 mV (at most 12), sigma of 5 samples |
| 25 | fs_hot_high_supply | offset | bitline_drop_mv | 352.05 to 353.9, sigma 0.718 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code0_mv | 230.93 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_test_split_code0_mv | 234.78 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_trim_ok_code0 | 0 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code1_mv | 283.69 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_test_split_code1_mv | 285.49 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_trim_ok_code1 | 0 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code2_mv | 358.70 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_test_split_code2_mv | 356.00 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_trim_ok_code2 | 0 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code3_mv | 408.98 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_test_split_code3_mv | 402.83 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_trim_ok_code3 | 1 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code4_mv | 492.66 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_test_split_code4_mv | 480.34 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_trim_ok_code4 | 1 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code5_mv | 543.05 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_test_split_code5_mv | 527.49 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_trim_ok_code5 | 1 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code6_mv | 604.28 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_test_split_code6_mv | 584.34 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_trim_ok_code6 | 1 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code7_mv | 648.11 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_test_split_code7_mv | 626.06 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_trim_ok_code7 | 1 | printed, no row |
| 5 | sf_cold_low_supply | trim | target_mv | 194.15 | printed, no row |
| 5 | sf_cold_low_supply | trim | split_code | 0 | printed, no row |
| 5 | sf_cold_low_supply | trim | split_trim_failed | 0 | printed, no row |
| 5 | sf_cold_low_supply | trim | code | 3 | trim_window met on the schematic, 3 code (at least 2, at most 5) |
| 5 | sf_cold_low_supply | trim | trim_failed | 0 | trim_failed met on the schematic, 0 dies (at most 0) |
| 5 | sf_cold_low_supply | trim | read_failed | 0 | printed, no row |
| 5 | sf_cold_low_supply | trim | rows_read | 2 | printed, no row |
| 5 | sf_cold_low_supply | trim | split_mv | 462.48 | split_stretch met on the schematic, 462.48 mV (at least 150); split_hot_low_supply met on the schematic, 462.48 mV (at least 120) |
| 5 | sf_cold_low_supply | trim | access_ns | 1.1016 | access met on the schematic, 1.1016 ns (at most 4); access_stretch met on the schematic, 1.1016 ns (at most 3) |
| 5 | sf_cold_low_supply | trim | lead_ps | 194.6 | printed, no row |
| 5 | sf_cold_low_supply | trim | replica_ps | 130.9 | printed, no row |
| 5 | sf_cold_low_supply | trim | fixed_ps | 147.0 | printed, no row |
| 5 | sf_cold_low_supply | trim | window_ps | 83.2 | printed, no row |
| 5 | sf_cold_low_supply | trim | least_window_ps | 82.7 | printed, no row |
| 12 | sf_cold_low_supply | write | t_wordline | 2.5065e-09 | printed, no row |
| 12 | sf_cold_low_supply | write | t_rise | 2.5629e-09 | printed, no row |
| 12 | sf_cold_low_supply | write | t_fall | 2.5629e-09 | printed, no row |
| 12 | sf_cold_low_supply | write | write_ns | 0.056494 | write_time met on the schematic, 0.0564939 ns (at most 1) |
| 12 | sf_cold_low_supply | write | t_wordline_off | 7.7227e-09 | printed, no row |
| 12 | sf_cold_low_supply | write | t_precharge_on | 8.4756e-09 | printed, no row |
| 12 | sf_cold_low_supply | write | precharge_margin_ns | 0.75286 | printed, no row |
| 19 | sf_cold_low_supply | snm | read_snm_mv | 336.2 | read_snm met on the schematic, 336.2 mV (at least 150) |
| 26 | sf_cold_low_supply | offset | offset_mv | -7.7637 to 9.8145, sigma 8.18 | sa_offset met on the schematic, 8.175355 mV (at most 12), sigma of 5 samples |
| 26 | sf_cold_low_supply | offset | bitline_drop_mv | 255.45 to 257.54, sigma 0.825 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code0_mv | 152.05 | printed, no row |
| 6 | slow_low_passives | trim | search_test_split_code0_mv | 143.11 | printed, no row |
| 6 | slow_low_passives | trim | search_trim_ok_code0 | 0 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code1_mv | 188.15 | printed, no row |
| 6 | slow_low_passives | trim | search_test_split_code1_mv | 172.92 | printed, no row |
| 6 | slow_low_passives | trim | search_trim_ok_code1 | 0 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code2_mv | 242.30 | printed, no row |
| 6 | slow_low_passives | trim | search_test_split_code2_mv | 217.50 | printed, no row |
| 6 | slow_low_passives | trim | search_trim_ok_code2 | 0 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code3_mv | 276.50 | printed, no row |
| 6 | slow_low_passives | trim | search_test_split_code3_mv | 246.28 | printed, no row |
| 6 | slow_low_passives | trim | search_trim_ok_code3 | 0 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code4_mv | 339.27 | printed, no row |
| 6 | slow_low_passives | trim | search_test_split_code4_mv | 298.67 | printed, no row |
| 6 | slow_low_passives | trim | search_trim_ok_code4 | 0 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code5_mv | 373.94 | printed, no row |
| 6 | slow_low_passives | trim | search_test_split_code5_mv | 327.15 | printed, no row |
| 6 | slow_low_passives | trim | search_trim_ok_code5 | 1 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code6_mv | 417.70 | printed, no row |
| 6 | slow_low_passives | trim | search_test_split_code6_mv | 364.30 | printed, no row |
| 6 | slow_low_passives | trim | search_trim_ok_code6 | 1 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code7_mv | 448.17 | printed, no row |
| 6 | slow_low_passives | trim | search_test_split_code7_mv | 390.74 | printed, no row |
| 6 | slow_low_passives | trim | search_trim_ok_code7 | 1 | printed, no row |
| 6 | slow_low_passives | trim | target_mv | 194.15 | printed, no row |
| 6 | slow_low_passives | trim | split_code | 2 | printed, no row |
| 6 | slow_low_passives | trim | split_trim_failed | 0 | printed, no row |
| 6 | slow_low_passives | trim | code | 5 | trim_window met on the schematic, 5 code (at least 2, at most 5) |
| 6 | slow_low_passives | trim | trim_failed | 0 | trim_failed met on the schematic, 0 dies (at most 0) |
| 6 | slow_low_passives | trim | read_failed | 0 | printed, no row |
| 6 | slow_low_passives | trim | rows_read | 2 | printed, no row |
| 6 | slow_low_passives | trim | split_mv | 399.26 | split_stretch met on the schematic, 399.26 mV (at least 150); split_hot_low_supply met on the schematic, 399.26 mV (at least 120) |
| 6 | slow_low_passives | trim | access_ns | 1.2772 | access met on the schematic, 1.2772 ns (at most 4); access_stretch met on the schematic, 1.2772 ns (at most 3) |
| 6 | slow_low_passives | trim | lead_ps | 228.7 | printed, no row |
| 6 | slow_low_passives | trim | replica_ps | 187.0 | printed, no row |
| 6 | slow_low_passives | trim | fixed_ps | 154.8 | printed, no row |
| 6 | slow_low_passives | trim | window_ps | 113.1 | printed, no row |
| 6 | slow_low_passives | trim | least_window_ps | 113.1 | printed, no row |
| 13 | slow_low_passives | write | t_wordline | 2.5849e-09 | printed, no row |
| 13 | slow_low_passives | write | t_rise | 2.6706e-09 | printed, no row |
| 13 | slow_low_passives | write | t_fall | 2.6706e-09 | printed, no row |
| 13 | slow_low_passives | write | write_ns | 0.085699 | write_time met on the schematic, 0.085699 ns (at most 1) |
| 13 | slow_low_passives | write | t_wordline_off | 7.7752e-09 | printed, no row |
| 13 | slow_low_passives | write | t_precharge_on | 8.5566e-09 | printed, no row |
| 13 | slow_low_passives | write | precharge_margin_ns | 0.78142 | printed, no row |
| 20 | slow_low_passives | snm | read_snm_mv | 419 | read_snm met on the schematic, 419 mV (at least 150) |
| 27 | slow_low_passives | offset | offset_mv | -8.0566 to 9.5215, sigma 8.22 | sa_offset met on the schematic, 8.22246 mV (at most 12), sigma of 5 samples |
| 27 | slow_low_passives | offset | bitline_drop_mv | 242.67 to 245.13, sigma 0.937 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code0_mv | 164.35 | printed, no row |
| 7 | fast_high_passives | trim | search_test_split_code0_mv | 160.91 | printed, no row |
| 7 | fast_high_passives | trim | search_trim_ok_code0 | 0 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code1_mv | 216.66 | printed, no row |
| 7 | fast_high_passives | trim | search_test_split_code1_mv | 204.67 | printed, no row |
| 7 | fast_high_passives | trim | search_trim_ok_code1 | 0 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code2_mv | 291.91 | printed, no row |
| 7 | fast_high_passives | trim | search_test_split_code2_mv | 267.99 | printed, no row |
| 7 | fast_high_passives | trim | search_trim_ok_code2 | 0 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code3_mv | 344.69 | printed, no row |
| 7 | fast_high_passives | trim | search_test_split_code3_mv | 314.07 | printed, no row |
| 7 | fast_high_passives | trim | search_trim_ok_code3 | 1 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code4_mv | 430.69 | printed, no row |
| 7 | fast_high_passives | trim | search_test_split_code4_mv | 388.82 | printed, no row |
| 7 | fast_high_passives | trim | search_trim_ok_code4 | 1 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code5_mv | 483.60 | printed, no row |
| 7 | fast_high_passives | trim | search_test_split_code5_mv | 434.88 | printed, no row |
| 7 | fast_high_passives | trim | search_trim_ok_code5 | 1 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code6_mv | 548.57 | printed, no row |
| 7 | fast_high_passives | trim | search_test_split_code6_mv | 493.86 | printed, no row |
| 7 | fast_high_passives | trim | search_trim_ok_code6 | 1 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code7_mv | 597.06 | printed, no row |
| 7 | fast_high_passives | trim | search_test_split_code7_mv | 536.94 | printed, no row |
| 7 | fast_high_passives | trim | search_trim_ok_code7 | 1 | printed, no row |
| 7 | fast_high_passives | trim | target_mv | 194.15 | printed, no row |
| 7 | fast_high_passives | trim | split_code | 1 | printed, no row |
| 7 | fast_high_passives | trim | split_trim_failed | 0 | printed, no row |
| 7 | fast_high_passives | trim | code | 3 | trim_window met on the schematic, 3 code (at least 2, at most 5) |
| 7 | fast_high_passives | trim | trim_failed | 0 | trim_failed met on the schematic, 0 dies (at most 0) |
| 7 | fast_high_passives | trim | read_failed | 0 | printed, no row |
| 7 | fast_high_passives | trim | rows_read | 2 | printed, no row |
| 7 | fast_high_passives | trim | split_mv | 243.85 | split_stretch met on the schematic, 243.85 mV (at least 150); split_hot_low_supply met on the schematic, 243.85 mV (at least 120) |
| 7 | fast_high_passives | trim | access_ns | 0.6598 | access met on the schematic, 0.6598 ns (at most 4); access_stretch met on the schematic, 0.6598 ns (at most 3) |
| 7 | fast_high_passives | trim | lead_ps | 127.1 | printed, no row |
| 7 | fast_high_passives | trim | replica_ps | 79.2 | printed, no row |
| 7 | fast_high_passives | trim | fixed_ps | 85.0 | printed, no row |
| 7 | fast_high_passives | trim | window_ps | 37.1 | printed, no row |
| 7 | fast_high_passives | trim | least_window_ps | 37.1 | printed, no row |
| 14 | fast_high_passives | write | t_wordline | 2.3301e-09 | printed, no row |
| 14 | fast_high_passives | write | t_rise | 2.377e-09 | printed, no row |
| 14 | fast_high_passives | write | t_fall | 2.377e-09 | printed, no row |
| 14 | fast_high_passives | write | write_ns | 0.046853 | write_time met on the schematic, 0.0468531 ns (at most 1) |
| 14 | fast_high_passives | write | t_wordline_off | 7.3949e-09 | printed, no row |
| 14 | fast_high_passives | write | t_precharge_on | 7.7652e-09 | printed, no row |
| 14 | fast_high_passives | write | precharge_margin_ns | 0.37027 | printed, no row |
| 21 | fast_high_passives | snm | read_snm_mv | 378.2 | read_snm met on the schematic, 378.2 mV (at least 150) |
| 28 | fast_high_passives | offset | offset_mv | -8.3496 to 13.037, sigma 9.64 | sa_offset met on the schematic, 9.643552 mV (at most 12), sigma of 5 samples |
| 28 | fast_high_passives | offset | bitline_drop_mv | 363.78 to 365.34, sigma 0.689 | printed, no row |

## Commands

| Run | Command | Exit status | Log |
|---|---|---|---|
| 1 | `signoff sim signoff/sram16x8.toml trim --corner ff_hot --at vdd=1.62 --at temp=105 -j 1 --out build/crossings/fast_hot_low_supply/trim --samples 0` | 0 | build/crossings/fast_hot_low_supply/trim.log |
| 2 | `signoff sim signoff/sram16x8.toml trim --corner ss_cold --at vdd=1.62 --at temp=105 -j 1 --out build/crossings/slow_hot_low_supply/trim --samples 0` | 0 | build/crossings/slow_hot_low_supply/trim.log |
| 3 | `signoff sim signoff/sram16x8.toml trim --corner ff_hot --at vdd=1.98 --at temp=-40 -j 1 --out build/crossings/fast_cold_high_supply/trim --samples 0` | 0 | build/crossings/fast_cold_high_supply/trim.log |
| 4 | `signoff sim signoff/sram16x8.toml trim --corner fs_cold --at vdd=1.98 --at temp=105 -j 1 --out build/crossings/fs_hot_high_supply/trim --samples 0` | 0 | build/crossings/fs_hot_high_supply/trim.log |
| 5 | `signoff sim signoff/sram16x8.toml trim --corner sf_hot --at vdd=1.62 --at temp=-40 -j 1 --out build/crossings/sf_cold_low_supply/trim --samples 0` | 0 | build/crossings/sf_cold_low_supply/trim.log |
| 6 | `signoff sim build/crossings/crossings.toml trim --corner slow_low_passives --at vdd=1.62 --at temp=-40 -j 1 --out build/crossings/slow_low_passives/trim --samples 0` | 0 | build/crossings/slow_low_passives/trim.log |
| 7 | `signoff sim build/crossings/crossings.toml trim --corner fast_high_passives --at vdd=1.98 --at temp=105 -j 1 --out build/crossings/fast_high_passives/trim --samples 0` | 0 | build/crossings/fast_high_passives/trim.log |
| 8 | `signoff sim signoff/sram16x8.toml write --corner ff_hot --at vdd=1.62 --at temp=105 -j 1 --out build/crossings/fast_hot_low_supply/write` | 0 | build/crossings/fast_hot_low_supply/write.log |
| 9 | `signoff sim signoff/sram16x8.toml write --corner ss_cold --at vdd=1.62 --at temp=105 -j 1 --out build/crossings/slow_hot_low_supply/write` | 0 | build/crossings/slow_hot_low_supply/write.log |
| 10 | `signoff sim signoff/sram16x8.toml write --corner ff_hot --at vdd=1.98 --at temp=-40 -j 1 --out build/crossings/fast_cold_high_supply/write` | 0 | build/crossings/fast_cold_high_supply/write.log |
| 11 | `signoff sim signoff/sram16x8.toml write --corner fs_cold --at vdd=1.98 --at temp=105 -j 1 --out build/crossings/fs_hot_high_supply/write` | 0 | build/crossings/fs_hot_high_supply/write.log |
| 12 | `signoff sim signoff/sram16x8.toml write --corner sf_hot --at vdd=1.62 --at temp=-40 -j 1 --out build/crossings/sf_cold_low_supply/write` | 0 | build/crossings/sf_cold_low_supply/write.log |
| 13 | `signoff sim build/crossings/crossings.toml write --corner slow_low_passives --at vdd=1.62 --at temp=-40 -j 1 --out build/crossings/slow_low_passives/write` | 0 | build/crossings/slow_low_passives/write.log |
| 14 | `signoff sim build/crossings/crossings.toml write --corner fast_high_passives --at vdd=1.98 --at temp=105 -j 1 --out build/crossings/fast_high_passives/write` | 0 | build/crossings/fast_high_passives/write.log |
| 15 | `signoff sim signoff/sram16x8.toml snm --corner ff_hot --at vdd=1.62 --at temp=105 -j 1 --out build/crossings/fast_hot_low_supply/snm` | 0 | build/crossings/fast_hot_low_supply/snm.log |
| 16 | `signoff sim signoff/sram16x8.toml snm --corner ss_cold --at vdd=1.62 --at temp=105 -j 1 --out build/crossings/slow_hot_low_supply/snm` | 0 | build/crossings/slow_hot_low_supply/snm.log |
| 17 | `signoff sim signoff/sram16x8.toml snm --corner ff_hot --at vdd=1.98 --at temp=-40 -j 1 --out build/crossings/fast_cold_high_supply/snm` | 0 | build/crossings/fast_cold_high_supply/snm.log |
| 18 | `signoff sim signoff/sram16x8.toml snm --corner fs_cold --at vdd=1.98 --at temp=105 -j 1 --out build/crossings/fs_hot_high_supply/snm` | 0 | build/crossings/fs_hot_high_supply/snm.log |
| 19 | `signoff sim signoff/sram16x8.toml snm --corner sf_hot --at vdd=1.62 --at temp=-40 -j 1 --out build/crossings/sf_cold_low_supply/snm` | 0 | build/crossings/sf_cold_low_supply/snm.log |
| 20 | `signoff sim build/crossings/crossings.toml snm --corner slow_low_passives --at vdd=1.62 --at temp=-40 -j 1 --out build/crossings/slow_low_passives/snm` | 0 | build/crossings/slow_low_passives/snm.log |
| 21 | `signoff sim build/crossings/crossings.toml snm --corner fast_high_passives --at vdd=1.98 --at temp=105 -j 1 --out build/crossings/fast_high_passives/snm` | 0 | build/crossings/fast_high_passives/snm.log |
| 22 | `signoff sim signoff/sram16x8.toml offset --corner ff_hot --at vdd=1.62 --at temp=105 -j 1 --out build/crossings/fast_hot_low_supply/offset --samples 5` | 0 | build/crossings/fast_hot_low_supply/offset.log |
| 23 | `signoff sim signoff/sram16x8.toml offset --corner ss_cold --at vdd=1.62 --at temp=105 -j 1 --out build/crossings/slow_hot_low_supply/offset --samples 5` | 0 | build/crossings/slow_hot_low_supply/offset.log |
| 24 | `signoff sim signoff/sram16x8.toml offset --corner ff_hot --at vdd=1.98 --at temp=-40 -j 1 --out build/crossings/fast_cold_high_supply/offset --samples 5` | 0 | build/crossings/fast_cold_high_supply/offset.log |
| 25 | `signoff sim signoff/sram16x8.toml offset --corner fs_cold --at vdd=1.98 --at temp=105 -j 1 --out build/crossings/fs_hot_high_supply/offset --samples 5` | 0 | build/crossings/fs_hot_high_supply/offset.log |
| 26 | `signoff sim signoff/sram16x8.toml offset --corner sf_hot --at vdd=1.62 --at temp=-40 -j 1 --out build/crossings/sf_cold_low_supply/offset --samples 5` | 0 | build/crossings/sf_cold_low_supply/offset.log |
| 27 | `signoff sim build/crossings/crossings.toml offset --corner slow_low_passives --at vdd=1.62 --at temp=-40 -j 1 --out build/crossings/slow_low_passives/offset --samples 5` | 0 | build/crossings/slow_low_passives/offset.log |
| 28 | `signoff sim build/crossings/crossings.toml offset --corner fast_high_passives --at vdd=1.98 --at temp=105 -j 1 --out build/crossings/fast_high_passives/offset --samples 5` | 0 | build/crossings/fast_high_passives/offset.log |
