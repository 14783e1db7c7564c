# Crossings

sram16x8 is signed off at five corners, which pair each process with one end of the supply and temperature ranges. Before those corners count as closed, the shortest bench of each block runs once, outside CI, at the crossings that the specification's ranges also allow. `make crossings` runs them with `benches/crossings.py` and writes this file.

## What the crossings show

| Crossing | Rows missed | Split of the trim read (mV) | Least window, WL to SAE (ps) |
|---|---|---|---|
| fast_hot_low_supply | none | 422.21 | 78.8 |
| slow_hot_low_supply | none | 424.53 | 133.7 |
| fast_cold_high_supply | none | 743.09 | 69.2 |
| fs_hot_high_supply | none | 482.43 | 86.8 |
| sf_cold_low_supply | none | 794.35 | 119.5 |
| slow_low_passives | none | 678.86 | 163.6 |
| fast_high_passives | none | 520.03 | 64.4 |

Since the crossings were last run, the replica wordline enable's pull-down stack was narrowed from 1.68 to 0.7 um, so RWL leads the row wordline by less and the window from the row wordline to SAE holds most of the replica term, and the test column's reference node took the load of two and a half data columns in place of one, so that TRIM_OK asks for the larger split. The ratio bench now runs at every crossing too. Each crossing reads one die without mismatch. The dies with mismatch at fast_hot_low_supply, and at tt with the same supply and temperature, are read in CI by the rows split_hot_low_supply_dies and split_hot_low_supply_dies_tt, and CI runs split_tracking at every crossing of the supply and temperature ranges on tt, ss and ff (split_tracking_crossings).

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

The runs were made on commit c76e888 with uncommitted changes. The offset bench runs 5 mismatch samples, and the trim bench runs one die without mismatch, which searches its code at 1.8 V and 27 C and then reads at the crossing. A verdict is that of the specification's row for the figure, judged here at the crossing. The split row needs five dies, so on this one die split_mv is judged by the 150 mV stretch row and by the 120 mV row of the hot low-supply crossing's die without mismatch.

