# All 16 rows of the ff_hot dies

Written by benches/record.py from the runs of this command:

    make all-rows

| Run | code | trim_failed | rows_read | split_mv | access_ns | least_window_ps |
|---|---|---|---|---|---|---|
| ff_hot_sample_1 | 4 | 0 | 16 | 165.45 | 0.6654 | 32.0 |
| ff_hot_sample_2 | 7 | 1 | 16 | 240.68 | 0.6699 | 40.7 |
| ff_hot_sample_3 | 3 | 0 | 16 | 127.88 | 0.6648 | 26.9 |
| ff_hot_sample_4 | 4 | 0 | 16 | 148.16 | 0.6625 | 29.6 |
| ff_hot_sample_5 | 4 | 0 | 16 | 167.49 | 0.6646 | 30.6 |
