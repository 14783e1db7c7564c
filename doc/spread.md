# Split spread at sense enable

The trim search reads row 15 of each die at every code at 1.8 V and 27 C with TEST high, and prints each data column's split at sense enable and the test column's split at each code.

This record was written by benches/spread.py from the 41 runs of this command:

    make spread SPREAD_RUNS=build/s18/spec1/spec/trim

The spreads come from the 25 dies with mismatch (5 tt, 5 ss, 5 ff, 5 fs, 5 sf), and the curves from the 5 dies without mismatch. The 11 runs at another supply and temperature repeat the search of a die already counted, so they are left out. Every die is read at all eight codes, so each table gives every code. Fractions are of the die's mean data split at that code.

A sample has the same mismatch seed at every corner, and these dies carry 5 seeds (1, 2, 3, 4, 5). So each draw is seen at more than one process, and a figure pooled over processes rests on 5 draws, no more than one process's figure does.

## Figures

The cell sigma is the root mean square of each cell's split about its own die's mean, with seven degrees of freedom to a die, pooled over dies. The sigma of die means is taken over the dies of one process against the mean of their means. The test offset is the test split against its die's mean data split, and its sigma is taken about the mean offset. The weakest-of-8 gap is the least of the die's eight cells against the die's mean. The expected weakest of 8 and the estimated weakest of 128 are the expected least of 8 and of 128 normal draws at the pooled cell sigma.

## Cell spread within a die

Sigma of one cell about its die's mean, in percent.

| Code | All dies | tt | ss | ff | fs | sf |
|---|---|---|---|---|---|---|
| 0 | 16.0 | 15.9 | 15.9 | 16.0 | 18.0 | 14.2 |
| 1 | 14.9 | 14.8 | 14.6 | 15.0 | 16.5 | 13.4 |
| 2 | 13.7 | 13.6 | 13.4 | 14.0 | 15.0 | 12.6 |
| 3 | 13.1 | 13.1 | 12.7 | 13.4 | 14.3 | 12.2 |
| 4 | 12.3 | 12.3 | 12.0 | 12.6 | 13.3 | 11.5 |
| 5 | 12.0 | 11.9 | 11.6 | 12.3 | 12.9 | 11.1 |
| 6 | 11.5 | 11.5 | 11.1 | 11.9 | 12.5 | 10.7 |
| 7 | 11.3 | 11.2 | 10.8 | 11.6 | 12.2 | 10.4 |

## Spread of die means

Sigma of the die means of one process, in percent of their mean.

| Code | tt | ss | ff | fs | sf |
|---|---|---|---|---|---|
| 0 | 14.7 | 14.5 | 14.6 | 15.7 | 13.6 |
| 1 | 12.6 | 12.1 | 13.0 | 13.3 | 12.2 |
| 2 | 10.8 | 10.1 | 11.1 | 11.2 | 10.6 |
| 3 | 9.9 | 9.1 | 10.2 | 10.1 | 9.7 |
| 4 | 8.7 | 8.0 | 9.4 | 8.9 | 8.6 |
| 5 | 8.1 | 7.5 | 8.5 | 8.4 | 8.1 |
| 6 | 7.5 | 7.0 | 8.1 | 7.9 | 7.5 |
| 7 | 7.2 | 6.6 | 7.9 | 7.5 | 7.2 |

## Test column

The test split against its die's mean data split, over all dies with mismatch, in percent.

| Code | Dies | Mean offset | Sigma |
|---|---|---|---|
| 0 | 25 | +63.3 | 13.8 |
| 1 | 25 | +50.6 | 11.2 |
| 2 | 25 | +39.1 | 9.7 |
| 3 | 25 | +33.4 | 9.1 |
| 4 | 25 | +26.2 | 8.0 |
| 5 | 25 | +23.0 | 7.6 |
| 6 | 25 | +19.8 | 7.2 |
| 7 | 25 | +17.8 | 7.0 |

## Weakest cell

The search reads row 15 only, so the weakest-of-128 gap is an estimate from row 15's eight cells, at 2.59 times the cell sigma. It assumes that every row's cells spread as row 15's do. The gaps are in percent of the die's mean.

| Code | Mean weakest of 8 | Least weakest of 8 | Expected weakest of 8 | Estimated weakest of 128 |
|---|---|---|---|---|
| 0 | -23.3 | -32.0 | -22.8 | -41.6 |
| 1 | -21.8 | -29.1 | -21.2 | -38.6 |
| 2 | -20.2 | -26.4 | -19.5 | -35.6 |
| 3 | -19.4 | -25.1 | -18.7 | -34.1 |
| 4 | -18.4 | -23.5 | -17.6 | -32.0 |
| 5 | -17.9 | -22.8 | -17.1 | -31.1 |
| 6 | -17.3 | -22.0 | -16.4 | -29.9 |
| 7 | -16.9 | -21.5 | -16.0 | -29.2 |