| Run | Crossing | Bench | Figure | Value | Verdict |
|---|---|---|---|---|---|
| 1 | fast_hot_low_supply | trim | search_split_code0_column0_mv | 406.73 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code0_column1_mv | 406.93 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code0_column2_mv | 406.73 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code0_column3_mv | 406.93 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code0_column4_mv | 406.73 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code0_column5_mv | 406.93 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code0_column6_mv | 406.73 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code0_column7_mv | 406.93 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code0_mv | 406.73 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_test_split_code0_mv | 531.14 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_reference_code0_mv | 463.37 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_trim_ok_code0 | 0 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code1_column0_mv | 448.67 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code1_column1_mv | 448.87 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code1_column2_mv | 448.67 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code1_column3_mv | 448.87 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code1_column4_mv | 448.67 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code1_column5_mv | 448.87 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code1_column6_mv | 448.67 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code1_column7_mv | 448.87 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code1_mv | 448.67 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_test_split_code1_mv | 567.04 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_reference_code1_mv | 463.40 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_trim_ok_code1 | 0 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code2_column0_mv | 506.78 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code2_column1_mv | 506.99 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code2_column2_mv | 506.78 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code2_column3_mv | 506.99 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code2_column4_mv | 506.78 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code2_column5_mv | 506.99 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code2_column6_mv | 506.78 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code2_column7_mv | 506.99 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code2_mv | 506.78 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_test_split_code2_mv | 619.88 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_reference_code2_mv | 463.37 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_trim_ok_code2 | 0 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code3_column0_mv | 531.52 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code3_column1_mv | 531.73 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code3_column2_mv | 531.52 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code3_column3_mv | 531.73 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code3_column4_mv | 531.52 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code3_column5_mv | 531.73 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code3_column6_mv | 531.52 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code3_column7_mv | 531.73 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code3_mv | 531.52 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_test_split_code3_mv | 650.21 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_reference_code3_mv | 463.40 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_trim_ok_code3 | 0 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code4_column0_mv | 593.16 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code4_column1_mv | 593.37 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code4_column2_mv | 593.16 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code4_column3_mv | 593.37 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code4_column4_mv | 593.16 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code4_column5_mv | 593.37 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code4_column6_mv | 593.16 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code4_column7_mv | 593.37 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code4_mv | 593.16 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_test_split_code4_mv | 707.11 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_reference_code4_mv | 463.34 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_trim_ok_code4 | 1 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code5_column0_mv | 624.18 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code5_column1_mv | 624.38 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code5_column2_mv | 624.18 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code5_column3_mv | 624.38 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code5_column4_mv | 624.18 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code5_column5_mv | 624.38 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code5_column6_mv | 624.18 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code5_column7_mv | 624.38 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code5_mv | 624.18 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_test_split_code5_mv | 736.40 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_reference_code5_mv | 463.35 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_trim_ok_code5 | 1 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code6_column0_mv | 664.00 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code6_column1_mv | 664.21 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code6_column2_mv | 664.00 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code6_column3_mv | 664.21 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code6_column4_mv | 664.00 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code6_column5_mv | 664.21 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code6_column6_mv | 664.00 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code6_column7_mv | 664.21 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code6_mv | 664.00 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_test_split_code6_mv | 774.32 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_reference_code6_mv | 463.34 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_trim_ok_code6 | 1 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code7_column0_mv | 691.70 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code7_column1_mv | 691.90 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code7_column2_mv | 691.70 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code7_column3_mv | 691.90 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code7_column4_mv | 691.70 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code7_column5_mv | 691.90 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code7_column6_mv | 691.70 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code7_column7_mv | 691.90 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code7_mv | 691.70 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_test_split_code7_mv | 800.47 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_reference_code7_mv | 463.34 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_trim_ok_code7 | 1 | printed, no row |
| 1 | fast_hot_low_supply | trim | target_mv | 210.29 | printed, no row |
| 1 | fast_hot_low_supply | trim | split_code | 0 | printed, no row |
| 1 | fast_hot_low_supply | trim | split_trim_failed | 0 | printed, no row |
| 1 | fast_hot_low_supply | trim | code | 4 | trim_window met on the schematic, 4 code (at least 2, at most 5); trim_code_processes met on the schematic, 4 code (at least 1, at most 5) |
| 1 | fast_hot_low_supply | trim | trim_failed | 0 | trim_failed met on the schematic, 0 dies (at most 0) |
| 1 | fast_hot_low_supply | trim | read_failed | 0 | printed, no row |
| 1 | fast_hot_low_supply | trim | rows_read | 16 | printed, no row |
| 1 | fast_hot_low_supply | trim | split_mv | 422.21 | split_stretch met on the schematic, 422.21 mV (at least 150); split_hot_low_supply met on the schematic, 422.21 mV (at least 120); split_hot_low_supply_tt met on the schematic, 422.21 mV (at least 120) |
| 1 | fast_hot_low_supply | trim | access_ns | 0.9045 | access met on the schematic, 0.9045 ns (at most 4); access_stretch met on the schematic, 0.9045 ns (at most 3) |
| 1 | fast_hot_low_supply | trim | lead_ps | 137.0 | printed, no row |
| 1 | fast_hot_low_supply | trim | replica_ps | 105.4 | printed, no row |
| 1 | fast_hot_low_supply | trim | fixed_ps | 111.1 | printed, no row |
| 1 | fast_hot_low_supply | trim | window_ps | 79.6 | printed, no row |
| 1 | fast_hot_low_supply | trim | least_window_ps | 78.8 | printed, no row |
| 8 | fast_hot_low_supply | ratio | split_typical_mv | 583.16 | printed, no row |
| 8 | fast_hot_low_supply | ratio | split_fixed_code_mv | 372.76 | printed, no row |
| 8 | fast_hot_low_supply | ratio | split_ratio | 0.6392 | split_tracking met on the schematic, 0.6392 x (at least 0.6, at most 1.8); split_tracking_crossings met on the schematic, 0.6392 x (at least 0.6, at most 1.8) |
| 8 | fast_hot_low_supply | ratio | split_search_mv | 525.17 | printed, no row |
| 8 | fast_hot_low_supply | ratio | split_ratio_supply_temp | 0.7098 | printed, no row |
| 15 | fast_hot_low_supply | write | t_wordline | 2.4316e-09 | printed, no row |
| 15 | fast_hot_low_supply | write | t_rise | 2.4894e-09 | printed, no row |
| 15 | fast_hot_low_supply | write | t_fall | 2.4894e-09 | printed, no row |
| 15 | fast_hot_low_supply | write | write_ns | 0.057851 | write_time met on the schematic, 0.0578512 ns (at most 1) |
| 15 | fast_hot_low_supply | write | t_wordline_off | 7.5179e-09 | printed, no row |
| 15 | fast_hot_low_supply | write | t_precharge_on | 8.0412e-09 | printed, no row |
| 15 | fast_hot_low_supply | write | precharge_margin_ns | 0.52326 | printed, no row |
| 22 | fast_hot_low_supply | snm | read_snm_mv | 343.7 | read_snm met on the schematic, 343.7 mV (at least 150) |
| 29 | fast_hot_low_supply | offset | offset_mv | -8.0566 to 11.279, sigma 8.32 | sa_offset met on the schematic, 8.323617 mV (at most 12), sigma of 5 samples |
| 29 | fast_hot_low_supply | offset | bitline_drop_mv | 274.09 to 276.98, sigma 1.25 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code0_column0_mv | 427.95 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code0_column1_mv | 427.82 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code0_column2_mv | 427.95 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code0_column3_mv | 427.82 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code0_column4_mv | 427.95 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code0_column5_mv | 427.82 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code0_column6_mv | 427.95 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code0_column7_mv | 427.82 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code0_mv | 427.82 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_test_split_code0_mv | 519.18 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_reference_code0_mv | 462.25 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_trim_ok_code0 | 0 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code1_column0_mv | 492.98 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code1_column1_mv | 492.84 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code1_column2_mv | 492.98 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code1_column3_mv | 492.84 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code1_column4_mv | 492.98 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code1_column5_mv | 492.84 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code1_column6_mv | 492.98 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code1_column7_mv | 492.84 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code1_mv | 492.84 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_test_split_code1_mv | 578.39 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_reference_code1_mv | 462.23 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_trim_ok_code1 | 0 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code2_column0_mv | 578.61 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code2_column1_mv | 578.48 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code2_column2_mv | 578.61 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code2_column3_mv | 578.48 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code2_column4_mv | 578.61 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code2_column5_mv | 578.48 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code2_column6_mv | 578.61 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code2_column7_mv | 578.48 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code2_mv | 578.48 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_test_split_code2_mv | 656.41 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_reference_code2_mv | 462.24 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_trim_ok_code2 | 1 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code3_column0_mv | 635.75 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code3_column1_mv | 635.62 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code3_column2_mv | 635.75 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code3_column3_mv | 635.62 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code3_column4_mv | 635.75 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code3_column5_mv | 635.62 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code3_column6_mv | 635.75 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code3_column7_mv | 635.62 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code3_mv | 635.62 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_test_split_code3_mv | 709.05 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_reference_code3_mv | 462.24 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_trim_ok_code3 | 1 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code4_column0_mv | 725.65 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code4_column1_mv | 725.53 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code4_column2_mv | 725.65 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code4_column3_mv | 725.53 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code4_column4_mv | 725.65 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code4_column5_mv | 725.53 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code4_column6_mv | 725.65 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code4_column7_mv | 725.53 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code4_mv | 725.53 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_test_split_code4_mv | 791.53 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_reference_code4_mv | 462.22 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_trim_ok_code4 | 1 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code5_column0_mv | 777.84 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code5_column1_mv | 777.72 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code5_column2_mv | 777.84 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code5_column3_mv | 777.72 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code5_column4_mv | 777.84 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code5_column5_mv | 777.72 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code5_column6_mv | 777.84 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code5_column7_mv | 777.72 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code5_mv | 777.72 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_test_split_code5_mv | 840.38 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_reference_code5_mv | 462.20 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_trim_ok_code5 | 1 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code6_column0_mv | 841.03 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code6_column1_mv | 840.91 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code6_column2_mv | 841.03 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code6_column3_mv | 840.91 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code6_column4_mv | 841.03 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code6_column5_mv | 840.91 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code6_column6_mv | 841.03 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code6_column7_mv | 840.91 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code6_mv | 840.91 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_test_split_code6_mv | 899.74 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_reference_code6_mv | 462.21 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_trim_ok_code6 | 1 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code7_column0_mv | 887.05 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code7_column1_mv | 886.94 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code7_column2_mv | 887.05 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code7_column3_mv | 886.94 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code7_column4_mv | 887.05 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code7_column5_mv | 886.94 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code7_column6_mv | 887.05 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code7_column7_mv | 886.94 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code7_mv | 886.94 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_test_split_code7_mv | 943.28 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_reference_code7_mv | 462.20 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_trim_ok_code7 | 1 | printed, no row |
| 2 | slow_hot_low_supply | trim | target_mv | 210.29 | printed, no row |
| 2 | slow_hot_low_supply | trim | split_code | 0 | printed, no row |
| 2 | slow_hot_low_supply | trim | split_trim_failed | 0 | printed, no row |
| 2 | slow_hot_low_supply | trim | code | 2 | trim_window met on the schematic, 2 code (at least 2, at most 5); trim_code_processes met on the schematic, 2 code (at least 1, at most 5) |
| 2 | slow_hot_low_supply | trim | trim_failed | 0 | trim_failed met on the schematic, 0 dies (at most 0) |
| 2 | slow_hot_low_supply | trim | read_failed | 0 | printed, no row |
| 2 | slow_hot_low_supply | trim | rows_read | 2 | printed, no row |
| 2 | slow_hot_low_supply | trim | split_mv | 424.53 | split_stretch met on the schematic, 424.53 mV (at least 150); split_hot_low_supply met on the schematic, 424.53 mV (at least 120); split_hot_low_supply_tt met on the schematic, 424.53 mV (at least 120) |
| 2 | slow_hot_low_supply | trim | access_ns | 1.2997 | access met on the schematic, 1.2997 ns (at most 4); access_stretch met on the schematic, 1.2997 ns (at most 3) |
| 2 | slow_hot_low_supply | trim | lead_ps | 180.6 | printed, no row |
| 2 | slow_hot_low_supply | trim | replica_ps | 169.8 | printed, no row |
| 2 | slow_hot_low_supply | trim | fixed_ps | 144.9 | printed, no row |
| 2 | slow_hot_low_supply | trim | window_ps | 134.2 | printed, no row |
| 2 | slow_hot_low_supply | trim | least_window_ps | 133.7 | printed, no row |
| 9 | slow_hot_low_supply | ratio | split_typical_mv | 583.16 | printed, no row |
| 9 | slow_hot_low_supply | ratio | split_fixed_code_mv | 470.73 | printed, no row |
| 9 | slow_hot_low_supply | ratio | split_ratio | 0.8072 | split_tracking met on the schematic, 0.8072 x (at least 0.6, at most 1.8); split_tracking_crossings met on the schematic, 0.8072 x (at least 0.6, at most 1.8) |
| 9 | slow_hot_low_supply | ratio | split_search_mv | 632.64 | printed, no row |
| 9 | slow_hot_low_supply | ratio | split_ratio_supply_temp | 0.7441 | printed, no row |
| 16 | slow_hot_low_supply | write | t_wordline | 2.5903e-09 | printed, no row |
| 16 | slow_hot_low_supply | write | t_rise | 2.6844e-09 | printed, no row |
| 16 | slow_hot_low_supply | write | t_fall | 2.6844e-09 | printed, no row |
| 16 | slow_hot_low_supply | write | write_ns | 0.094085 | write_time met on the schematic, 0.0940849 ns (at most 1) |
| 16 | slow_hot_low_supply | write | t_wordline_off | 7.7394e-09 | printed, no row |
| 16 | slow_hot_low_supply | write | t_precharge_on | 8.4749e-09 | printed, no row |
| 16 | slow_hot_low_supply | write | precharge_margin_ns | 0.73547 | printed, no row |
| 23 | slow_hot_low_supply | snm | read_snm_mv | 400.3 | read_snm met on the schematic, 400.3 mV (at least 150) |
| 30 | slow_hot_low_supply | offset | offset_mv | -8.0566 to 10.986, sigma 8.36 | sa_offset met on the schematic, 8.362186 mV (at most 12), sigma of 5 samples |
| 30 | slow_hot_low_supply | offset | bitline_drop_mv | 262.37 to 264.21, sigma 0.692 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code0_column0_mv | 406.73 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code0_column1_mv | 406.93 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code0_column2_mv | 406.73 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code0_column3_mv | 406.93 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code0_column4_mv | 406.73 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code0_column5_mv | 406.93 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code0_column6_mv | 406.73 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code0_column7_mv | 406.93 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code0_mv | 406.73 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_test_split_code0_mv | 531.14 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_reference_code0_mv | 463.37 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_trim_ok_code0 | 0 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code1_column0_mv | 448.67 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code1_column1_mv | 448.87 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code1_column2_mv | 448.67 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code1_column3_mv | 448.87 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code1_column4_mv | 448.67 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code1_column5_mv | 448.87 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code1_column6_mv | 448.67 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code1_column7_mv | 448.87 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code1_mv | 448.67 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_test_split_code1_mv | 567.04 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_reference_code1_mv | 463.40 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_trim_ok_code1 | 0 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code2_column0_mv | 506.78 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code2_column1_mv | 506.99 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code2_column2_mv | 506.78 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code2_column3_mv | 506.99 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code2_column4_mv | 506.78 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code2_column5_mv | 506.99 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code2_column6_mv | 506.78 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code2_column7_mv | 506.99 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code2_mv | 506.78 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_test_split_code2_mv | 619.88 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_reference_code2_mv | 463.37 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_trim_ok_code2 | 0 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code3_column0_mv | 531.52 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code3_column1_mv | 531.73 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code3_column2_mv | 531.52 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code3_column3_mv | 531.73 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code3_column4_mv | 531.52 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code3_column5_mv | 531.73 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code3_column6_mv | 531.52 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code3_column7_mv | 531.73 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code3_mv | 531.52 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_test_split_code3_mv | 650.21 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_reference_code3_mv | 463.40 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_trim_ok_code3 | 0 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code4_column0_mv | 593.16 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code4_column1_mv | 593.37 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code4_column2_mv | 593.16 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code4_column3_mv | 593.37 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code4_column4_mv | 593.16 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code4_column5_mv | 593.37 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code4_column6_mv | 593.16 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code4_column7_mv | 593.37 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code4_mv | 593.16 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_test_split_code4_mv | 707.11 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_reference_code4_mv | 463.34 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_trim_ok_code4 | 1 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code5_column0_mv | 624.18 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code5_column1_mv | 624.38 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code5_column2_mv | 624.18 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code5_column3_mv | 624.38 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code5_column4_mv | 624.18 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code5_column5_mv | 624.38 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code5_column6_mv | 624.18 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code5_column7_mv | 624.38 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code5_mv | 624.18 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_test_split_code5_mv | 736.40 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_reference_code5_mv | 463.35 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_trim_ok_code5 | 1 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code6_column0_mv | 664.00 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code6_column1_mv | 664.21 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code6_column2_mv | 664.00 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code6_column3_mv | 664.21 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code6_column4_mv | 664.00 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code6_column5_mv | 664.21 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code6_column6_mv | 664.00 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code6_column7_mv | 664.21 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code6_mv | 664.00 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_test_split_code6_mv | 774.32 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_reference_code6_mv | 463.34 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_trim_ok_code6 | 1 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code7_column0_mv | 691.70 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code7_column1_mv | 691.90 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code7_column2_mv | 691.70 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code7_column3_mv | 691.90 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code7_column4_mv | 691.70 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code7_column5_mv | 691.90 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code7_column6_mv | 691.70 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code7_column7_mv | 691.90 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code7_mv | 691.70 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_test_split_code7_mv | 800.47 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_reference_code7_mv | 463.34 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_trim_ok_code7 | 1 | printed, no row |
| 3 | fast_cold_high_supply | trim | target_mv | 210.29 | printed, no row |
| 3 | fast_cold_high_supply | trim | split_code | 0 | printed, no row |
| 3 | fast_cold_high_supply | trim | split_trim_failed | 0 | printed, no row |
| 3 | fast_cold_high_supply | trim | code | 4 | trim_window met on the schematic, 4 code (at least 2, at most 5); trim_code_processes met on the schematic, 4 code (at least 1, at most 5) |
| 3 | fast_cold_high_supply | trim | trim_failed | 0 | trim_failed met on the schematic, 0 dies (at most 0) |
| 3 | fast_cold_high_supply | trim | read_failed | 0 | printed, no row |
| 3 | fast_cold_high_supply | trim | rows_read | 2 | printed, no row |
| 3 | fast_cold_high_supply | trim | split_mv | 743.09 | split_stretch met on the schematic, 743.09 mV (at least 150); split_hot_low_supply met on the schematic, 743.09 mV (at least 120); split_hot_low_supply_tt met on the schematic, 743.09 mV (at least 120) |
| 3 | fast_cold_high_supply | trim | access_ns | 0.6259 | access met on the schematic, 0.6259 ns (at most 4); access_stretch met on the schematic, 0.6259 ns (at most 3) |
| 3 | fast_cold_high_supply | trim | lead_ps | 90.1 | printed, no row |
| 3 | fast_cold_high_supply | trim | replica_ps | 74.6 | printed, no row |
| 3 | fast_cold_high_supply | trim | fixed_ps | 84.7 | printed, no row |
| 3 | fast_cold_high_supply | trim | window_ps | 69.2 | printed, no row |
| 3 | fast_cold_high_supply | trim | least_window_ps | 69.2 | printed, no row |
| 10 | fast_cold_high_supply | ratio | split_typical_mv | 583.16 | printed, no row |
| 10 | fast_cold_high_supply | ratio | split_fixed_code_mv | 677.18 | printed, no row |
| 10 | fast_cold_high_supply | ratio | split_ratio | 1.1612 | split_tracking met on the schematic, 1.1612 x (at least 0.6, at most 1.8); split_tracking_crossings met on the schematic, 1.1612 x (at least 0.6, at most 1.8) |
| 10 | fast_cold_high_supply | ratio | split_search_mv | 525.17 | printed, no row |
| 10 | fast_cold_high_supply | ratio | split_ratio_supply_temp | 1.2895 | printed, no row |
| 17 | fast_cold_high_supply | write | t_wordline | 2.2939e-09 | printed, no row |
| 17 | fast_cold_high_supply | write | t_rise | 2.3318e-09 | printed, no row |
| 17 | fast_cold_high_supply | write | t_fall | 2.3318e-09 | printed, no row |
| 17 | fast_cold_high_supply | write | write_ns | 0.037869 | write_time met on the schematic, 0.0378687 ns (at most 1) |
| 17 | fast_cold_high_supply | write | t_wordline_off | 7.3885e-09 | printed, no row |
| 17 | fast_cold_high_supply | write | t_precharge_on | 7.7351e-09 | printed, no row |
| 17 | fast_cold_high_supply | write | precharge_margin_ns | 0.3466 | printed, no row |
| 24 | fast_cold_high_supply | snm | read_snm_mv | 432.4 | read_snm met on the schematic, 432.4 mV (at least 150) |
| 31 | fast_cold_high_supply | offset | offset_mv | -8.3496 to 11.279, sigma 8.5 | sa_offset met on the schematic, 8.495088 mV (at most 12), sigma of 5 samples |
| 31 | fast_cold_high_supply | offset | bitline_drop_mv | 342.64 to 345.12, sigma 0.957 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code0_column0_mv | 345.49 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code0_column1_mv | 345.35 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code0_column2_mv | 345.49 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code0_column3_mv | 345.35 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code0_column4_mv | 345.49 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code0_column5_mv | 345.35 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code0_column6_mv | 345.49 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code0_column7_mv | 345.35 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code0_mv | 345.35 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_test_split_code0_mv | 437.94 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_reference_code0_mv | 471.58 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_trim_ok_code0 | 0 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code1_column0_mv | 389.15 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code1_column1_mv | 389.02 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code1_column2_mv | 389.15 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code1_column3_mv | 389.02 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code1_column4_mv | 389.15 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code1_column5_mv | 389.02 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code1_column6_mv | 389.15 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code1_column7_mv | 389.02 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code1_mv | 389.02 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_test_split_code1_mv | 478.42 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_reference_code1_mv | 471.60 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_trim_ok_code1 | 0 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code2_column0_mv | 450.38 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code2_column1_mv | 450.24 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code2_column2_mv | 450.38 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code2_column3_mv | 450.24 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code2_column4_mv | 450.38 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code2_column5_mv | 450.24 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code2_column6_mv | 450.38 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code2_column7_mv | 450.24 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code2_mv | 450.24 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_test_split_code2_mv | 535.75 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_reference_code2_mv | 471.58 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_trim_ok_code2 | 0 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code3_column0_mv | 489.54 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code3_column1_mv | 489.41 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code3_column2_mv | 489.54 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code3_column3_mv | 489.41 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code3_column4_mv | 489.54 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code3_column5_mv | 489.41 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code3_column6_mv | 489.54 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code3_column7_mv | 489.41 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code3_mv | 489.41 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_test_split_code3_mv | 572.00 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_reference_code3_mv | 471.55 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_trim_ok_code3 | 0 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code4_column0_mv | 555.91 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code4_column1_mv | 555.78 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code4_column2_mv | 555.91 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code4_column3_mv | 555.78 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code4_column4_mv | 555.91 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code4_column5_mv | 555.78 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code4_column6_mv | 555.91 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code4_column7_mv | 555.78 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code4_mv | 555.78 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_test_split_code4_mv | 634.33 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_reference_code4_mv | 471.57 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_trim_ok_code4 | 1 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code5_column0_mv | 592.65 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code5_column1_mv | 592.52 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code5_column2_mv | 592.65 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code5_column3_mv | 592.52 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code5_column4_mv | 592.65 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code5_column5_mv | 592.52 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code5_column6_mv | 592.65 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code5_column7_mv | 592.52 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code5_mv | 592.52 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_test_split_code5_mv | 668.27 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_reference_code5_mv | 471.58 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_trim_ok_code5 | 1 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code6_column0_mv | 638.17 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code6_column1_mv | 638.04 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code6_column2_mv | 638.17 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code6_column3_mv | 638.04 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code6_column4_mv | 638.17 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code6_column5_mv | 638.04 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code6_column6_mv | 638.17 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code6_column7_mv | 638.04 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code6_mv | 638.04 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_test_split_code6_mv | 711.87 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_reference_code6_mv | 471.56 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_trim_ok_code6 | 1 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code7_column0_mv | 670.58 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code7_column1_mv | 670.46 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code7_column2_mv | 670.58 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code7_column3_mv | 670.46 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code7_column4_mv | 670.58 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code7_column5_mv | 670.46 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code7_column6_mv | 670.58 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code7_column7_mv | 670.46 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code7_mv | 670.46 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_test_split_code7_mv | 742.42 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_reference_code7_mv | 471.57 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_trim_ok_code7 | 1 | printed, no row |
| 4 | fs_hot_high_supply | trim | target_mv | 210.29 | printed, no row |
| 4 | fs_hot_high_supply | trim | split_code | 0 | printed, no row |
| 4 | fs_hot_high_supply | trim | split_trim_failed | 0 | printed, no row |
| 4 | fs_hot_high_supply | trim | code | 4 | trim_window met on the schematic, 4 code (at least 2, at most 5); trim_code_processes met on the schematic, 4 code (at least 1, at most 5) |
| 4 | fs_hot_high_supply | trim | trim_failed | 0 | trim_failed met on the schematic, 0 dies (at most 0) |
| 4 | fs_hot_high_supply | trim | read_failed | 0 | printed, no row |
| 4 | fs_hot_high_supply | trim | rows_read | 2 | printed, no row |
| 4 | fs_hot_high_supply | trim | split_mv | 482.43 | split_stretch met on the schematic, 482.43 mV (at least 150); split_hot_low_supply met on the schematic, 482.43 mV (at least 120); split_hot_low_supply_tt met on the schematic, 482.43 mV (at least 120) |
| 4 | fs_hot_high_supply | trim | access_ns | 0.8098 | access met on the schematic, 0.8098 ns (at most 4); access_stretch met on the schematic, 0.8098 ns (at most 3) |
| 4 | fs_hot_high_supply | trim | lead_ps | 115.2 | printed, no row |
| 4 | fs_hot_high_supply | trim | replica_ps | 108.2 | printed, no row |
| 4 | fs_hot_high_supply | trim | fixed_ps | 94.0 | printed, no row |
| 4 | fs_hot_high_supply | trim | window_ps | 87.0 | printed, no row |
| 4 | fs_hot_high_supply | trim | least_window_ps | 86.8 | printed, no row |
| 11 | fs_hot_high_supply | ratio | split_typical_mv | 583.16 | printed, no row |
| 11 | fs_hot_high_supply | ratio | split_fixed_code_mv | 421.79 | printed, no row |
| 11 | fs_hot_high_supply | ratio | split_ratio | 0.7233 | split_tracking met on the schematic, 0.7233 x (at least 0.6, at most 1.8); split_tracking_crossings met on the schematic, 0.7233 x (at least 0.6, at most 1.8) |
| 11 | fs_hot_high_supply | ratio | split_search_mv | 487.24 | printed, no row |
| 11 | fs_hot_high_supply | ratio | split_ratio_supply_temp | 0.8657 | printed, no row |
| 18 | fs_hot_high_supply | write | t_wordline | 2.3778e-09 | printed, no row |
| 18 | fs_hot_high_supply | write | t_rise | 2.447e-09 | printed, no row |
| 18 | fs_hot_high_supply | write | t_fall | 2.447e-09 | printed, no row |
| 18 | fs_hot_high_supply | write | write_ns | 0.069199 | write_time met on the schematic, 0.0691987 ns (at most 1) |
| 18 | fs_hot_high_supply | write | t_wordline_off | 7.4526e-09 | printed, no row |
| 18 | fs_hot_high_supply | write | t_precharge_on | 7.8782e-09 | printed, no row |
| 18 | fs_hot_high_supply | write | precharge_margin_ns | 0.42555 | printed, no row |
| 25 | fs_hot_high_supply | snm | read_snm_mv | 467 | read_snm met on the schematic, 467 mV (at least 150) |
| 32 | fs_hot_high_supply | offset | offset_mv | -8.6426 to 13.623, sigma 10.2 | sa_offset met on the schematic, 10.18038 mV (at most 12), sigma of 5 samples |
| 32 | fs_hot_high_supply | offset | bitline_drop_mv | 352.05 to 353.9, sigma 0.718 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code0_column0_mv | 527.23 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code0_column1_mv | 527.45 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code0_column2_mv | 527.23 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code0_column3_mv | 527.45 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code0_column4_mv | 527.23 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code0_column5_mv | 527.45 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code0_column6_mv | 527.23 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code0_column7_mv | 527.45 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code0_mv | 527.23 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_test_split_code0_mv | 653.40 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_reference_code0_mv | 452.28 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_trim_ok_code0 | 0 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code1_column0_mv | 587.60 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code1_column1_mv | 587.81 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code1_column2_mv | 587.60 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code1_column3_mv | 587.81 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code1_column4_mv | 587.60 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code1_column5_mv | 587.81 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code1_column6_mv | 587.60 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code1_column7_mv | 587.81 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code1_mv | 587.60 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_test_split_code1_mv | 708.44 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_reference_code1_mv | 452.29 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_trim_ok_code1 | 0 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code2_column0_mv | 666.99 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code2_column1_mv | 667.20 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code2_column2_mv | 666.99 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code2_column3_mv | 667.20 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code2_column4_mv | 666.99 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code2_column5_mv | 667.20 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code2_column6_mv | 666.99 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code2_column7_mv | 667.20 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code2_mv | 666.99 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_test_split_code2_mv | 780.97 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_reference_code2_mv | 452.25 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_trim_ok_code2 | 1 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code3_column0_mv | 718.36 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code3_column1_mv | 718.57 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code3_column2_mv | 718.36 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code3_column3_mv | 718.57 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code3_column4_mv | 718.36 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code3_column5_mv | 718.57 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code3_column6_mv | 718.36 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code3_column7_mv | 718.57 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code3_mv | 718.36 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_test_split_code3_mv | 828.05 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_reference_code3_mv | 452.20 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_trim_ok_code3 | 1 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code4_column0_mv | 800.06 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code4_column1_mv | 800.26 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code4_column2_mv | 800.06 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code4_column3_mv | 800.26 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code4_column4_mv | 800.06 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code4_column5_mv | 800.26 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code4_column6_mv | 800.06 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code4_column7_mv | 800.26 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code4_mv | 800.06 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_test_split_code4_mv | 903.40 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_reference_code4_mv | 452.23 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_trim_ok_code4 | 1 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code5_column0_mv | 847.15 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code5_column1_mv | 847.35 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code5_column2_mv | 847.15 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code5_column3_mv | 847.35 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code5_column4_mv | 847.15 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code5_column5_mv | 847.35 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code5_column6_mv | 847.15 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code5_column7_mv | 847.35 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code5_mv | 847.15 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_test_split_code5_mv | 946.60 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_reference_code5_mv | 452.26 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_trim_ok_code5 | 1 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code6_column0_mv | 903.66 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code6_column1_mv | 903.85 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code6_column2_mv | 903.66 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code6_column3_mv | 903.85 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code6_column4_mv | 903.66 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code6_column5_mv | 903.85 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code6_column6_mv | 903.66 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code6_column7_mv | 903.85 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code6_mv | 903.66 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_test_split_code6_mv | 999.50 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_reference_code6_mv | 452.22 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_trim_ok_code6 | 1 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code7_column0_mv | 943.80 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code7_column1_mv | 943.98 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code7_column2_mv | 943.80 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code7_column3_mv | 943.98 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code7_column4_mv | 943.80 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code7_column5_mv | 943.98 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code7_column6_mv | 943.80 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code7_column7_mv | 943.98 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code7_mv | 943.80 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_test_split_code7_mv | 1036.85 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_reference_code7_mv | 452.22 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_trim_ok_code7 | 1 | printed, no row |
| 5 | sf_cold_low_supply | trim | target_mv | 210.29 | printed, no row |
| 5 | sf_cold_low_supply | trim | split_code | 0 | printed, no row |
| 5 | sf_cold_low_supply | trim | split_trim_failed | 0 | printed, no row |
| 5 | sf_cold_low_supply | trim | code | 2 | trim_window met on the schematic, 2 code (at least 2, at most 5); trim_code_processes met on the schematic, 2 code (at least 1, at most 5) |
| 5 | sf_cold_low_supply | trim | trim_failed | 0 | trim_failed met on the schematic, 0 dies (at most 0) |
| 5 | sf_cold_low_supply | trim | read_failed | 0 | printed, no row |
| 5 | sf_cold_low_supply | trim | rows_read | 2 | printed, no row |
| 5 | sf_cold_low_supply | trim | split_mv | 794.35 | split_stretch met on the schematic, 794.35 mV (at least 150); split_hot_low_supply met on the schematic, 794.35 mV (at least 120); split_hot_low_supply_tt met on the schematic, 794.35 mV (at least 120) |
| 5 | sf_cold_low_supply | trim | access_ns | 1.1256 | access met on the schematic, 1.1256 ns (at most 4); access_stretch met on the schematic, 1.1256 ns (at most 3) |
| 5 | sf_cold_low_supply | trim | lead_ps | 155.0 | printed, no row |
| 5 | sf_cold_low_supply | trim | replica_ps | 124.2 | printed, no row |
| 5 | sf_cold_low_supply | trim | fixed_ps | 150.9 | printed, no row |
| 5 | sf_cold_low_supply | trim | window_ps | 120.2 | printed, no row |
| 5 | sf_cold_low_supply | trim | least_window_ps | 119.5 | printed, no row |
| 12 | sf_cold_low_supply | ratio | split_typical_mv | 583.16 | printed, no row |
| 12 | sf_cold_low_supply | ratio | split_fixed_code_mv | 850.25 | printed, no row |
| 12 | sf_cold_low_supply | ratio | split_ratio | 1.458 | split_tracking met on the schematic, 1.458 x (at least 0.6, at most 1.8); split_tracking_crossings met on the schematic, 1.458 x (at least 0.6, at most 1.8) |
| 12 | sf_cold_low_supply | ratio | split_search_mv | 715.82 | printed, no row |
| 12 | sf_cold_low_supply | ratio | split_ratio_supply_temp | 1.1878 | printed, no row |
| 19 | sf_cold_low_supply | write | t_wordline | 2.4974e-09 | printed, no row |
| 19 | sf_cold_low_supply | write | t_rise | 2.5518e-09 | printed, no row |
| 19 | sf_cold_low_supply | write | t_fall | 2.5518e-09 | printed, no row |
| 19 | sf_cold_low_supply | write | write_ns | 0.05435 | write_time met on the schematic, 0.0543502 ns (at most 1) |
| 19 | sf_cold_low_supply | write | t_wordline_off | 7.7492e-09 | printed, no row |
| 19 | sf_cold_low_supply | write | t_precharge_on | 8.491e-09 | printed, no row |
| 19 | sf_cold_low_supply | write | precharge_margin_ns | 0.74179 | printed, no row |
| 26 | sf_cold_low_supply | snm | read_snm_mv | 336.2 | read_snm met on the schematic, 336.2 mV (at least 150) |
| 33 | sf_cold_low_supply | offset | offset_mv | -7.7637 to 9.8145, sigma 8.18 | sa_offset met on the schematic, 8.175355 mV (at most 12), sigma of 5 samples |
| 33 | sf_cold_low_supply | offset | bitline_drop_mv | 255.45 to 257.54, sigma 0.825 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code0_column0_mv | 412.17 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code0_column1_mv | 412.04 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code0_column2_mv | 412.17 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code0_column3_mv | 412.04 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code0_column4_mv | 412.17 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code0_column5_mv | 412.04 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code0_column6_mv | 412.17 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code0_column7_mv | 412.04 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code0_mv | 412.04 | printed, no row |
| 6 | slow_low_passives | trim | search_test_split_code0_mv | 504.75 | printed, no row |
| 6 | slow_low_passives | trim | search_reference_code0_mv | 462.25 | printed, no row |
| 6 | slow_low_passives | trim | search_trim_ok_code0 | 0 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code1_column0_mv | 453.18 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code1_column1_mv | 453.04 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code1_column2_mv | 453.18 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code1_column3_mv | 453.04 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code1_column4_mv | 453.18 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code1_column5_mv | 453.04 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code1_column6_mv | 453.18 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code1_column7_mv | 453.04 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code1_mv | 453.04 | printed, no row |
| 6 | slow_low_passives | trim | search_test_split_code1_mv | 542.21 | printed, no row |
| 6 | slow_low_passives | trim | search_reference_code1_mv | 462.23 | printed, no row |
| 6 | slow_low_passives | trim | search_trim_ok_code1 | 0 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code2_column0_mv | 510.65 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code2_column1_mv | 510.52 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code2_column2_mv | 510.65 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code2_column3_mv | 510.52 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code2_column4_mv | 510.65 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code2_column5_mv | 510.52 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code2_column6_mv | 510.65 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code2_column7_mv | 510.52 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code2_mv | 510.52 | printed, no row |
| 6 | slow_low_passives | trim | search_test_split_code2_mv | 594.57 | printed, no row |
| 6 | slow_low_passives | trim | search_reference_code2_mv | 462.24 | printed, no row |
| 6 | slow_low_passives | trim | search_trim_ok_code2 | 0 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code3_column0_mv | 546.19 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code3_column1_mv | 546.06 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code3_column2_mv | 546.19 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code3_column3_mv | 546.06 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code3_column4_mv | 546.19 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code3_column5_mv | 546.06 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code3_column6_mv | 546.19 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code3_column7_mv | 546.06 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code3_mv | 546.06 | printed, no row |
| 6 | slow_low_passives | trim | search_test_split_code3_mv | 627.10 | printed, no row |
| 6 | slow_low_passives | trim | search_reference_code3_mv | 462.24 | printed, no row |
| 6 | slow_low_passives | trim | search_trim_ok_code3 | 0 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code4_column0_mv | 608.64 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code4_column1_mv | 608.51 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code4_column2_mv | 608.64 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code4_column3_mv | 608.51 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code4_column4_mv | 608.64 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code4_column5_mv | 608.51 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code4_column6_mv | 608.64 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code4_column7_mv | 608.51 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code4_mv | 608.51 | printed, no row |
| 6 | slow_low_passives | trim | search_test_split_code4_mv | 683.68 | printed, no row |
| 6 | slow_low_passives | trim | search_reference_code4_mv | 462.23 | printed, no row |
| 6 | slow_low_passives | trim | search_trim_ok_code4 | 1 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code5_column0_mv | 641.42 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code5_column1_mv | 641.29 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code5_column2_mv | 641.42 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code5_column3_mv | 641.29 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code5_column4_mv | 641.42 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code5_column5_mv | 641.29 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code5_column6_mv | 641.42 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code5_column7_mv | 641.29 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code5_mv | 641.29 | printed, no row |
| 6 | slow_low_passives | trim | search_test_split_code5_mv | 714.03 | printed, no row |
| 6 | slow_low_passives | trim | search_reference_code5_mv | 462.21 | printed, no row |
| 6 | slow_low_passives | trim | search_trim_ok_code5 | 1 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code6_column0_mv | 683.10 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code6_column1_mv | 682.98 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code6_column2_mv | 683.10 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code6_column3_mv | 682.98 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code6_column4_mv | 683.10 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code6_column5_mv | 682.98 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code6_column6_mv | 683.10 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code6_column7_mv | 682.98 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code6_mv | 682.98 | printed, no row |
| 6 | slow_low_passives | trim | search_test_split_code6_mv | 752.14 | printed, no row |
| 6 | slow_low_passives | trim | search_reference_code6_mv | 462.22 | printed, no row |
| 6 | slow_low_passives | trim | search_trim_ok_code6 | 1 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code7_column0_mv | 711.56 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code7_column1_mv | 711.43 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code7_column2_mv | 711.56 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code7_column3_mv | 711.43 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code7_column4_mv | 711.56 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code7_column5_mv | 711.43 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code7_column6_mv | 711.56 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code7_column7_mv | 711.43 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code7_mv | 711.43 | printed, no row |
| 6 | slow_low_passives | trim | search_test_split_code7_mv | 778.71 | printed, no row |
| 6 | slow_low_passives | trim | search_reference_code7_mv | 462.21 | printed, no row |
| 6 | slow_low_passives | trim | search_trim_ok_code7 | 1 | printed, no row |
| 6 | slow_low_passives | trim | target_mv | 210.29 | printed, no row |
| 6 | slow_low_passives | trim | split_code | 0 | printed, no row |
| 6 | slow_low_passives | trim | split_trim_failed | 0 | printed, no row |
| 6 | slow_low_passives | trim | code | 4 | trim_window met on the schematic, 4 code (at least 2, at most 5); trim_code_processes met on the schematic, 4 code (at least 1, at most 5) |
| 6 | slow_low_passives | trim | trim_failed | 0 | trim_failed met on the schematic, 0 dies (at most 0) |
| 6 | slow_low_passives | trim | read_failed | 0 | printed, no row |
| 6 | slow_low_passives | trim | rows_read | 2 | printed, no row |
| 6 | slow_low_passives | trim | split_mv | 678.86 | split_stretch met on the schematic, 678.86 mV (at least 150); split_hot_low_supply met on the schematic, 678.86 mV (at least 120); split_hot_low_supply_tt met on the schematic, 678.86 mV (at least 120) |
| 6 | slow_low_passives | trim | access_ns | 1.3149 | access met on the schematic, 1.3149 ns (at most 4); access_stretch met on the schematic, 1.3149 ns (at most 3) |
| 6 | slow_low_passives | trim | lead_ps | 175.9 | printed, no row |
| 6 | slow_low_passives | trim | replica_ps | 180.2 | printed, no row |
| 6 | slow_low_passives | trim | fixed_ps | 159.3 | printed, no row |
| 6 | slow_low_passives | trim | window_ps | 163.6 | printed, no row |
| 6 | slow_low_passives | trim | least_window_ps | 163.6 | printed, no row |
| 13 | slow_low_passives | ratio | split_typical_mv | 583.16 | printed, no row |
| 13 | slow_low_passives | ratio | split_fixed_code_mv | 616.66 | printed, no row |
| 13 | slow_low_passives | ratio | split_ratio | 1.0574 | split_tracking met on the schematic, 1.0574 x (at least 0.6, at most 1.8); split_tracking_crossings met on the schematic, 1.0574 x (at least 0.6, at most 1.8) |
| 13 | slow_low_passives | ratio | split_search_mv | 543.64 | printed, no row |
| 13 | slow_low_passives | ratio | split_ratio_supply_temp | 1.1343 | printed, no row |
| 20 | slow_low_passives | write | t_wordline | 2.5767e-09 | printed, no row |
| 20 | slow_low_passives | write | t_rise | 2.6589e-09 | printed, no row |
| 20 | slow_low_passives | write | t_fall | 2.6589e-09 | printed, no row |
| 20 | slow_low_passives | write | write_ns | 0.082158 | write_time met on the schematic, 0.0821577 ns (at most 1) |
| 20 | slow_low_passives | write | t_wordline_off | 7.7943e-09 | printed, no row |
| 20 | slow_low_passives | write | t_precharge_on | 8.573e-09 | printed, no row |
| 20 | slow_low_passives | write | precharge_margin_ns | 0.77861 | printed, no row |
| 27 | slow_low_passives | snm | read_snm_mv | 419 | read_snm met on the schematic, 419 mV (at least 150) |
| 34 | slow_low_passives | offset | offset_mv | -8.0566 to 9.5215, sigma 8.22 | sa_offset met on the schematic, 8.22246 mV (at most 12), sigma of 5 samples |
| 34 | slow_low_passives | offset | bitline_drop_mv | 242.67 to 245.13, sigma 0.937 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code0_column0_mv | 422.27 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code0_column1_mv | 422.46 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code0_column2_mv | 422.27 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code0_column3_mv | 422.46 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code0_column4_mv | 422.27 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code0_column5_mv | 422.46 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code0_column6_mv | 422.27 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code0_column7_mv | 422.46 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code0_mv | 422.27 | printed, no row |
| 7 | fast_high_passives | trim | search_test_split_code0_mv | 545.49 | printed, no row |
| 7 | fast_high_passives | trim | search_reference_code0_mv | 463.37 | printed, no row |
| 7 | fast_high_passives | trim | search_trim_ok_code0 | 0 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code1_column0_mv | 486.23 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code1_column1_mv | 486.44 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code1_column2_mv | 486.23 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code1_column3_mv | 486.44 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code1_column4_mv | 486.23 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code1_column5_mv | 486.44 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code1_column6_mv | 486.23 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code1_column7_mv | 486.44 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code1_mv | 486.23 | printed, no row |
| 7 | fast_high_passives | trim | search_test_split_code1_mv | 602.27 | printed, no row |
| 7 | fast_high_passives | trim | search_reference_code1_mv | 463.39 | printed, no row |
| 7 | fast_high_passives | trim | search_trim_ok_code1 | 0 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code2_column0_mv | 561.43 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code2_column1_mv | 561.64 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code2_column2_mv | 561.43 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code2_column3_mv | 561.64 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code2_column4_mv | 561.43 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code2_column5_mv | 561.64 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code2_column6_mv | 561.43 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code2_column7_mv | 561.64 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code2_mv | 561.43 | printed, no row |
| 7 | fast_high_passives | trim | search_test_split_code2_mv | 677.51 | printed, no row |
| 7 | fast_high_passives | trim | search_reference_code2_mv | 463.36 | printed, no row |
| 7 | fast_high_passives | trim | search_trim_ok_code2 | 0 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code3_column0_mv | 615.65 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code3_column1_mv | 615.86 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code3_column2_mv | 615.65 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code3_column3_mv | 615.86 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code3_column4_mv | 615.65 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code3_column5_mv | 615.86 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code3_column6_mv | 615.65 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code3_column7_mv | 615.86 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code3_mv | 615.65 | printed, no row |
| 7 | fast_high_passives | trim | search_test_split_code3_mv | 728.20 | printed, no row |
| 7 | fast_high_passives | trim | search_reference_code3_mv | 463.40 | printed, no row |
| 7 | fast_high_passives | trim | search_trim_ok_code3 | 1 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code4_column0_mv | 699.00 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code4_column1_mv | 699.20 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code4_column2_mv | 699.00 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code4_column3_mv | 699.20 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code4_column4_mv | 699.00 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code4_column5_mv | 699.20 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code4_column6_mv | 699.00 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code4_column7_mv | 699.20 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code4_mv | 699.00 | printed, no row |
| 7 | fast_high_passives | trim | search_test_split_code4_mv | 807.39 | printed, no row |
| 7 | fast_high_passives | trim | search_reference_code4_mv | 463.34 | printed, no row |
| 7 | fast_high_passives | trim | search_trim_ok_code4 | 1 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code5_column0_mv | 750.05 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code5_column1_mv | 750.24 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code5_column2_mv | 750.05 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code5_column3_mv | 750.24 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code5_column4_mv | 750.05 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code5_column5_mv | 750.24 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code5_column6_mv | 750.05 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code5_column7_mv | 750.24 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code5_mv | 750.05 | printed, no row |
| 7 | fast_high_passives | trim | search_test_split_code5_mv | 854.97 | printed, no row |
| 7 | fast_high_passives | trim | search_reference_code5_mv | 463.34 | printed, no row |
| 7 | fast_high_passives | trim | search_trim_ok_code5 | 1 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code6_column0_mv | 808.73 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code6_column1_mv | 808.92 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code6_column2_mv | 808.73 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code6_column3_mv | 808.92 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code6_column4_mv | 808.73 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code6_column5_mv | 808.92 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code6_column6_mv | 808.73 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code6_column7_mv | 808.92 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code6_mv | 808.73 | printed, no row |
| 7 | fast_high_passives | trim | search_test_split_code6_mv | 911.95 | printed, no row |
| 7 | fast_high_passives | trim | search_reference_code6_mv | 463.33 | printed, no row |
| 7 | fast_high_passives | trim | search_trim_ok_code6 | 1 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code7_column0_mv | 852.75 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code7_column1_mv | 852.93 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code7_column2_mv | 852.75 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code7_column3_mv | 852.93 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code7_column4_mv | 852.75 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code7_column5_mv | 852.93 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code7_column6_mv | 852.75 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code7_column7_mv | 852.93 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code7_mv | 852.75 | printed, no row |
| 7 | fast_high_passives | trim | search_test_split_code7_mv | 953.42 | printed, no row |
| 7 | fast_high_passives | trim | search_reference_code7_mv | 463.33 | printed, no row |
| 7 | fast_high_passives | trim | search_trim_ok_code7 | 1 | printed, no row |
| 7 | fast_high_passives | trim | target_mv | 210.29 | printed, no row |
| 7 | fast_high_passives | trim | split_code | 0 | printed, no row |
| 7 | fast_high_passives | trim | split_trim_failed | 0 | printed, no row |
| 7 | fast_high_passives | trim | code | 3 | trim_window met on the schematic, 3 code (at least 2, at most 5); trim_code_processes met on the schematic, 3 code (at least 1, at most 5) |
| 7 | fast_high_passives | trim | trim_failed | 0 | trim_failed met on the schematic, 0 dies (at most 0) |
| 7 | fast_high_passives | trim | read_failed | 0 | printed, no row |
| 7 | fast_high_passives | trim | rows_read | 2 | printed, no row |
| 7 | fast_high_passives | trim | split_mv | 520.03 | split_stretch met on the schematic, 520.03 mV (at least 150); split_hot_low_supply met on the schematic, 520.03 mV (at least 120); split_hot_low_supply_tt met on the schematic, 520.03 mV (at least 120) |
| 7 | fast_high_passives | trim | access_ns | 0.6797 | access met on the schematic, 0.6797 ns (at most 4); access_stretch met on the schematic, 0.6797 ns (at most 3) |
| 7 | fast_high_passives | trim | lead_ps | 102.3 | printed, no row |
| 7 | fast_high_passives | trim | replica_ps | 79.2 | printed, no row |
| 7 | fast_high_passives | trim | fixed_ps | 87.7 | printed, no row |
| 7 | fast_high_passives | trim | window_ps | 64.6 | printed, no row |
| 7 | fast_high_passives | trim | least_window_ps | 64.4 | printed, no row |
| 14 | fast_high_passives | ratio | split_typical_mv | 583.16 | printed, no row |
| 14 | fast_high_passives | ratio | split_fixed_code_mv | 520.03 | printed, no row |
| 14 | fast_high_passives | ratio | split_ratio | 0.8917 | split_tracking met on the schematic, 0.8917 x (at least 0.6, at most 1.8); split_tracking_crossings met on the schematic, 0.8917 x (at least 0.6, at most 1.8) |
| 14 | fast_high_passives | ratio | split_search_mv | 607.17 | printed, no row |
| 14 | fast_high_passives | ratio | split_ratio_supply_temp | 0.8565 | printed, no row |
| 21 | fast_high_passives | write | t_wordline | 2.3273e-09 | printed, no row |
| 21 | fast_high_passives | write | t_rise | 2.3728e-09 | printed, no row |
| 21 | fast_high_passives | write | t_fall | 2.3728e-09 | printed, no row |
| 21 | fast_high_passives | write | write_ns | 0.0454 | write_time met on the schematic, 0.0454002 ns (at most 1) |
| 21 | fast_high_passives | write | t_wordline_off | 7.4013e-09 | printed, no row |
| 21 | fast_high_passives | write | t_precharge_on | 7.7764e-09 | printed, no row |
| 21 | fast_high_passives | write | precharge_margin_ns | 0.37508 | printed, no row |
| 28 | fast_high_passives | snm | read_snm_mv | 378.2 | read_snm met on the schematic, 378.2 mV (at least 150) |
| 35 | fast_high_passives | offset | offset_mv | -8.3496 to 13.037, sigma 9.64 | sa_offset met on the schematic, 9.643552 mV (at most 12), sigma of 5 samples |
| 35 | fast_high_passives | offset | bitline_drop_mv | 363.78 to 365.34, sigma 0.689 | printed, no row |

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
| 8 | `signoff sim signoff/sram16x8.toml ratio --corner ff_hot --at vdd=1.62 --at temp=105 -j 1 --out build/crossings/fast_hot_low_supply/ratio` | 0 | build/crossings/fast_hot_low_supply/ratio.log |
| 9 | `signoff sim signoff/sram16x8.toml ratio --corner ss_cold --at vdd=1.62 --at temp=105 -j 1 --out build/crossings/slow_hot_low_supply/ratio` | 0 | build/crossings/slow_hot_low_supply/ratio.log |
| 10 | `signoff sim signoff/sram16x8.toml ratio --corner ff_hot --at vdd=1.98 --at temp=-40 -j 1 --out build/crossings/fast_cold_high_supply/ratio` | 0 | build/crossings/fast_cold_high_supply/ratio.log |
| 11 | `signoff sim signoff/sram16x8.toml ratio --corner fs_cold --at vdd=1.98 --at temp=105 -j 1 --out build/crossings/fs_hot_high_supply/ratio` | 0 | build/crossings/fs_hot_high_supply/ratio.log |
| 12 | `signoff sim signoff/sram16x8.toml ratio --corner sf_hot --at vdd=1.62 --at temp=-40 -j 1 --out build/crossings/sf_cold_low_supply/ratio` | 0 | build/crossings/sf_cold_low_supply/ratio.log |
| 13 | `signoff sim build/crossings/crossings.toml ratio --corner slow_low_passives --at vdd=1.62 --at temp=-40 -j 1 --out build/crossings/slow_low_passives/ratio` | 0 | build/crossings/slow_low_passives/ratio.log |
| 14 | `signoff sim build/crossings/crossings.toml ratio --corner fast_high_passives --at vdd=1.98 --at temp=105 -j 1 --out build/crossings/fast_high_passives/ratio` | 0 | build/crossings/fast_high_passives/ratio.log |
| 15 | `signoff sim signoff/sram16x8.toml write --corner ff_hot --at vdd=1.62 --at temp=105 -j 1 --out build/crossings/fast_hot_low_supply/write` | 0 | build/crossings/fast_hot_low_supply/write.log |
| 16 | `signoff sim signoff/sram16x8.toml write --corner ss_cold --at vdd=1.62 --at temp=105 -j 1 --out build/crossings/slow_hot_low_supply/write` | 0 | build/crossings/slow_hot_low_supply/write.log |
| 17 | `signoff sim signoff/sram16x8.toml write --corner ff_hot --at vdd=1.98 --at temp=-40 -j 1 --out build/crossings/fast_cold_high_supply/write` | 0 | build/crossings/fast_cold_high_supply/write.log |
| 18 | `signoff sim signoff/sram16x8.toml write --corner fs_cold --at vdd=1.98 --at temp=105 -j 1 --out build/crossings/fs_hot_high_supply/write` | 0 | build/crossings/fs_hot_high_supply/write.log |
| 19 | `signoff sim signoff/sram16x8.toml write --corner sf_hot --at vdd=1.62 --at temp=-40 -j 1 --out build/crossings/sf_cold_low_supply/write` | 0 | build/crossings/sf_cold_low_supply/write.log |
| 20 | `signoff sim build/crossings/crossings.toml write --corner slow_low_passives --at vdd=1.62 --at temp=-40 -j 1 --out build/crossings/slow_low_passives/write` | 0 | build/crossings/slow_low_passives/write.log |
| 21 | `signoff sim build/crossings/crossings.toml write --corner fast_high_passives --at vdd=1.98 --at temp=105 -j 1 --out build/crossings/fast_high_passives/write` | 0 | build/crossings/fast_high_passives/write.log |
| 22 | `signoff sim signoff/sram16x8.toml snm --corner ff_hot --at vdd=1.62 --at temp=105 -j 1 --out build/crossings/fast_hot_low_supply/snm` | 0 | build/crossings/fast_hot_low_supply/snm.log |
| 23 | `signoff sim signoff/sram16x8.toml snm --corner ss_cold --at vdd=1.62 --at temp=105 -j 1 --out build/crossings/slow_hot_low_supply/snm` | 0 | build/crossings/slow_hot_low_supply/snm.log |
| 24 | `signoff sim signoff/sram16x8.toml snm --corner ff_hot --at vdd=1.98 --at temp=-40 -j 1 --out build/crossings/fast_cold_high_supply/snm` | 0 | build/crossings/fast_cold_high_supply/snm.log |
| 25 | `signoff sim signoff/sram16x8.toml snm --corner fs_cold --at vdd=1.98 --at temp=105 -j 1 --out build/crossings/fs_hot_high_supply/snm` | 0 | build/crossings/fs_hot_high_supply/snm.log |
| 26 | `signoff sim signoff/sram16x8.toml snm --corner sf_hot --at vdd=1.62 --at temp=-40 -j 1 --out build/crossings/sf_cold_low_supply/snm` | 0 | build/crossings/sf_cold_low_supply/snm.log |
| 27 | `signoff sim build/crossings/crossings.toml snm --corner slow_low_passives --at vdd=1.62 --at temp=-40 -j 1 --out build/crossings/slow_low_passives/snm` | 0 | build/crossings/slow_low_passives/snm.log |
| 28 | `signoff sim build/crossings/crossings.toml snm --corner fast_high_passives --at vdd=1.98 --at temp=105 -j 1 --out build/crossings/fast_high_passives/snm` | 0 | build/crossings/fast_high_passives/snm.log |
| 29 | `signoff sim signoff/sram16x8.toml offset --corner ff_hot --at vdd=1.62 --at temp=105 -j 1 --out build/crossings/fast_hot_low_supply/offset --samples 5` | 0 | build/crossings/fast_hot_low_supply/offset.log |
| 30 | `signoff sim signoff/sram16x8.toml offset --corner ss_cold --at vdd=1.62 --at temp=105 -j 1 --out build/crossings/slow_hot_low_supply/offset --samples 5` | 0 | build/crossings/slow_hot_low_supply/offset.log |
| 31 | `signoff sim signoff/sram16x8.toml offset --corner ff_hot --at vdd=1.98 --at temp=-40 -j 1 --out build/crossings/fast_cold_high_supply/offset --samples 5` | 0 | build/crossings/fast_cold_high_supply/offset.log |
| 32 | `signoff sim signoff/sram16x8.toml offset --corner fs_cold --at vdd=1.98 --at temp=105 -j 1 --out build/crossings/fs_hot_high_supply/offset --samples 5` | 0 | build/crossings/fs_hot_high_supply/offset.log |
| 33 | `signoff sim signoff/sram16x8.toml offset --corner sf_hot --at vdd=1.62 --at temp=-40 -j 1 --out build/crossings/sf_cold_low_supply/offset --samples 5` | 0 | build/crossings/sf_cold_low_supply/offset.log |
| 34 | `signoff sim build/crossings/crossings.toml offset --corner slow_low_passives --at vdd=1.62 --at temp=-40 -j 1 --out build/crossings/slow_low_passives/offset --samples 5` | 0 | build/crossings/slow_low_passives/offset.log |
| 35 | `signoff sim build/crossings/crossings.toml offset --corner fast_high_passives --at vdd=1.98 --at temp=105 -j 1 --out build/crossings/fast_high_passives/offset --samples 5` | 0 | build/crossings/fast_high_passives/offset.log |
