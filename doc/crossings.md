# Crossings

sram16x8 is signed off at five corners, which pair each process with one end of the supply and temperature ranges. Before those corners count as closed, the shortest bench of each block runs once, outside CI, at the crossings that the specification's ranges also allow. `make crossings` runs them with `benches/crossings.py` and writes this file.

## What the crossings show

| Crossing | Rows missed | Split of the trim read (mV) | Least window, WL to SAE (ps) |
|---|---|---|---|
| fast_hot_low_supply | none | 210.74 | 47.8 |
| slow_hot_low_supply | none | 238.36 | 88.0 |
| fast_cold_high_supply | none | 491.08 | 50.6 |
| fs_hot_high_supply | none | 246.13 | 52.7 |
| sf_cold_low_supply | none | 480.42 | 82.2 |
| slow_low_passives | none | 410.17 | 111.6 |
| fast_high_passives | none | 267.66 | 38.8 |

Since the crossings were last run, the test column was built again with eight test cells on a test wordline of their own, both test bitlines loaded like eight data columns, and a reference step on BLBT in place of the test amplifier's offset device. TRIM_OK now picks codes one to three above the code from the split. Its NAND3 on WLEN and its precharge gate on PRE_INT came with wider WLEN and PRE_INT drivers, so the row's timing moved by about 1 ps, and the replica core did not change. Each crossing reads one die without mismatch. The five dies with mismatch at fast_hot_low_supply are read in CI by the row split_hot_low_supply_dies.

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

The runs were made on commit dbf7ae1 with uncommitted changes. The offset bench runs 5 mismatch samples, and the trim bench runs one die without mismatch, which searches its code at 1.8 V and 27 C and then reads at the crossing. A verdict is that of the specification's row for the figure, judged here at the crossing. The split row needs five dies, so on this one die split_mv is judged by the 150 mV stretch row and by the 120 mV row of the hot low-supply crossing's die without mismatch.

