# All 16 rows of the ff_hot dies

Written by benches/record.py from the runs of this command:

    make all-rows

| Run | code | trim_failed | rows_read | split_mv | access_ns | least_window_ps |
|---|---|---|---|---|---|---|
| ff_hot_sample_1 | 4 | 0 | 16 | 411.17 | 0.6839 | 58.9 |
| ff_hot_sample_2 | 5 | 0 | 16 | 427.36 | 0.6846 | 59.7 |
| ff_hot_sample_3 | 4 | 0 | 16 | 401.50 | 0.6839 | 58.0 |
| ff_hot_sample_4 | 4 | 0 | 16 | 402.81 | 0.6887 | 61.8 |
| ff_hot_sample_5 | 4 | 0 | 16 | 423.96 | 0.6839 | 60.7 |
