# Trim on a second seed

These runs are dies with mismatch from a draw of samples other than CI's, 10 at ff_hot and 10 at fs_cold. Their seeds run from 20001 to 20010, and a sample's number is its seed. Each die is searched at 1.8 V and 27 C and read at its corner, where ff_hot reads all 16 rows. A sample's seed is the same at every corner, so the corners see the same draws.

This record was written by benches/second_seed.py from the runs of these commands:

    signoff sim signoff/sram16x8.toml trim_all_rows --corner ff_hot --samples 10 --seed 2 -j 4 --out build/second_seed/ff_hot
    signoff sim signoff/sram16x8.toml trim --corner fs_cold --samples 10 --seed 2 -j 4 --out build/second_seed/fs_cold

The 13 runs without mismatch or at another supply and temperature are left out.

## Dies

The code from TRIM_OK is the die's code. The split code is the one that the data split alone would give. The split is the least over the rows read at the corner with the die's code, in mV.

| Corner | Sample | Code from TRIM_OK | Code from split | Split (mV) | Rows read | trim_failed | Result |
|---|---|---|---|---|---|---|---|
| ff_hot | 20001 | 4 | 2 | 163.11 | 16 | 0 | trimmed |
| ff_hot | 20002 | 5 | 3 | 226.29 | 16 | 0 | trimmed |
| ff_hot | 20003 | 4 | 3 | 169.66 | 16 | 0 | trimmed |
| ff_hot | 20004 | 4 | 4 | 196.34 | 16 | 0 | trimmed |
| ff_hot | 20005 | 4 | 3 | 162.94 | 16 | 0 | trimmed |
| ff_hot | 20006 | 4 | 2 | 203.75 | 16 | 0 | trimmed |
| ff_hot | 20007 | 4 | 4 | 190.26 | 16 | 0 | trimmed |
| ff_hot | 20008 | 4 | 1 | 210.94 | 16 | 0 | trimmed |
| ff_hot | 20009 | 6 | 3 | 209.59 | 16 | 0 | trimmed |
| ff_hot | 20010 | 5 | 3 | 223.79 | 16 | 0 | trimmed |
| fs_cold | 20001 | 4 | 2 | 300.79 | 2 | 0 | trimmed |
| fs_cold | 20002 | 5 | 4 | 312.03 | 2 | 0 | trimmed |
| fs_cold | 20003 | 4 | 4 | 246.02 | 2 | 0 | trimmed |
| fs_cold | 20004 | 4 | 4 | 260.17 | 2 | 0 | trimmed |
| fs_cold | 20005 | 4 | 4 | 262.93 | 2 | 0 | trimmed |
| fs_cold | 20006 | 4 | 2 | 301.90 | 2 | 0 | trimmed |
| fs_cold | 20007 | 4 | 4 | 238.61 | 2 | 0 | trimmed |
| fs_cold | 20008 | 4 | 2 | 345.30 | 2 | 0 | trimmed |
| fs_cold | 20009 | 5 | 3 | 313.38 | 2 | 0 | trimmed |
| fs_cold | 20010 | 4 | 3 | 305.74 | 2 | 0 | trimmed |

## Failures

Trim failures, failed reads and splits below 120 mV, with their causes.

No die failed.

## Counts

| Corner | Dies | Trimmed | Missed | Rejected | Search read failed | Corner read failed | Split below 120 mV | Codes unlike the split's |
|---|---|---|---|---|---|---|---|---|
| ff_hot | 10 | 10 | 0 | 0 | 0 | 0 | 0 | 8 |
| fs_cold | 10 | 10 | 0 | 0 | 0 | 0 | 0 | 6 |