| Run | Crossing | Bench | Figure | Value | Verdict |
|---|---|---|---|---|---|
| 1 | fast_hot_low_supply | trim | search_split_code0_column0_mv | 152.92 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code0_column1_mv | 153.07 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code0_column2_mv | 152.92 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code0_column3_mv | 153.07 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code0_column4_mv | 152.92 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code0_column5_mv | 153.07 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code0_column6_mv | 152.92 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code0_column7_mv | 153.07 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code0_mv | 152.92 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_test_split_code0_mv | 280.73 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_reference_code0_mv | 292.47 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_trim_ok_code0 | 0 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code1_column0_mv | 187.93 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code1_column1_mv | 188.10 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code1_column2_mv | 187.93 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code1_column3_mv | 188.10 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code1_column4_mv | 187.93 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code1_column5_mv | 188.10 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code1_column6_mv | 187.93 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code1_column7_mv | 188.10 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code1_mv | 187.93 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_test_split_code1_mv | 317.57 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_reference_code1_mv | 292.44 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_trim_ok_code1 | 0 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code2_column0_mv | 233.32 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code2_column1_mv | 233.51 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code2_column2_mv | 233.32 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code2_column3_mv | 233.51 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code2_column4_mv | 233.32 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code2_column5_mv | 233.51 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code2_column6_mv | 233.32 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code2_column7_mv | 233.51 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code2_mv | 233.32 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_test_split_code2_mv | 370.58 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_reference_code2_mv | 292.50 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_trim_ok_code2 | 0 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code3_column0_mv | 263.94 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code3_column1_mv | 264.13 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code3_column2_mv | 263.94 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code3_column3_mv | 264.13 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code3_column4_mv | 263.94 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code3_column5_mv | 264.13 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code3_column6_mv | 263.94 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code3_column7_mv | 264.13 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code3_mv | 263.94 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_test_split_code3_mv | 402.26 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_reference_code3_mv | 292.51 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_trim_ok_code3 | 0 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code4_column0_mv | 323.32 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code4_column1_mv | 323.52 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code4_column2_mv | 323.32 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code4_column3_mv | 323.52 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code4_column4_mv | 323.32 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code4_column5_mv | 323.52 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code4_column6_mv | 323.32 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code4_column7_mv | 323.52 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code4_mv | 323.32 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_test_split_code4_mv | 460.63 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_reference_code4_mv | 292.48 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_trim_ok_code4 | 0 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code5_column0_mv | 353.33 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code5_column1_mv | 353.54 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code5_column2_mv | 353.33 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code5_column3_mv | 353.54 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code5_column4_mv | 353.33 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code5_column5_mv | 353.54 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code5_column6_mv | 353.33 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code5_column7_mv | 353.54 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code5_mv | 353.33 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_test_split_code5_mv | 490.53 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_reference_code5_mv | 292.39 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_trim_ok_code5 | 1 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code6_column0_mv | 394.24 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code6_column1_mv | 394.45 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code6_column2_mv | 394.24 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code6_column3_mv | 394.45 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code6_column4_mv | 394.24 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code6_column5_mv | 394.45 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code6_column6_mv | 394.24 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code6_column7_mv | 394.45 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code6_mv | 394.24 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_test_split_code6_mv | 529.66 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_reference_code6_mv | 292.39 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_trim_ok_code6 | 1 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code7_column0_mv | 422.78 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code7_column1_mv | 422.98 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code7_column2_mv | 422.78 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code7_column3_mv | 422.98 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code7_column4_mv | 422.78 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code7_column5_mv | 422.98 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code7_column6_mv | 422.78 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code7_column7_mv | 422.98 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code7_mv | 422.78 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_test_split_code7_mv | 557.43 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_reference_code7_mv | 292.51 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_trim_ok_code7 | 1 | printed, no row |
| 1 | fast_hot_low_supply | trim | target_mv | 194.15 | printed, no row |
| 1 | fast_hot_low_supply | trim | split_code | 2 | printed, no row |
| 1 | fast_hot_low_supply | trim | split_trim_failed | 0 | printed, no row |
| 1 | fast_hot_low_supply | trim | code | 5 | trim_window met on the schematic, 5 code (at least 2, at most 5); trim_code_processes met on the schematic, 5 code (at least 1, at most 5) |
| 1 | fast_hot_low_supply | trim | trim_failed | 0 | trim_failed met on the schematic, 0 dies (at most 0) |
| 1 | fast_hot_low_supply | trim | read_failed | 0 | printed, no row |
| 1 | fast_hot_low_supply | trim | rows_read | 16 | printed, no row |
| 1 | fast_hot_low_supply | trim | split_mv | 210.74 | split_stretch met on the schematic, 210.74 mV (at least 150); split_hot_low_supply met on the schematic, 210.74 mV (at least 120) |
| 1 | fast_hot_low_supply | trim | access_ns | 0.8794 | access met on the schematic, 0.8794 ns (at most 4); access_stretch met on the schematic, 0.8794 ns (at most 3) |
| 1 | fast_hot_low_supply | trim | lead_ps | 171.5 | printed, no row |
| 1 | fast_hot_low_supply | trim | replica_ps | 108.7 | printed, no row |
| 1 | fast_hot_low_supply | trim | fixed_ps | 111.2 | printed, no row |
| 1 | fast_hot_low_supply | trim | window_ps | 48.3 | printed, no row |
| 1 | fast_hot_low_supply | trim | least_window_ps | 47.8 | printed, no row |
| 8 | fast_hot_low_supply | write | t_wordline | 2.4354e-09 | printed, no row |
| 8 | fast_hot_low_supply | write | t_rise | 2.4932e-09 | printed, no row |
| 8 | fast_hot_low_supply | write | t_fall | 2.4932e-09 | printed, no row |
| 8 | fast_hot_low_supply | write | write_ns | 0.057763 | write_time met on the schematic, 0.0577625 ns (at most 1) |
| 8 | fast_hot_low_supply | write | t_wordline_off | 7.521e-09 | printed, no row |
| 8 | fast_hot_low_supply | write | t_precharge_on | 8.0442e-09 | printed, no row |
| 8 | fast_hot_low_supply | write | precharge_margin_ns | 0.52322 | printed, no row |
| 15 | fast_hot_low_supply | snm | read_snm_mv | 343.7 | read_snm met on the schematic, 343.7 mV (at least 150) |
| 22 | fast_hot_low_supply | offset | offset_mv | -8.0566 to 11.279, sigma 8.32 | sa_offset met on the schematic, 8.323617 mV (at most 12), sigma of 5 samples |
| 22 | fast_hot_low_supply | offset | bitline_drop_mv | 274.09 to 276.98, sigma 1.25 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code0_column0_mv | 166.60 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code0_column1_mv | 166.49 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code0_column2_mv | 166.60 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code0_column3_mv | 166.49 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code0_column4_mv | 166.60 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code0_column5_mv | 166.49 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code0_column6_mv | 166.60 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code0_column7_mv | 166.49 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code0_mv | 166.49 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_test_split_code0_mv | 279.02 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_reference_code0_mv | 286.82 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_trim_ok_code0 | 0 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code1_column0_mv | 226.12 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code1_column1_mv | 226.00 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code1_column2_mv | 226.12 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code1_column3_mv | 226.00 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code1_column4_mv | 226.12 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code1_column5_mv | 226.00 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code1_column6_mv | 226.12 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code1_column7_mv | 226.00 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code1_mv | 226.00 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_test_split_code1_mv | 338.88 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_reference_code1_mv | 286.82 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_trim_ok_code1 | 0 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code2_column0_mv | 311.08 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code2_column1_mv | 310.95 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code2_column2_mv | 311.08 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code2_column3_mv | 310.95 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code2_column4_mv | 311.08 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code2_column5_mv | 310.95 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code2_column6_mv | 311.08 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code2_column7_mv | 310.95 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code2_mv | 310.95 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_test_split_code2_mv | 419.99 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_reference_code2_mv | 286.82 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_trim_ok_code2 | 0 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code3_column0_mv | 369.75 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code3_column1_mv | 369.62 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code3_column2_mv | 369.75 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code3_column3_mv | 369.62 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code3_column4_mv | 369.75 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code3_column5_mv | 369.62 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code3_column6_mv | 369.75 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code3_column7_mv | 369.62 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code3_mv | 369.62 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_test_split_code3_mv | 474.51 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_reference_code3_mv | 286.77 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_trim_ok_code3 | 1 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code4_column0_mv | 463.58 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code4_column1_mv | 463.45 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code4_column2_mv | 463.58 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code4_column3_mv | 463.45 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code4_column4_mv | 463.58 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code4_column5_mv | 463.45 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code4_column6_mv | 463.58 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code4_column7_mv | 463.45 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code4_mv | 463.45 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_test_split_code4_mv | 560.61 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_reference_code4_mv | 286.81 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_trim_ok_code4 | 1 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code5_column0_mv | 519.82 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code5_column1_mv | 519.68 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code5_column2_mv | 519.82 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code5_column3_mv | 519.68 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code5_column4_mv | 519.82 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code5_column5_mv | 519.68 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code5_column6_mv | 519.82 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code5_column7_mv | 519.68 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code5_mv | 519.68 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_test_split_code5_mv | 611.66 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_reference_code5_mv | 286.81 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_trim_ok_code5 | 1 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code6_column0_mv | 588.58 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code6_column1_mv | 588.45 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code6_column2_mv | 588.58 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code6_column3_mv | 588.45 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code6_column4_mv | 588.58 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code6_column5_mv | 588.45 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code6_column6_mv | 588.58 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code6_column7_mv | 588.45 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code6_mv | 588.45 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_test_split_code6_mv | 673.82 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_reference_code6_mv | 286.81 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_trim_ok_code6 | 1 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code7_column0_mv | 638.74 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code7_column1_mv | 638.61 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code7_column2_mv | 638.74 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code7_column3_mv | 638.61 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code7_column4_mv | 638.74 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code7_column5_mv | 638.61 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code7_column6_mv | 638.74 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code7_column7_mv | 638.61 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code7_mv | 638.61 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_test_split_code7_mv | 719.68 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_reference_code7_mv | 286.79 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_trim_ok_code7 | 1 | printed, no row |
| 2 | slow_hot_low_supply | trim | target_mv | 194.15 | printed, no row |
| 2 | slow_hot_low_supply | trim | split_code | 1 | printed, no row |
| 2 | slow_hot_low_supply | trim | split_trim_failed | 0 | printed, no row |
| 2 | slow_hot_low_supply | trim | code | 3 | trim_window met on the schematic, 3 code (at least 2, at most 5); trim_code_processes met on the schematic, 3 code (at least 1, at most 5) |
| 2 | slow_hot_low_supply | trim | trim_failed | 0 | trim_failed met on the schematic, 0 dies (at most 0) |
| 2 | slow_hot_low_supply | trim | read_failed | 0 | printed, no row |
| 2 | slow_hot_low_supply | trim | rows_read | 2 | printed, no row |
| 2 | slow_hot_low_supply | trim | split_mv | 238.36 | split_stretch met on the schematic, 238.36 mV (at least 150); split_hot_low_supply met on the schematic, 238.36 mV (at least 120) |
| 2 | slow_hot_low_supply | trim | access_ns | 1.2637 | access met on the schematic, 1.2637 ns (at most 4); access_stretch met on the schematic, 1.2637 ns (at most 3) |
| 2 | slow_hot_low_supply | trim | lead_ps | 237.5 | printed, no row |
| 2 | slow_hot_low_supply | trim | replica_ps | 180.3 | printed, no row |
| 2 | slow_hot_low_supply | trim | fixed_ps | 145.6 | printed, no row |
| 2 | slow_hot_low_supply | trim | window_ps | 88.4 | printed, no row |
| 2 | slow_hot_low_supply | trim | least_window_ps | 88.0 | printed, no row |
| 9 | slow_hot_low_supply | write | t_wordline | 2.5952e-09 | printed, no row |
| 9 | slow_hot_low_supply | write | t_rise | 2.6895e-09 | printed, no row |
| 9 | slow_hot_low_supply | write | t_fall | 2.6895e-09 | printed, no row |
| 9 | slow_hot_low_supply | write | write_ns | 0.09428 | write_time met on the schematic, 0.0942798 ns (at most 1) |
| 9 | slow_hot_low_supply | write | t_wordline_off | 7.7433e-09 | printed, no row |
| 9 | slow_hot_low_supply | write | t_precharge_on | 8.4789e-09 | printed, no row |
| 9 | slow_hot_low_supply | write | precharge_margin_ns | 0.73566 | printed, no row |
| 16 | slow_hot_low_supply | snm | read_snm_mv | 400.3 | read_snm met on the schematic, 400.3 mV (at least 150) |
| 23 | slow_hot_low_supply | offset | offset_mv | -8.0566 to 10.986, sigma 8.36 | sa_offset met on the schematic, 8.362186 mV (at most 12), sigma of 5 samples |
| 23 | slow_hot_low_supply | offset | bitline_drop_mv | 262.37 to 264.21, sigma 0.692 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code0_column0_mv | 152.92 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code0_column1_mv | 153.07 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code0_column2_mv | 152.92 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code0_column3_mv | 153.07 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code0_column4_mv | 152.92 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code0_column5_mv | 153.07 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code0_column6_mv | 152.92 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code0_column7_mv | 153.07 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code0_mv | 152.92 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_test_split_code0_mv | 280.73 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_reference_code0_mv | 292.47 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_trim_ok_code0 | 0 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code1_column0_mv | 187.93 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code1_column1_mv | 188.10 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code1_column2_mv | 187.93 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code1_column3_mv | 188.10 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code1_column4_mv | 187.93 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code1_column5_mv | 188.10 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code1_column6_mv | 187.93 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code1_column7_mv | 188.10 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code1_mv | 187.93 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_test_split_code1_mv | 317.57 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_reference_code1_mv | 292.44 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_trim_ok_code1 | 0 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code2_column0_mv | 233.32 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code2_column1_mv | 233.51 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code2_column2_mv | 233.32 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code2_column3_mv | 233.51 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code2_column4_mv | 233.32 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code2_column5_mv | 233.51 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code2_column6_mv | 233.32 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code2_column7_mv | 233.51 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code2_mv | 233.32 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_test_split_code2_mv | 370.58 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_reference_code2_mv | 292.50 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_trim_ok_code2 | 0 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code3_column0_mv | 263.94 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code3_column1_mv | 264.13 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code3_column2_mv | 263.94 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code3_column3_mv | 264.13 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code3_column4_mv | 263.94 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code3_column5_mv | 264.13 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code3_column6_mv | 263.94 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code3_column7_mv | 264.13 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code3_mv | 263.94 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_test_split_code3_mv | 402.26 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_reference_code3_mv | 292.51 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_trim_ok_code3 | 0 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code4_column0_mv | 323.32 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code4_column1_mv | 323.52 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code4_column2_mv | 323.32 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code4_column3_mv | 323.52 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code4_column4_mv | 323.32 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code4_column5_mv | 323.52 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code4_column6_mv | 323.32 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code4_column7_mv | 323.52 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code4_mv | 323.32 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_test_split_code4_mv | 460.63 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_reference_code4_mv | 292.48 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_trim_ok_code4 | 0 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code5_column0_mv | 353.33 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code5_column1_mv | 353.54 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code5_column2_mv | 353.33 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code5_column3_mv | 353.54 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code5_column4_mv | 353.33 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code5_column5_mv | 353.54 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code5_column6_mv | 353.33 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code5_column7_mv | 353.54 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code5_mv | 353.33 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_test_split_code5_mv | 490.53 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_reference_code5_mv | 292.39 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_trim_ok_code5 | 1 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code6_column0_mv | 394.24 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code6_column1_mv | 394.45 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code6_column2_mv | 394.24 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code6_column3_mv | 394.45 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code6_column4_mv | 394.24 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code6_column5_mv | 394.45 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code6_column6_mv | 394.24 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code6_column7_mv | 394.45 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code6_mv | 394.24 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_test_split_code6_mv | 529.66 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_reference_code6_mv | 292.39 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_trim_ok_code6 | 1 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code7_column0_mv | 422.78 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code7_column1_mv | 422.98 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code7_column2_mv | 422.78 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code7_column3_mv | 422.98 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code7_column4_mv | 422.78 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code7_column5_mv | 422.98 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code7_column6_mv | 422.78 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code7_column7_mv | 422.98 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code7_mv | 422.78 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_test_split_code7_mv | 557.43 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_reference_code7_mv | 292.51 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_trim_ok_code7 | 1 | printed, no row |
| 3 | fast_cold_high_supply | trim | target_mv | 194.15 | printed, no row |
| 3 | fast_cold_high_supply | trim | split_code | 2 | printed, no row |
| 3 | fast_cold_high_supply | trim | split_trim_failed | 0 | printed, no row |
| 3 | fast_cold_high_supply | trim | code | 5 | trim_window met on the schematic, 5 code (at least 2, at most 5); trim_code_processes met on the schematic, 5 code (at least 1, at most 5) |
| 3 | fast_cold_high_supply | trim | trim_failed | 0 | trim_failed met on the schematic, 0 dies (at most 0) |
| 3 | fast_cold_high_supply | trim | read_failed | 0 | printed, no row |
| 3 | fast_cold_high_supply | trim | rows_read | 2 | printed, no row |
| 3 | fast_cold_high_supply | trim | split_mv | 491.08 | split_stretch met on the schematic, 491.08 mV (at least 150); split_hot_low_supply met on the schematic, 491.08 mV (at least 120) |
| 3 | fast_cold_high_supply | trim | access_ns | 0.6130 | access met on the schematic, 0.613 ns (at most 4); access_stretch met on the schematic, 0.613 ns (at most 3) |
| 3 | fast_cold_high_supply | trim | lead_ps | 111.3 | printed, no row |
| 3 | fast_cold_high_supply | trim | replica_ps | 77.2 | printed, no row |
| 3 | fast_cold_high_supply | trim | fixed_ps | 84.7 | printed, no row |
| 3 | fast_cold_high_supply | trim | window_ps | 50.6 | printed, no row |
| 3 | fast_cold_high_supply | trim | least_window_ps | 50.6 | printed, no row |
| 10 | fast_cold_high_supply | write | t_wordline | 2.297e-09 | printed, no row |
| 10 | fast_cold_high_supply | write | t_rise | 2.3349e-09 | printed, no row |
| 10 | fast_cold_high_supply | write | t_fall | 2.3349e-09 | printed, no row |
| 10 | fast_cold_high_supply | write | write_ns | 0.037979 | write_time met on the schematic, 0.0379788 ns (at most 1) |
| 10 | fast_cold_high_supply | write | t_wordline_off | 7.3902e-09 | printed, no row |
| 10 | fast_cold_high_supply | write | t_precharge_on | 7.7365e-09 | printed, no row |
| 10 | fast_cold_high_supply | write | precharge_margin_ns | 0.34634 | printed, no row |
| 17 | fast_cold_high_supply | snm | read_snm_mv | 432.4 | read_snm met on the schematic, 432.4 mV (at least 150) |
| 24 | fast_cold_high_supply | offset | offset_mv | -8.3496 to 11.279, sigma 8.5 | sa_offset met on the schematic, 8.495088 mV (at most 12), sigma of 5 samples |
| 24 | fast_cold_high_supply | offset | bitline_drop_mv | 342.64 to 345.12, sigma 0.957 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code0_column0_mv | 109.88 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code0_column1_mv | 109.80 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code0_column2_mv | 109.88 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code0_column3_mv | 109.80 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code0_column4_mv | 109.88 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code0_column5_mv | 109.80 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code0_column6_mv | 109.88 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code0_column7_mv | 109.80 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code0_mv | 109.80 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_test_split_code0_mv | 213.01 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_reference_code0_mv | 293.25 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_trim_ok_code0 | 0 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code1_column0_mv | 148.17 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code1_column1_mv | 148.07 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code1_column2_mv | 148.17 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code1_column3_mv | 148.07 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code1_column4_mv | 148.17 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code1_column5_mv | 148.07 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code1_column6_mv | 148.17 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code1_column7_mv | 148.07 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code1_mv | 148.07 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_test_split_code1_mv | 253.74 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_reference_code1_mv | 293.26 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_trim_ok_code1 | 0 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code2_column0_mv | 205.01 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code2_column1_mv | 204.89 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code2_column2_mv | 205.01 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code2_column3_mv | 204.89 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code2_column4_mv | 205.01 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code2_column5_mv | 204.89 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code2_column6_mv | 205.01 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code2_column7_mv | 204.89 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code2_mv | 204.89 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_test_split_code2_mv | 311.83 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_reference_code2_mv | 293.28 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_trim_ok_code2 | 0 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code3_column0_mv | 243.56 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code3_column1_mv | 243.43 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code3_column2_mv | 243.56 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code3_column3_mv | 243.43 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code3_column4_mv | 243.56 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code3_column5_mv | 243.43 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code3_column6_mv | 243.56 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code3_column7_mv | 243.43 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code3_mv | 243.43 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_test_split_code3_mv | 349.19 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_reference_code3_mv | 293.32 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_trim_ok_code3 | 0 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code4_column0_mv | 310.60 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code4_column1_mv | 310.46 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code4_column2_mv | 310.60 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code4_column3_mv | 310.46 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code4_column4_mv | 310.60 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code4_column5_mv | 310.46 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code4_column6_mv | 310.60 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code4_column7_mv | 310.46 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code4_mv | 310.46 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_test_split_code4_mv | 412.99 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_reference_code4_mv | 293.34 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_trim_ok_code4 | 1 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code5_column0_mv | 348.56 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code5_column1_mv | 348.43 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code5_column2_mv | 348.56 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code5_column3_mv | 348.43 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code5_column4_mv | 348.56 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code5_column5_mv | 348.43 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code5_column6_mv | 348.56 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code5_column7_mv | 348.43 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code5_mv | 348.43 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_test_split_code5_mv | 448.74 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_reference_code5_mv | 293.24 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_trim_ok_code5 | 1 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code6_column0_mv | 397.55 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code6_column1_mv | 397.42 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code6_column2_mv | 397.55 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code6_column3_mv | 397.42 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code6_column4_mv | 397.55 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code6_column5_mv | 397.42 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code6_column6_mv | 397.55 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code6_column7_mv | 397.42 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code6_mv | 397.42 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_test_split_code6_mv | 494.61 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_reference_code6_mv | 293.28 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_trim_ok_code6 | 1 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code7_column0_mv | 431.76 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code7_column1_mv | 431.62 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code7_column2_mv | 431.76 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code7_column3_mv | 431.62 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code7_column4_mv | 431.76 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code7_column5_mv | 431.62 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code7_column6_mv | 431.76 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code7_column7_mv | 431.62 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code7_mv | 431.62 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_test_split_code7_mv | 525.98 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_reference_code7_mv | 293.23 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_trim_ok_code7 | 1 | printed, no row |
| 4 | fs_hot_high_supply | trim | target_mv | 194.15 | printed, no row |
| 4 | fs_hot_high_supply | trim | split_code | 2 | printed, no row |
| 4 | fs_hot_high_supply | trim | split_trim_failed | 0 | printed, no row |
| 4 | fs_hot_high_supply | trim | code | 4 | trim_window met on the schematic, 4 code (at least 2, at most 5); trim_code_processes met on the schematic, 4 code (at least 1, at most 5) |
| 4 | fs_hot_high_supply | trim | trim_failed | 0 | trim_failed met on the schematic, 0 dies (at most 0) |
| 4 | fs_hot_high_supply | trim | read_failed | 0 | printed, no row |
| 4 | fs_hot_high_supply | trim | rows_read | 2 | printed, no row |
| 4 | fs_hot_high_supply | trim | split_mv | 246.13 | split_stretch met on the schematic, 246.13 mV (at least 150); split_hot_low_supply met on the schematic, 246.13 mV (at least 120) |
| 4 | fs_hot_high_supply | trim | access_ns | 0.7814 | access met on the schematic, 0.7814 ns (at most 4); access_stretch met on the schematic, 0.7814 ns (at most 3) |
| 4 | fs_hot_high_supply | trim | lead_ps | 149.0 | printed, no row |
| 4 | fs_hot_high_supply | trim | replica_ps | 108.0 | printed, no row |
| 4 | fs_hot_high_supply | trim | fixed_ps | 93.8 | printed, no row |
| 4 | fs_hot_high_supply | trim | window_ps | 52.9 | printed, no row |
| 4 | fs_hot_high_supply | trim | least_window_ps | 52.7 | printed, no row |
| 11 | fs_hot_high_supply | write | t_wordline | 2.3808e-09 | printed, no row |
| 11 | fs_hot_high_supply | write | t_rise | 2.4499e-09 | printed, no row |
| 11 | fs_hot_high_supply | write | t_fall | 2.4499e-09 | printed, no row |
| 11 | fs_hot_high_supply | write | write_ns | 0.069158 | write_time met on the schematic, 0.0691579 ns (at most 1) |
| 11 | fs_hot_high_supply | write | t_wordline_off | 7.4547e-09 | printed, no row |
| 11 | fs_hot_high_supply | write | t_precharge_on | 7.8809e-09 | printed, no row |
| 11 | fs_hot_high_supply | write | precharge_margin_ns | 0.42618 | printed, no row |
| 18 | fs_hot_high_supply | snm | read_snm_mv | 467 | read_snm met on the schematic, 467 mV (at least 150) |
| 25 | fs_hot_high_supply | offset | offset_mv | -8.6426 to 13.623, sigma 10.2 | sa_offset met on the schematic, 10.18038 mV (at most 12), sigma of 5 samples |
| 25 | fs_hot_high_supply | offset | bitline_drop_mv | 352.05 to 353.9, sigma 0.718 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code0_column0_mv | 234.37 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code0_column1_mv | 234.55 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code0_column2_mv | 234.37 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code0_column3_mv | 234.55 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code0_column4_mv | 234.37 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code0_column5_mv | 234.55 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code0_column6_mv | 234.37 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code0_column7_mv | 234.55 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code0_mv | 234.37 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_test_split_code0_mv | 378.62 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_reference_code0_mv | 285.45 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_trim_ok_code0 | 0 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code1_column0_mv | 288.00 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code1_column1_mv | 288.19 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code1_column2_mv | 288.00 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code1_column3_mv | 288.19 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code1_column4_mv | 288.00 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code1_column5_mv | 288.19 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code1_column6_mv | 288.00 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code1_column7_mv | 288.19 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code1_mv | 288.00 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_test_split_code1_mv | 435.98 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_reference_code1_mv | 285.46 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_trim_ok_code1 | 0 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code2_column0_mv | 363.56 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code2_column1_mv | 363.76 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code2_column2_mv | 363.56 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code2_column3_mv | 363.76 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code2_column4_mv | 363.56 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code2_column5_mv | 363.76 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code2_column6_mv | 363.56 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code2_column7_mv | 363.76 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code2_mv | 363.56 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_test_split_code2_mv | 511.39 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_reference_code2_mv | 285.44 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_trim_ok_code2 | 1 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code3_column0_mv | 414.14 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code3_column1_mv | 414.35 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code3_column2_mv | 414.14 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code3_column3_mv | 414.35 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code3_column4_mv | 414.14 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code3_column5_mv | 414.35 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code3_column6_mv | 414.14 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code3_column7_mv | 414.35 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code3_mv | 414.14 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_test_split_code3_mv | 560.20 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_reference_code3_mv | 285.46 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_trim_ok_code3 | 1 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code4_column0_mv | 497.93 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code4_column1_mv | 498.14 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code4_column2_mv | 497.93 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code4_column3_mv | 498.14 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code4_column4_mv | 497.93 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code4_column5_mv | 498.14 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code4_column6_mv | 497.93 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code4_column7_mv | 498.14 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code4_mv | 497.93 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_test_split_code4_mv | 638.41 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_reference_code4_mv | 285.42 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_trim_ok_code4 | 1 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code5_column0_mv | 548.46 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code5_column1_mv | 548.67 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code5_column2_mv | 548.46 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code5_column3_mv | 548.67 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code5_column4_mv | 548.46 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code5_column5_mv | 548.67 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code5_column6_mv | 548.46 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code5_column7_mv | 548.67 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code5_mv | 548.46 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_test_split_code5_mv | 684.38 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_reference_code5_mv | 285.42 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_trim_ok_code5 | 1 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code6_column0_mv | 609.49 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code6_column1_mv | 609.70 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code6_column2_mv | 609.49 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code6_column3_mv | 609.70 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code6_column4_mv | 609.49 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code6_column5_mv | 609.70 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code6_column6_mv | 609.49 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code6_column7_mv | 609.70 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code6_mv | 609.49 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_test_split_code6_mv | 739.75 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_reference_code6_mv | 285.43 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_trim_ok_code6 | 1 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code7_column0_mv | 653.49 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code7_column1_mv | 653.70 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code7_column2_mv | 653.49 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code7_column3_mv | 653.70 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code7_column4_mv | 653.49 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code7_column5_mv | 653.70 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code7_column6_mv | 653.49 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code7_column7_mv | 653.70 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code7_mv | 653.49 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_test_split_code7_mv | 779.55 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_reference_code7_mv | 285.45 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_trim_ok_code7 | 1 | printed, no row |
| 5 | sf_cold_low_supply | trim | target_mv | 194.15 | printed, no row |
| 5 | sf_cold_low_supply | trim | split_code | 0 | printed, no row |
| 5 | sf_cold_low_supply | trim | split_trim_failed | 0 | printed, no row |
| 5 | sf_cold_low_supply | trim | code | 2 | trim_window met on the schematic, 2 code (at least 2, at most 5); trim_code_processes met on the schematic, 2 code (at least 1, at most 5) |
| 5 | sf_cold_low_supply | trim | trim_failed | 0 | trim_failed met on the schematic, 0 dies (at most 0) |
| 5 | sf_cold_low_supply | trim | read_failed | 0 | printed, no row |
| 5 | sf_cold_low_supply | trim | rows_read | 2 | printed, no row |
| 5 | sf_cold_low_supply | trim | split_mv | 480.42 | split_stretch met on the schematic, 480.42 mV (at least 150); split_hot_low_supply met on the schematic, 480.42 mV (at least 120) |
| 5 | sf_cold_low_supply | trim | access_ns | 1.0976 | access met on the schematic, 1.0976 ns (at most 4); access_stretch met on the schematic, 1.0976 ns (at most 3) |
| 5 | sf_cold_low_supply | trim | lead_ps | 192.3 | printed, no row |
| 5 | sf_cold_low_supply | trim | replica_ps | 124.2 | printed, no row |
| 5 | sf_cold_low_supply | trim | fixed_ps | 150.6 | printed, no row |
| 5 | sf_cold_low_supply | trim | window_ps | 82.6 | printed, no row |
| 5 | sf_cold_low_supply | trim | least_window_ps | 82.2 | printed, no row |
| 12 | sf_cold_low_supply | write | t_wordline | 2.5032e-09 | printed, no row |
| 12 | sf_cold_low_supply | write | t_rise | 2.5575e-09 | printed, no row |
| 12 | sf_cold_low_supply | write | t_fall | 2.5575e-09 | printed, no row |
| 12 | sf_cold_low_supply | write | write_ns | 0.054238 | write_time met on the schematic, 0.0542379 ns (at most 1) |
| 12 | sf_cold_low_supply | write | t_wordline_off | 7.7512e-09 | printed, no row |
| 12 | sf_cold_low_supply | write | t_precharge_on | 8.4936e-09 | printed, no row |
| 12 | sf_cold_low_supply | write | precharge_margin_ns | 0.74238 | printed, no row |
| 19 | sf_cold_low_supply | snm | read_snm_mv | 336.2 | read_snm met on the schematic, 336.2 mV (at least 150) |
| 26 | sf_cold_low_supply | offset | offset_mv | -7.7637 to 9.8145, sigma 8.18 | sa_offset met on the schematic, 8.175355 mV (at most 12), sigma of 5 samples |
| 26 | sf_cold_low_supply | offset | bitline_drop_mv | 255.45 to 257.54, sigma 0.825 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code0_column0_mv | 152.84 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code0_column1_mv | 152.74 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code0_column2_mv | 152.84 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code0_column3_mv | 152.74 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code0_column4_mv | 152.84 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code0_column5_mv | 152.74 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code0_column6_mv | 152.84 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code0_column7_mv | 152.74 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code0_mv | 152.74 | printed, no row |
| 6 | slow_low_passives | trim | search_test_split_code0_mv | 264.48 | printed, no row |
| 6 | slow_low_passives | trim | search_reference_code0_mv | 286.82 | printed, no row |
| 6 | slow_low_passives | trim | search_trim_ok_code0 | 0 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code1_column0_mv | 189.26 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code1_column1_mv | 189.15 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code1_column2_mv | 189.26 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code1_column3_mv | 189.15 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code1_column4_mv | 189.26 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code1_column5_mv | 189.15 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code1_column6_mv | 189.26 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code1_column7_mv | 189.15 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code1_mv | 189.15 | printed, no row |
| 6 | slow_low_passives | trim | search_test_split_code1_mv | 302.21 | printed, no row |
| 6 | slow_low_passives | trim | search_reference_code1_mv | 286.82 | printed, no row |
| 6 | slow_low_passives | trim | search_trim_ok_code1 | 0 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code2_column0_mv | 243.75 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code2_column1_mv | 243.63 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code2_column2_mv | 243.75 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code2_column3_mv | 243.63 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code2_column4_mv | 243.75 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code2_column5_mv | 243.63 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code2_column6_mv | 243.75 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code2_column7_mv | 243.63 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code2_mv | 243.63 | printed, no row |
| 6 | slow_low_passives | trim | search_test_split_code2_mv | 355.94 | printed, no row |
| 6 | slow_low_passives | trim | search_reference_code2_mv | 286.82 | printed, no row |
| 6 | slow_low_passives | trim | search_trim_ok_code2 | 0 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code3_column0_mv | 277.99 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code3_column1_mv | 277.86 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code3_column2_mv | 277.99 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code3_column3_mv | 277.86 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code3_column4_mv | 277.99 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code3_column5_mv | 277.86 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code3_column6_mv | 277.99 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code3_column7_mv | 277.86 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code3_mv | 277.86 | printed, no row |
| 6 | slow_low_passives | trim | search_test_split_code3_mv | 389.25 | printed, no row |
| 6 | slow_low_passives | trim | search_reference_code3_mv | 286.78 | printed, no row |
| 6 | slow_low_passives | trim | search_trim_ok_code3 | 0 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code4_column0_mv | 341.02 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code4_column1_mv | 340.88 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code4_column2_mv | 341.02 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code4_column3_mv | 340.88 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code4_column4_mv | 341.02 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code4_column5_mv | 340.88 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code4_column6_mv | 341.02 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code4_column7_mv | 340.88 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code4_mv | 340.88 | printed, no row |
| 6 | slow_low_passives | trim | search_test_split_code4_mv | 448.14 | printed, no row |
| 6 | slow_low_passives | trim | search_reference_code4_mv | 286.82 | printed, no row |
| 6 | slow_low_passives | trim | search_trim_ok_code4 | 1 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code5_column0_mv | 375.62 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code5_column1_mv | 375.49 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code5_column2_mv | 375.62 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code5_column3_mv | 375.49 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code5_column4_mv | 375.62 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code5_column5_mv | 375.49 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code5_column6_mv | 375.62 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code5_column7_mv | 375.49 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code5_mv | 375.49 | printed, no row |
| 6 | slow_low_passives | trim | search_test_split_code5_mv | 479.79 | printed, no row |
| 6 | slow_low_passives | trim | search_reference_code5_mv | 286.81 | printed, no row |
| 6 | slow_low_passives | trim | search_trim_ok_code5 | 1 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code6_column0_mv | 418.85 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code6_column1_mv | 418.71 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code6_column2_mv | 418.85 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code6_column3_mv | 418.71 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code6_column4_mv | 418.85 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code6_column5_mv | 418.71 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code6_column6_mv | 418.85 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code6_column7_mv | 418.71 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code6_mv | 418.71 | printed, no row |
| 6 | slow_low_passives | trim | search_test_split_code6_mv | 519.56 | printed, no row |
| 6 | slow_low_passives | trim | search_reference_code6_mv | 286.82 | printed, no row |
| 6 | slow_low_passives | trim | search_trim_ok_code6 | 1 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code7_column0_mv | 449.48 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code7_column1_mv | 449.34 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code7_column2_mv | 449.48 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code7_column3_mv | 449.34 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code7_column4_mv | 449.48 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code7_column5_mv | 449.34 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code7_column6_mv | 449.48 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code7_column7_mv | 449.34 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code7_mv | 449.34 | printed, no row |
| 6 | slow_low_passives | trim | search_test_split_code7_mv | 547.41 | printed, no row |
| 6 | slow_low_passives | trim | search_reference_code7_mv | 286.81 | printed, no row |
| 6 | slow_low_passives | trim | search_trim_ok_code7 | 1 | printed, no row |
| 6 | slow_low_passives | trim | target_mv | 194.15 | printed, no row |
| 6 | slow_low_passives | trim | split_code | 2 | printed, no row |
| 6 | slow_low_passives | trim | split_trim_failed | 0 | printed, no row |
| 6 | slow_low_passives | trim | code | 4 | trim_window met on the schematic, 4 code (at least 2, at most 5); trim_code_processes met on the schematic, 4 code (at least 1, at most 5) |
| 6 | slow_low_passives | trim | trim_failed | 0 | trim_failed met on the schematic, 0 dies (at most 0) |
| 6 | slow_low_passives | trim | read_failed | 0 | printed, no row |
| 6 | slow_low_passives | trim | rows_read | 2 | printed, no row |
| 6 | slow_low_passives | trim | split_mv | 410.17 | split_stretch met on the schematic, 410.17 mV (at least 150); split_hot_low_supply met on the schematic, 410.17 mV (at least 120) |
| 6 | slow_low_passives | trim | access_ns | 1.2750 | access met on the schematic, 1.275 ns (at most 4); access_stretch met on the schematic, 1.275 ns (at most 3) |
| 6 | slow_low_passives | trim | lead_ps | 227.7 | printed, no row |
| 6 | slow_low_passives | trim | replica_ps | 180.2 | printed, no row |
| 6 | slow_low_passives | trim | fixed_ps | 159.2 | printed, no row |
| 6 | slow_low_passives | trim | window_ps | 111.6 | printed, no row |
| 6 | slow_low_passives | trim | least_window_ps | 111.6 | printed, no row |
| 13 | slow_low_passives | write | t_wordline | 2.583e-09 | printed, no row |
| 13 | slow_low_passives | write | t_rise | 2.6648e-09 | printed, no row |
| 13 | slow_low_passives | write | t_fall | 2.6648e-09 | printed, no row |
| 13 | slow_low_passives | write | write_ns | 0.081786 | write_time met on the schematic, 0.0817856 ns (at most 1) |
| 13 | slow_low_passives | write | t_wordline_off | 7.7983e-09 | printed, no row |
| 13 | slow_low_passives | write | t_precharge_on | 8.5765e-09 | printed, no row |
| 13 | slow_low_passives | write | precharge_margin_ns | 0.77828 | printed, no row |
| 20 | slow_low_passives | snm | read_snm_mv | 419 | read_snm met on the schematic, 419 mV (at least 150) |
| 27 | slow_low_passives | offset | offset_mv | -8.0566 to 9.5215, sigma 8.22 | sa_offset met on the schematic, 8.22246 mV (at most 12), sigma of 5 samples |
| 27 | slow_low_passives | offset | bitline_drop_mv | 242.67 to 245.13, sigma 0.937 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code0_column0_mv | 165.63 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code0_column1_mv | 165.79 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code0_column2_mv | 165.63 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code0_column3_mv | 165.79 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code0_column4_mv | 165.63 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code0_column5_mv | 165.79 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code0_column6_mv | 165.63 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code0_column7_mv | 165.79 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code0_mv | 165.63 | printed, no row |
| 7 | fast_high_passives | trim | search_test_split_code0_mv | 294.89 | printed, no row |
| 7 | fast_high_passives | trim | search_reference_code0_mv | 292.48 | printed, no row |
| 7 | fast_high_passives | trim | search_trim_ok_code0 | 0 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code1_column0_mv | 221.78 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code1_column1_mv | 221.96 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code1_column2_mv | 221.78 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code1_column3_mv | 221.96 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code1_column4_mv | 221.78 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code1_column5_mv | 221.96 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code1_column6_mv | 221.78 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code1_column7_mv | 221.96 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code1_mv | 221.78 | printed, no row |
| 7 | fast_high_passives | trim | search_test_split_code1_mv | 352.69 | printed, no row |
| 7 | fast_high_passives | trim | search_reference_code1_mv | 292.45 | printed, no row |
| 7 | fast_high_passives | trim | search_trim_ok_code1 | 0 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code2_column0_mv | 291.33 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code2_column1_mv | 291.53 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code2_column2_mv | 291.33 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code2_column3_mv | 291.53 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code2_column4_mv | 291.33 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code2_column5_mv | 291.53 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code2_column6_mv | 291.33 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code2_column7_mv | 291.53 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code2_mv | 291.33 | printed, no row |
| 7 | fast_high_passives | trim | search_test_split_code2_mv | 429.57 | printed, no row |
| 7 | fast_high_passives | trim | search_reference_code2_mv | 292.50 | printed, no row |
| 7 | fast_high_passives | trim | search_trim_ok_code2 | 0 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code3_column0_mv | 346.28 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code3_column1_mv | 346.49 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code3_column2_mv | 346.28 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code3_column3_mv | 346.49 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code3_column4_mv | 346.28 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code3_column5_mv | 346.49 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code3_column6_mv | 346.28 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code3_column7_mv | 346.49 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code3_mv | 346.28 | printed, no row |
| 7 | fast_high_passives | trim | search_test_split_code3_mv | 483.54 | printed, no row |
| 7 | fast_high_passives | trim | search_reference_code3_mv | 292.51 | printed, no row |
| 7 | fast_high_passives | trim | search_trim_ok_code3 | 1 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code4_column0_mv | 431.76 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code4_column1_mv | 431.97 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code4_column2_mv | 431.76 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code4_column3_mv | 431.97 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code4_column4_mv | 431.76 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code4_column5_mv | 431.97 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code4_column6_mv | 431.76 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code4_column7_mv | 431.97 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code4_mv | 431.76 | printed, no row |
| 7 | fast_high_passives | trim | search_test_split_code4_mv | 565.56 | printed, no row |
| 7 | fast_high_passives | trim | search_reference_code4_mv | 292.48 | printed, no row |
| 7 | fast_high_passives | trim | search_trim_ok_code4 | 1 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code5_column0_mv | 484.23 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code5_column1_mv | 484.44 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code5_column2_mv | 484.23 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code5_column3_mv | 484.44 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code5_column4_mv | 484.23 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code5_column5_mv | 484.44 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code5_column6_mv | 484.23 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code5_column7_mv | 484.44 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code5_mv | 484.23 | printed, no row |
| 7 | fast_high_passives | trim | search_test_split_code5_mv | 614.50 | printed, no row |
| 7 | fast_high_passives | trim | search_reference_code5_mv | 292.39 | printed, no row |
| 7 | fast_high_passives | trim | search_trim_ok_code5 | 1 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code6_column0_mv | 549.00 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code6_column1_mv | 549.21 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code6_column2_mv | 549.00 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code6_column3_mv | 549.21 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code6_column4_mv | 549.00 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code6_column5_mv | 549.21 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code6_column6_mv | 549.00 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code6_column7_mv | 549.21 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code6_mv | 549.00 | printed, no row |
| 7 | fast_high_passives | trim | search_test_split_code6_mv | 675.29 | printed, no row |
| 7 | fast_high_passives | trim | search_reference_code6_mv | 292.39 | printed, no row |
| 7 | fast_high_passives | trim | search_trim_ok_code6 | 1 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code7_column0_mv | 597.36 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code7_column1_mv | 597.56 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code7_column2_mv | 597.36 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code7_column3_mv | 597.56 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code7_column4_mv | 597.36 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code7_column5_mv | 597.56 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code7_column6_mv | 597.36 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code7_column7_mv | 597.56 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code7_mv | 597.36 | printed, no row |
| 7 | fast_high_passives | trim | search_test_split_code7_mv | 719.62 | printed, no row |
| 7 | fast_high_passives | trim | search_reference_code7_mv | 292.51 | printed, no row |
| 7 | fast_high_passives | trim | search_trim_ok_code7 | 1 | printed, no row |
| 7 | fast_high_passives | trim | target_mv | 194.15 | printed, no row |
| 7 | fast_high_passives | trim | split_code | 1 | printed, no row |
| 7 | fast_high_passives | trim | split_trim_failed | 0 | printed, no row |
| 7 | fast_high_passives | trim | code | 3 | trim_window met on the schematic, 3 code (at least 2, at most 5); trim_code_processes met on the schematic, 3 code (at least 1, at most 5) |
| 7 | fast_high_passives | trim | trim_failed | 0 | trim_failed met on the schematic, 0 dies (at most 0) |
| 7 | fast_high_passives | trim | read_failed | 0 | printed, no row |
| 7 | fast_high_passives | trim | rows_read | 2 | printed, no row |
| 7 | fast_high_passives | trim | split_mv | 267.66 | split_stretch met on the schematic, 267.66 mV (at least 150); split_hot_low_supply met on the schematic, 267.66 mV (at least 120) |
| 7 | fast_high_passives | trim | access_ns | 0.6613 | access met on the schematic, 0.6613 ns (at most 4); access_stretch met on the schematic, 0.6613 ns (at most 3) |
| 7 | fast_high_passives | trim | lead_ps | 127.7 | printed, no row |
| 7 | fast_high_passives | trim | replica_ps | 79.2 | printed, no row |
| 7 | fast_high_passives | trim | fixed_ps | 87.4 | printed, no row |
| 7 | fast_high_passives | trim | window_ps | 38.9 | printed, no row |
| 7 | fast_high_passives | trim | least_window_ps | 38.8 | printed, no row |
| 14 | fast_high_passives | write | t_wordline | 2.3301e-09 | printed, no row |
| 14 | fast_high_passives | write | t_rise | 2.3757e-09 | printed, no row |
| 14 | fast_high_passives | write | t_fall | 2.3757e-09 | printed, no row |
| 14 | fast_high_passives | write | write_ns | 0.045535 | write_time met on the schematic, 0.045535 ns (at most 1) |
| 14 | fast_high_passives | write | t_wordline_off | 7.403e-09 | printed, no row |
| 14 | fast_high_passives | write | t_precharge_on | 7.7783e-09 | printed, no row |
| 14 | fast_high_passives | write | precharge_margin_ns | 0.37528 | printed, no row |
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
