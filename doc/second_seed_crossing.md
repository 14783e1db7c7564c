# Trim on a second seed at 1.62 V and 105 C

These runs are dies with mismatch from a draw of samples other than CI's, 10 at tt and 10 at ff_hot. Their seeds run from 20001 to 20010, and a sample's number is its seed. Each die is searched at 1.8 V and 27 C and read at 1.62 V and 105 C with its corner's process and passives, where tt and ff_hot read all 16 rows. A sample's seed is the same at every corner, so the corners see the same draws.

This record was written by benches/second_seed.py from the runs of this command:

    signoff sim signoff/sram16x8.toml trim --corner tt,ff_hot --at vdd=1.62 --at temp=105 --samples 10 --seed 2 -j 4 --out build/second_seed/crossing

The 2 runs without mismatch or at another supply and temperature are left out.

## Dies

The code from TRIM_OK is the die's code. The split code is the one that the data split alone would give. The split is the least over the rows read at the corner with the die's code, in mV.

| Corner | Sample | Code from TRIM_OK | Code from split | Split (mV) | Rows read | trim_failed | Result |
|---|---|---|---|---|---|---|---|
| tt | 20001 | 2 | 0 | 257.09 | 16 | 0 | trimmed |
| tt | 20002 | 3 | 0 | 332.77 | 16 | 0 | trimmed |
| tt | 20003 | 3 | 0 | 275.61 | 16 | 0 | trimmed |
| tt | 20004 | 3 | 0 | 303.01 | 16 | 0 | trimmed |
| tt | 20005 | 2 | 0 | 251.44 | 16 | 0 | trimmed |
| tt | 20006 | 2 | 0 | 305.76 | 16 | 0 | trimmed |
| tt | 20007 | 2 | 0 | 280.66 | 16 | 0 | trimmed |
| tt | 20008 | 2 | 0 | 294.58 | 16 | 0 | trimmed |
| tt | 20009 | 4 | 0 | 318.95 | 16 | 0 | trimmed |
| tt | 20010 | 3 | 0 | 337.92 | 16 | 0 | trimmed |
| ff_hot | 20001 | 3 | 0 | 249.90 | 16 | 0 | trimmed |
| ff_hot | 20002 | 4 | 0 | 337.54 | 16 | 0 | trimmed |
| ff_hot | 20003 | 4 | 0 | 286.02 | 16 | 0 | trimmed |
| ff_hot | 20004 | 4 | 0 | 307.59 | 16 | 0 | trimmed |
| ff_hot | 20005 | 3 | 0 | 240.25 | 16 | 0 | trimmed |
| ff_hot | 20006 | 3 | 0 | 300.75 | 16 | 0 | trimmed |
| ff_hot | 20007 | 3 | 0 | 276.73 | 16 | 0 | trimmed |
| ff_hot | 20008 | 3 | 0 | 290.30 | 16 | 0 | trimmed |
| ff_hot | 20009 | 5 | 0 | 290.63 | 16 | 0 | trimmed |
| ff_hot | 20010 | 4 | 0 | 345.51 | 16 | 0 | trimmed |

## Failures

Trim failures, failed reads and splits below 120 mV, with their causes.

No die failed.

## Counts

| Corner | Dies | Trimmed | Missed | Rejected | Search read failed | Corner read failed | Split below 120 mV | Codes unlike the split's |
|---|---|---|---|---|---|---|---|---|
| tt | 10 | 10 | 0 | 0 | 0 | 0 | 0 | 10 |
| ff_hot | 10 | 10 | 0 | 0 | 0 | 0 | 0 | 10 |