## Dies without mismatch

Mean data split at each code, in mV. The last column is the largest difference between two columns at any code, in mV, which is what the columns differ by without mismatch.

| Corner | Process | TRIM_OK code | Code 0 | Code 1 | Code 2 | Code 3 | Code 4 | Code 5 | Code 6 | Code 7 | Column difference |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | tt | 4 | 160.6 | 205.4 | 270.6 | 314.4 | 388.9 | 433.1 | 486.4 | 525.8 | 0.17 |
| ss_cold | ss | 3 | 166.5 | 226.1 | 311.0 | 369.7 | 463.5 | 519.8 | 588.5 | 638.7 | 0.14 |
| ff_hot | ff | 5 | 153.0 | 188.0 | 233.4 | 264.0 | 323.4 | 353.4 | 394.3 | 422.9 | 0.21 |
| fs_cold | fs | 4 | 109.8 | 148.1 | 204.9 | 243.5 | 310.5 | 348.5 | 397.5 | 431.7 | 0.14 |
| sf_hot | sf | 2 | 234.5 | 288.1 | 363.7 | 414.2 | 498.0 | 548.6 | 609.6 | 653.6 | 0.21 |

## Dies with mismatch

Each die at its TRIM_OK code, with the data columns' mean split and the test split in mV and its weakest-of-8 gap in percent.

| Corner | Process | Sample | TRIM_OK code | Split code | trim_failed | Data mean | Test split | Weakest of 8 |
|---|---|---|---|---|---|---|---|---|
| tt | tt | 1 | 3 | 2 | 0 | 347.8 | 485.1 | -17.0 |
| tt | tt | 2 | 4 | 2 | 0 | 367.7 | 480.2 | -17.1 |
| tt | tt | 3 | 4 | 2 | 0 | 406.0 | 508.7 | -18.6 |
| tt | tt | 4 | 4 | 2 | 0 | 391.2 | 504.2 | -21.9 |
| tt | tt | 5 | 3 | 1 | 0 | 385.2 | 472.3 | -18.8 |
| ss_cold | ss | 1 | 2 | 1 | 0 | 343.4 | 460.3 | -17.2 |
| ss_cold | ss | 2 | 3 | 2 | 0 | 345.4 | 445.1 | -17.5 |
| ss_cold | ss | 3 | 3 | 2 | 0 | 385.9 | 474.8 | -19.5 |
| ss_cold | ss | 4 | 3 | 2 | 0 | 370.8 | 467.1 | -22.5 |
| ss_cold | ss | 5 | 2 | 1 | 0 | 378.3 | 448.1 | -19.0 |
| ff_hot | ff | 1 | 4 | 2 | 0 | 359.8 | 508.1 | -16.4 |
| ff_hot | ff | 2 | 6 | 3 | 0 | 379.7 | 500.7 | -16.8 |
| ff_hot | ff | 3 | 5 | 2 | 0 | 369.1 | 485.5 | -18.1 |
| ff_hot | ff | 4 | 5 | 3 | 0 | 359.7 | 484.7 | -22.3 |
| ff_hot | ff | 5 | 4 | 1 | 0 | 393.6 | 493.3 | -18.3 |
| fs_cold | fs | 1 | 4 | 3 | 0 | 341.6 | 449.4 | -17.2 |
| fs_cold | fs | 2 | 5 | 4 | 0 | 326.3 | 420.5 | -17.6 |
| fs_cold | fs | 3 | 4 | 3 | 0 | 333.7 | 416.0 | -20.5 |
| fs_cold | fs | 4 | 5 | 4 | 0 | 351.6 | 440.8 | -22.8 |
| fs_cold | fs | 5 | 4 | 2 | 0 | 368.6 | 438.2 | -19.0 |
| sf_hot | sf | 1 | 2 | 0 | 0 | 402.1 | 564.7 | -16.7 |
| sf_hot | sf | 2 | 3 | 1 | 0 | 394.9 | 525.6 | -17.3 |
| sf_hot | sf | 3 | 2 | 1 | 0 | 368.0 | 500.1 | -18.4 |
| sf_hot | sf | 4 | 3 | 1 | 0 | 416.5 | 554.5 | -21.7 |
| sf_hot | sf | 5 | 2 | 0 | 0 | 451.0 | 547.7 | -18.4 |
