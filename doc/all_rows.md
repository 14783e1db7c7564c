# All 16 rows of the ff_hot dies

Written by benches/record.py from the runs of this command:

    make all-rows

| Run | code | trim_failed | rows_read | split_mv | access_ns | least_window_ps |
|---|---|---|---|---|---|---|
| ff_hot_sample_1 | 4 | 0 | 16 | 160.76 | 0.6627 | 31.0 |
| ff_hot_sample_2 | 4 | 0 | 16 | 218.71 | 0.6665 | 35.6 |
| ff_hot_sample_3 | 6 | 0 | 16 | 243.24 | 0.6740 | 40.8 |
| ff_hot_sample_4 | 3 | 0 | 16 | 152.00 | 0.6634 | 30.2 |
| ff_hot_sample_5 | 2 | 0 | 16 | 137.32 | 0.6575 | 27.7 |
