# Split spread at sense enable

The trim search reads row 15 of each die at every code at 1.8 V and 27 C with TEST high, and prints each data column's split at sense enable and the test column's split at each code.

This record was written by benches/spread.py from the 47 runs of this command:

    make spread SPREAD_RUNS=build/s1/spec/trim

The spreads come from the 25 dies with mismatch (5 tt, 5 ss, 5 ff, 5 fs, 5 sf), and the curves from the 5 dies without mismatch. The 17 runs at another supply and temperature repeat the search of a die already counted, so they are left out. Every die is read at all eight codes, so each table gives every code. Fractions are of the die's mean data split at that code.

A sample has the same mismatch seed at every corner, and these dies carry 5 seeds (1, 2, 3, 4, 5). So each draw is seen at more than one process, and a figure pooled over processes rests on 5 draws, no more than one process's figure does.

## Figures

The cell sigma is the root mean square of each cell's split about its own die's mean, with seven degrees of freedom to a die, pooled over dies. The sigma of die means is taken over the dies of one process against the mean of their means. The test offset is the test split against its die's mean data split, and its sigma is taken about the mean offset. The weakest-of-8 gap is the least of the die's eight cells against the die's mean. The expected weakest of 8 and the estimated weakest of 128 are the expected least of 8 and of 128 normal draws at the pooled cell sigma.

## Cell spread within a die

Sigma of one cell about its die's mean, in percent.

| Code | All dies | tt | ss | ff | fs | sf |
|---|---|---|---|---|---|---|
| 0 | 12.0 | 12.0 | 12.2 | 11.7 | 13.0 | 11.3 |
| 1 | 11.6 | 11.6 | 11.7 | 11.4 | 12.5 | 10.9 |
| 2 | 11.1 | 11.1 | 11.2 | 10.9 | 12.0 | 10.3 |
| 3 | 10.8 | 10.8 | 10.9 | 10.7 | 11.7 | 10.0 |
| 4 | 10.4 | 10.3 | 10.4 | 10.3 | 11.3 | 9.5 |
| 5 | 10.1 | 10.1 | 10.1 | 10.1 | 11.1 | 9.2 |
| 6 | 9.8 | 9.8 | 9.8 | 9.8 | 10.8 | 8.9 |
| 7 | 9.6 | 9.6 | 9.6 | 9.6 | 10.6 | 8.7 |

## Spread of die means

Sigma of the die means of one process, in percent of their mean.

| Code | tt | ss | ff | fs | sf |
|---|---|---|---|---|---|
| 0 | 9.4 | 9.2 | 9.4 | 9.4 | 9.4 |
| 1 | 8.5 | 8.4 | 8.5 | 8.7 | 8.6 |
| 2 | 7.8 | 7.5 | 8.3 | 7.9 | 7.8 |
| 3 | 7.4 | 7.0 | 7.7 | 7.5 | 7.3 |
| 4 | 6.8 | 6.5 | 7.2 | 7.0 | 6.7 |
| 5 | 6.4 | 6.1 | 6.7 | 6.7 | 6.3 |
| 6 | 6.1 | 5.8 | 6.5 | 6.4 | 5.9 |
| 7 | 5.9 | 5.6 | 6.3 | 6.2 | 5.6 |

## Test column

The test split against its die's mean data split, over all dies with mismatch, in percent.

| Code | Dies | Mean offset | Sigma |
|---|---|---|---|
| 0 | 25 | +21.7 | 5.7 |
| 1 | 25 | +18.5 | 5.3 |
| 2 | 25 | +15.4 | 5.2 |
| 3 | 25 | +13.7 | 5.1 |
| 4 | 25 | +11.5 | 4.8 |
| 5 | 25 | +10.4 | 4.5 |
| 6 | 25 | +9.4 | 4.4 |
| 7 | 25 | +8.8 | 4.3 |

## Weakest cell

The search reads row 15 only, so the weakest-of-128 gap is an estimate from row 15's eight cells, at 2.59 times the cell sigma. It assumes that every row's cells spread as row 15's do. The gaps are in percent of the die's mean.

| Code | Mean weakest of 8 | Least weakest of 8 | Expected weakest of 8 | Estimated weakest of 128 |
|---|---|---|---|---|
| 0 | -18.0 | -22.6 | -17.2 | -31.3 |
| 1 | -17.4 | -21.9 | -16.5 | -30.2 |
| 2 | -16.7 | -21.0 | -15.8 | -28.8 |
| 3 | -16.3 | -20.6 | -15.4 | -28.1 |
| 4 | -15.6 | -19.9 | -14.8 | -26.9 |
| 5 | -15.3 | -19.5 | -14.4 | -26.3 |
| 6 | -14.9 | -19.1 | -14.0 | -25.5 |
| 7 | -14.6 | -18.8 | -13.7 | -25.0 |

