# TRIM_OK flip at 1.8 V and 27 C

Written by benches/record.py from the runs of this command:

    make threshold

| Run | scan_code | reference_mv | threshold_mv | threshold_resolution_mv |
|---|---|---|---|---|
| ff_hot_temp_27.0_vdd_1.8 | 3 | 460.31 | 689.08 | 1.76 |
| fs_cold_temp_27.0_vdd_1.8 | 3 | 457.97 | 601.87 | 3.04 |
| sf_hot_temp_27.0_vdd_1.8 | 1 | 442.10 | 722.01 | 0.47 |
| ss_cold_temp_27.0_vdd_1.8 | 1 | 430.73 | 610.46 | 2.66 |
| tt_temp_27.0_vdd_1.8 | 2 | 454.86 | 654.55 | 1.98 |
