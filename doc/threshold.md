# TRIM_OK threshold at 1.8 V and 27 C

Written by benches/record.py from the runs of this command:

    make threshold

| Run | threshold_mv | threshold_resolution_mv |
|---|---|---|
| ff_hot_temp_27.0_vdd_1.8 | 267.62 | 8.56 |
| fs_cold_temp_27.0_vdd_1.8 | 258.93 | 9.35 |
| sf_hot_temp_27.0_vdd_1.8 | 397.56 | 13.06 |
| ss_cold_temp_27.0_vdd_1.8 | 317.07 | 12.82 |
| tt_temp_27.0_vdd_1.8 | 309.25 | 10.76 |
