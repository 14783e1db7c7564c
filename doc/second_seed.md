# Trim on a second seed

These runs are dies with mismatch from a draw of samples other than CI's, 10 at ff_hot and 10 at fs_cold. Their seeds run from 20001 to 20010, and a sample's number is its seed. Each die is searched at 1.8 V and 27 C and read at its corner, where ff_hot reads all 16 rows. A sample's seed is the same at every corner, so the corners see the same draws.

This record was written by benches/second_seed.py from the runs of these commands:

    signoff sim signoff/sram16x8.toml trim_all_rows --corner ff_hot --samples 10 --seed 2 -j 3 --out build/second_seed/ff_hot
    signoff sim signoff/sram16x8.toml trim --corner fs_cold --samples 10 --seed 2 -j 3 --out build/second_seed/fs_cold

The 13 runs without mismatch or at another supply and temperature are left out.

## Dies

The code from TRIM_OK is the die's code. The split code is the one that the data split alone would give. The split is the least over the rows read at the corner with the die's code, in mV.

| Corner | Sample | Code from TRIM_OK | Code from split | Split (mV) | Rows read | trim_failed | Result |
|---|---|---|---|---|---|---|---|
| ff_hot | 20001 | 3 | 0 | 339.27 | 16 | 0 | trimmed |
| ff_hot | 20002 | 4 | 0 | 427.66 | 16 | 0 | trimmed |
| ff_hot | 20003 | 4 | 0 | 374.23 | 16 | 0 | trimmed |
| ff_hot | 20004 | 4 | 0 | 396.92 | 16 | 0 | trimmed |
| ff_hot | 20005 | 3 | 0 | 325.55 | 16 | 0 | trimmed |
| ff_hot | 20006 | 3 | 0 | 383.79 | 16 | 0 | trimmed |
| ff_hot | 20007 | 3 | 0 | 359.43 | 16 | 0 | trimmed |
| ff_hot | 20008 | 3 | 0 | 373.99 | 16 | 0 | trimmed |
| ff_hot | 20009 | 5 | 0 | 393.21 | 16 | 0 | trimmed |
| ff_hot | 20010 | 4 | 0 | 426.75 | 16 | 0 | trimmed |
| fs_cold | 20001 | 4 | 0 | 542.75 | 2 | 0 | trimmed |
| fs_cold | 20002 | 4 | 0 | 478.65 | 2 | 0 | trimmed |
| fs_cold | 20003 | 4 | 0 | 434.20 | 2 | 0 | trimmed |
| fs_cold | 20004 | 4 | 0 | 431.58 | 2 | 0 | trimmed |
| fs_cold | 20005 | 3 | 0 | 403.27 | 2 | 0 | trimmed |
| fs_cold | 20006 | 4 | 0 | 521.71 | 2 | 0 | trimmed |
| fs_cold | 20007 | 4 | 0 | 428.96 | 2 | 0 | trimmed |
| fs_cold | 20008 | 4 | 0 | 543.43 | 2 | 0 | trimmed |
| fs_cold | 20009 | 5 | 0 | 506.21 | 2 | 0 | trimmed |
| fs_cold | 20010 | 4 | 0 | 540.15 | 2 | 0 | trimmed |

## Failures

Trim failures, failed reads and splits below 120 mV, with their causes.

No die failed.

## Counts

| Corner | Dies | Trimmed | Missed | Rejected | Search read failed | Corner read failed | Split below 120 mV | Codes unlike the split's |
|---|---|---|---|---|---|---|---|---|
| ff_hot | 10 | 10 | 0 | 0 | 0 | 0 | 0 | 10 |
| fs_cold | 10 | 10 | 0 | 0 | 0 | 0 | 0 | 10 |
