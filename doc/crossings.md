# Crossings

sram16x8 is signed off at five corners, which pair each process with one end of the supply and temperature ranges. Before those corners count as closed, the shortest bench of each block runs once, outside CI, at the crossings that the specification's ranges also allow. `make crossings` runs them with `benches/crossings.py` and writes this file.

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

The runs were made on commit c1f24bc. The offset bench runs 5 mismatch samples, and the trim bench runs one die without mismatch, which searches its code at 1.8 V and 27 C and then reads at the crossing. A verdict is that of the specification's row for the figure, judged here at the crossing. The split row needs five dies, so on this one die split_mv is judged by the 150 mV stretch row alone.

| Run | Crossing | Bench | Figure | Value | Verdict |
|---|---|---|---|---|---|
| 1 | fast_hot_low_supply | trim | search_split_code0_mv | 79.21 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code1_mv | 102.96 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code2_mv | 137.04 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code3_mv | 162 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code4_mv | 202.58 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code5_mv | 228.58 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code6_mv | 260.84 | printed, no row |
| 1 | fast_hot_low_supply | trim | search_split_code7_mv | 284.54 | printed, no row |
| 1 | fast_hot_low_supply | trim | target_mv | 188.94 | printed, no row |
| 1 | fast_hot_low_supply | trim | code | 4 | trim_window met on the schematic, 4 code (at least 2, at most 5) |
| 1 | fast_hot_low_supply | trim | trim_failed | 0 | trim_failed met on the schematic, 0 dies (at most 0) |
| 1 | fast_hot_low_supply | trim | read_failed | 0 | printed, no row |
| 1 | fast_hot_low_supply | trim | split_mv | 126.37 | split_stretch missed on the schematic, 126.37 mV (at least 150) |
| 1 | fast_hot_low_supply | trim | access_ns | 0.8378 | access met on the schematic, 0.8378 ns (at most 4); access_stretch met on the schematic, 0.8378 ns (at most 3) |
| 8 | fast_hot_low_supply | write | t_wordline | 2.4345e-09 | printed, no row |
| 8 | fast_hot_low_supply | write | t_rise | 2.4885e-09 | printed, no row |
| 8 | fast_hot_low_supply | write | t_fall | 2.4885e-09 | printed, no row |
| 8 | fast_hot_low_supply | write | write_ns | 0.054007 | write_time met on the schematic, 0.0540071 ns (at most 1) |
| 8 | fast_hot_low_supply | write | t_wordline_off | 7.5527e-09 | printed, no row |
| 8 | fast_hot_low_supply | write | t_precharge_on | 7.9894e-09 | printed, no row |
| 8 | fast_hot_low_supply | write | precharge_margin_ns | 0.43664 | printed, no row |
| 15 | fast_hot_low_supply | snm | read_snm_mv | 343.7 | read_snm met on the schematic, 343.7 mV (at least 150) |
| 22 | fast_hot_low_supply | offset | offset_mv | -8.0566 to 10.4, sigma 8 | sa_offset met on the schematic, 7.995419 mV (at most 12), sigma of 5 samples |
| 22 | fast_hot_low_supply | offset | bitline_drop_mv | 274.94 to 276.86, sigma 0.886 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code0_mv | 96.88 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code1_mv | 135.79 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code2_mv | 191.08 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code3_mv | 232.58 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code4_mv | 298.11 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code5_mv | 337.8 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code6_mv | 388.2 | printed, no row |
| 2 | slow_hot_low_supply | trim | search_split_code7_mv | 427.07 | printed, no row |
| 2 | slow_hot_low_supply | trim | target_mv | 188.94 | printed, no row |
| 2 | slow_hot_low_supply | trim | code | 2 | trim_window met on the schematic, 2 code (at least 2, at most 5) |
| 2 | slow_hot_low_supply | trim | trim_failed | 0 | trim_failed met on the schematic, 0 dies (at most 0) |
| 2 | slow_hot_low_supply | trim | read_failed | 0 | printed, no row |
| 2 | slow_hot_low_supply | trim | split_mv | 127.83 | split_stretch missed on the schematic, 127.83 mV (at least 150) |
| 2 | slow_hot_low_supply | trim | access_ns | 1.2052 | access met on the schematic, 1.2052 ns (at most 4); access_stretch met on the schematic, 1.2052 ns (at most 3) |
| 9 | slow_hot_low_supply | write | t_wordline | 2.5859e-09 | printed, no row |
| 9 | slow_hot_low_supply | write | t_rise | 2.6739e-09 | printed, no row |
| 9 | slow_hot_low_supply | write | t_fall | 2.6739e-09 | printed, no row |
| 9 | slow_hot_low_supply | write | write_ns | 0.087937 | write_time met on the schematic, 0.0879366 ns (at most 1) |
| 9 | slow_hot_low_supply | write | t_wordline_off | 7.7905e-09 | printed, no row |
| 9 | slow_hot_low_supply | write | t_precharge_on | 8.4105e-09 | printed, no row |
| 9 | slow_hot_low_supply | write | precharge_margin_ns | 0.62001 | printed, no row |
| 16 | slow_hot_low_supply | snm | read_snm_mv | 400.3 | read_snm met on the schematic, 400.3 mV (at least 150) |
| 23 | slow_hot_low_supply | offset | offset_mv | -8.9355 to 10.986, sigma 8.68 | sa_offset met on the schematic, 8.679978 mV (at most 12), sigma of 5 samples |
| 23 | slow_hot_low_supply | offset | bitline_drop_mv | 262.39 to 264.43, sigma 0.827 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code0_mv | 79.21 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code1_mv | 102.96 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code2_mv | 137.04 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code3_mv | 162 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code4_mv | 202.58 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code5_mv | 228.58 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code6_mv | 260.84 | printed, no row |
| 3 | fast_cold_high_supply | trim | search_split_code7_mv | 284.54 | printed, no row |
| 3 | fast_cold_high_supply | trim | target_mv | 188.94 | printed, no row |
| 3 | fast_cold_high_supply | trim | code | 4 | trim_window met on the schematic, 4 code (at least 2, at most 5) |
| 3 | fast_cold_high_supply | trim | trim_failed | 0 | trim_failed met on the schematic, 0 dies (at most 0) |
| 3 | fast_cold_high_supply | trim | read_failed | 0 | printed, no row |
| 3 | fast_cold_high_supply | trim | split_mv | 269.4 | split_stretch met on the schematic, 269.4 mV (at least 150) |
| 3 | fast_cold_high_supply | trim | access_ns | 0.5761 | access met on the schematic, 0.5761 ns (at most 4); access_stretch met on the schematic, 0.5761 ns (at most 3) |
| 10 | fast_cold_high_supply | write | t_wordline | 2.2986e-09 | printed, no row |
| 10 | fast_cold_high_supply | write | t_rise | 2.3337e-09 | printed, no row |
| 10 | fast_cold_high_supply | write | t_fall | 2.3337e-09 | printed, no row |
| 10 | fast_cold_high_supply | write | write_ns | 0.035177 | write_time met on the schematic, 0.0351767 ns (at most 1) |
| 10 | fast_cold_high_supply | write | t_wordline_off | 7.4139e-09 | printed, no row |
| 10 | fast_cold_high_supply | write | t_precharge_on | 7.6953e-09 | printed, no row |
| 10 | fast_cold_high_supply | write | precharge_margin_ns | 0.28145 | printed, no row |
| 17 | fast_cold_high_supply | snm | read_snm_mv | 432.4 | read_snm met on the schematic, 432.4 mV (at least 150) |
| 24 | fast_cold_high_supply | offset | offset_mv | -8.0566 to 11.279, sigma 8.36 | sa_offset met on the schematic, 8.360143 mV (at most 12), sigma of 5 samples |
| 24 | fast_cold_high_supply | offset | bitline_drop_mv | 342.64 to 345.06, sigma 0.938 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code0_mv | 75.48 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code1_mv | 102.23 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code2_mv | 141.34 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code3_mv | 170.19 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code4_mv | 216.64 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code5_mv | 246.52 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code6_mv | 282.57 | printed, no row |
| 4 | fs_hot_high_supply | trim | search_split_code7_mv | 310.16 | printed, no row |
| 4 | fs_hot_high_supply | trim | target_mv | 188.94 | printed, no row |
| 4 | fs_hot_high_supply | trim | code | 4 | trim_window met on the schematic, 4 code (at least 2, at most 5) |
| 4 | fs_hot_high_supply | trim | trim_failed | 0 | trim_failed met on the schematic, 0 dies (at most 0) |
| 4 | fs_hot_high_supply | trim | read_failed | 0 | printed, no row |
| 4 | fs_hot_high_supply | trim | split_mv | 177.34 | split_stretch met on the schematic, 177.34 mV (at least 150) |
| 4 | fs_hot_high_supply | trim | access_ns | 0.7519 | access met on the schematic, 0.7519 ns (at most 4); access_stretch met on the schematic, 0.7519 ns (at most 3) |
| 11 | fs_hot_high_supply | write | t_wordline | 2.3753e-09 | printed, no row |
| 11 | fs_hot_high_supply | write | t_rise | 2.4404e-09 | printed, no row |
| 11 | fs_hot_high_supply | write | t_fall | 2.4404e-09 | printed, no row |
| 11 | fs_hot_high_supply | write | write_ns | 0.065154 | write_time met on the schematic, 0.0651536 ns (at most 1) |
| 11 | fs_hot_high_supply | write | t_wordline_off | 7.483e-09 | printed, no row |
| 11 | fs_hot_high_supply | write | t_precharge_on | 7.8407e-09 | printed, no row |
| 11 | fs_hot_high_supply | write | precharge_margin_ns | 0.35773 | printed, no row |
| 18 | fs_hot_high_supply | snm | read_snm_mv | 467 | read_snm met on the schematic, 467 mV (at least 150) |
| 25 | fs_hot_high_supply | offset | offset_mv | -7.7637 to 13.33, sigma 9.82 | sa_offset met on the schematic, 9.823414 mV (at most 12), sigma of 5 samples |
| 25 | fs_hot_high_supply | offset | bitline_drop_mv | 352.04 to 353.82, sigma 0.712 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code0_mv | 105.17 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code1_mv | 140.81 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code2_mv | 189.71 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code3_mv | 227.17 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code4_mv | 285.4 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code5_mv | 322.6 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code6_mv | 368.28 | printed, no row |
| 5 | sf_cold_low_supply | trim | search_split_code7_mv | 404 | printed, no row |
| 5 | sf_cold_low_supply | trim | target_mv | 188.94 | printed, no row |
| 5 | sf_cold_low_supply | trim | code | 2 | trim_window met on the schematic, 2 code (at least 2, at most 5) |
| 5 | sf_cold_low_supply | trim | trim_failed | 0 | trim_failed met on the schematic, 0 dies (at most 0) |
| 5 | sf_cold_low_supply | trim | read_failed | 0 | printed, no row |
| 5 | sf_cold_low_supply | trim | split_mv | 227.87 | split_stretch met on the schematic, 227.87 mV (at least 150) |
| 5 | sf_cold_low_supply | trim | access_ns | 1.0254 | access met on the schematic, 1.0254 ns (at most 4); access_stretch met on the schematic, 1.0254 ns (at most 3) |
| 12 | sf_cold_low_supply | write | t_wordline | 2.5104e-09 | printed, no row |
| 12 | sf_cold_low_supply | write | t_rise | 2.5602e-09 | printed, no row |
| 12 | sf_cold_low_supply | write | t_fall | 2.5602e-09 | printed, no row |
| 12 | sf_cold_low_supply | write | write_ns | 0.049848 | write_time met on the schematic, 0.0498476 ns (at most 1) |
| 12 | sf_cold_low_supply | write | t_wordline_off | 7.801e-09 | printed, no row |
| 12 | sf_cold_low_supply | write | t_precharge_on | 8.4088e-09 | printed, no row |
| 12 | sf_cold_low_supply | write | precharge_margin_ns | 0.60782 | printed, no row |
| 19 | sf_cold_low_supply | snm | read_snm_mv | 336.2 | read_snm met on the schematic, 336.2 mV (at least 150) |
| 26 | sf_cold_low_supply | offset | offset_mv | -7.7637 to 9.8145, sigma 8.12 | sa_offset met on the schematic, 8.115291 mV (at most 12), sigma of 5 samples |
| 26 | sf_cold_low_supply | offset | bitline_drop_mv | 255.44 to 257.4, sigma 0.836 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code0_mv | 92.76 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code1_mv | 120.31 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code2_mv | 159.16 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code3_mv | 187.08 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code4_mv | 232.81 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code5_mv | 259.6 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code6_mv | 293.67 | printed, no row |
| 6 | slow_low_passives | trim | search_split_code7_mv | 319.49 | printed, no row |
| 6 | slow_low_passives | trim | target_mv | 188.94 | printed, no row |
| 6 | slow_low_passives | trim | code | 4 | trim_window met on the schematic, 4 code (at least 2, at most 5) |
| 6 | slow_low_passives | trim | trim_failed | 0 | trim_failed met on the schematic, 0 dies (at most 0) |
| 6 | slow_low_passives | trim | read_failed | 0 | printed, no row |
| 6 | slow_low_passives | trim | split_mv | 258.28 | split_stretch met on the schematic, 258.28 mV (at least 150) |
| 6 | slow_low_passives | trim | access_ns | 1.2112 | access met on the schematic, 1.2112 ns (at most 4); access_stretch met on the schematic, 1.2112 ns (at most 3) |
| 13 | slow_low_passives | write | t_wordline | 2.584e-09 | printed, no row |
| 13 | slow_low_passives | write | t_rise | 2.659e-09 | printed, no row |
| 13 | slow_low_passives | write | t_fall | 2.659e-09 | printed, no row |
| 13 | slow_low_passives | write | write_ns | 0.075056 | write_time met on the schematic, 0.0750561 ns (at most 1) |
| 13 | slow_low_passives | write | t_wordline_off | 7.8482e-09 | printed, no row |
| 13 | slow_low_passives | write | t_precharge_on | 8.4988e-09 | printed, no row |
| 13 | slow_low_passives | write | precharge_margin_ns | 0.6506 | printed, no row |
| 20 | slow_low_passives | snm | read_snm_mv | 419 | read_snm met on the schematic, 419 mV (at least 150) |
| 27 | slow_low_passives | offset | offset_mv | -7.7637 to 9.5215, sigma 8.01 | sa_offset met on the schematic, 8.014184 mV (at most 12), sigma of 5 samples |
| 27 | slow_low_passives | offset | bitline_drop_mv | 242.66 to 244.92, sigma 0.909 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code0_mv | 82.8 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code1_mv | 116.02 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code2_mv | 163.76 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code3_mv | 200.84 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code4_mv | 258.27 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code5_mv | 297.2 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code6_mv | 344.53 | printed, no row |
| 7 | fast_high_passives | trim | search_split_code7_mv | 381.39 | printed, no row |
| 7 | fast_high_passives | trim | target_mv | 188.94 | printed, no row |
| 7 | fast_high_passives | trim | code | 3 | trim_window met on the schematic, 3 code (at least 2, at most 5) |
| 7 | fast_high_passives | trim | trim_failed | 0 | trim_failed met on the schematic, 0 dies (at most 0) |
| 7 | fast_high_passives | trim | read_failed | 0 | printed, no row |
| 7 | fast_high_passives | trim | split_mv | 160.51 | split_stretch met on the schematic, 160.51 mV (at least 150) |
| 7 | fast_high_passives | trim | access_ns | 0.6307 | access met on the schematic, 0.6307 ns (at most 4); access_stretch met on the schematic, 0.6307 ns (at most 3) |
| 14 | fast_high_passives | write | t_wordline | 2.3294e-09 | printed, no row |
| 14 | fast_high_passives | write | t_rise | 2.372e-09 | printed, no row |
| 14 | fast_high_passives | write | t_fall | 2.372e-09 | printed, no row |
| 14 | fast_high_passives | write | write_ns | 0.04255 | write_time met on the schematic, 0.0425501 ns (at most 1) |
| 14 | fast_high_passives | write | t_wordline_off | 7.4281e-09 | printed, no row |
| 14 | fast_high_passives | write | t_precharge_on | 7.7384e-09 | printed, no row |
| 14 | fast_high_passives | write | precharge_margin_ns | 0.31029 | printed, no row |
| 21 | fast_high_passives | snm | read_snm_mv | 378.2 | read_snm met on the schematic, 378.2 mV (at least 150) |
| 28 | fast_high_passives | offset | offset_mv | -10.107 to 13.037, sigma 10.1 | sa_offset met on the schematic, 10.07534 mV (at most 12), sigma of 5 samples |
| 28 | fast_high_passives | offset | bitline_drop_mv | 363.79 to 365.5, sigma 0.706 | printed, no row |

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
