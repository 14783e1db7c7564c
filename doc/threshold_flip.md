# TRIM_OK flip at 1.8 V and 27 C

Written by benches/record.py from the runs of this command:

    make threshold

| Run | scan_code | reference_mv | threshold_mv | threshold_resolution_mv |
|---|---|---|---|---|
| ff_hot_temp_27.0_vdd_1.8 | 4 | 291.46 | 474.13 | 2.48 |
| fs_cold_temp_27.0_vdd_1.8 | 3 | 291.37 | 410.63 | 2.84 |
| sf_hot_temp_27.0_vdd_1.8 | 1 | 283.58 | 506.22 | 3.03 |
| ss_cold_temp_27.0_vdd_1.8 | 2 | 282.42 | 428.41 | 3.59 |
| tt_temp_27.0_vdd_1.8 | 3 | 288.07 | 449.74 | 2.45 |