## Dies without mismatch

Mean data split at each code, in mV. The last column is the largest difference between two columns at any code, in mV, which is what the columns differ by without mismatch.

| Corner | Process | TRIM_OK code | Code 0 | Code 1 | Code 2 | Code 3 | Code 4 | Code 5 | Code 6 | Code 7 | Column difference |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | tt | 3 | 422.8 | 474.0 | 543.1 | 587.9 | 661.7 | 703.3 | 753.8 | 790.3 | 0.17 |
| ss_cold | ss | 2 | 427.9 | 492.9 | 578.5 | 635.7 | 725.6 | 777.8 | 841.0 | 887.0 | 0.14 |
| ff_hot | ff | 4 | 406.8 | 448.8 | 506.9 | 531.6 | 593.3 | 624.3 | 664.1 | 691.8 | 0.21 |
| fs_cold | fs | 4 | 345.4 | 389.1 | 450.3 | 489.5 | 555.8 | 592.6 | 638.1 | 670.5 | 0.14 |
| sf_hot | sf | 2 | 527.3 | 587.7 | 667.1 | 718.5 | 800.2 | 847.2 | 903.8 | 943.9 | 0.22 |

## Dies with mismatch

Each die at its TRIM_OK code, with the data columns' mean split and the test split in mV and its weakest-of-8 gap in percent.

| Corner | Process | Sample | TRIM_OK code | Split code | trim_failed | Data mean | Test split | Weakest of 8 |
|---|---|---|---|---|---|---|---|---|
| tt | tt | 1 | 3 | 0 | 0 | 614.5 | 712.6 | -14.5 |
| tt | tt | 2 | 4 | 0 | 0 | 620.0 | 720.5 | -14.4 |
| tt | tt | 3 | 3 | 0 | 0 | 585.1 | 665.5 | -16.7 |
| tt | tt | 4 | 3 | 0 | 0 | 611.2 | 702.0 | -19.1 |
| tt | tt | 5 | 2 | 0 | 0 | 628.1 | 678.5 | -16.1 |
| ss_cold | ss | 1 | 2 | 0 | 0 | 604.8 | 680.2 | -14.9 |
| ss_cold | ss | 2 | 3 | 0 | 0 | 592.1 | 678.2 | -14.9 |
| ss_cold | ss | 3 | 2 | 0 | 0 | 575.9 | 638.5 | -17.6 |
| ss_cold | ss | 4 | 2 | 0 | 0 | 601.8 | 672.5 | -19.7 |
| ss_cold | ss | 5 | 2 | 0 | 0 | 660.7 | 686.3 | -16.2 |
| ff_hot | ff | 1 | 4 | 0 | 0 | 620.1 | 737.5 | -13.9 |
| ff_hot | ff | 2 | 5 | 0 | 0 | 593.0 | 702.6 | -14.4 |
| ff_hot | ff | 3 | 4 | 0 | 0 | 592.3 | 683.9 | -15.6 |
| ff_hot | ff | 4 | 4 | 0 | 0 | 615.8 | 723.0 | -18.3 |
| ff_hot | ff | 5 | 4 | 0 | 0 | 680.0 | 742.1 | -15.1 |
| fs_cold | fs | 1 | 4 | 0 | 0 | 581.0 | 655.3 | -15.0 |
| fs_cold | fs | 2 | 5 | 0 | 0 | 551.3 | 638.7 | -15.1 |
| fs_cold | fs | 3 | 4 | 0 | 0 | 562.6 | 620.5 | -17.9 |
| fs_cold | fs | 4 | 4 | 0 | 0 | 579.7 | 649.1 | -19.9 |
| fs_cold | fs | 5 | 4 | 0 | 0 | 628.3 | 662.0 | -16.3 |
| sf_hot | sf | 1 | 1 | 0 | 0 | 616.2 | 744.0 | -14.8 |
| sf_hot | sf | 2 | 2 | 0 | 0 | 628.7 | 743.0 | -15.0 |
| sf_hot | sf | 3 | 2 | 0 | 0 | 653.2 | 752.4 | -15.6 |
| sf_hot | sf | 4 | 2 | 0 | 0 | 691.8 | 800.8 | -18.5 |
| sf_hot | sf | 5 | 1 | 0 | 0 | 688.7 | 747.2 | -16.1 |
