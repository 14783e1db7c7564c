# TRIM_OK threshold

## Design

A tester sets each die's trim code from TRIM_OK at 1.8 V and 27 C, so the test column decides every die's code. Its eight test cells share a test wordline and discharge BLT together, and both test bitlines carry the load of eight data columns, so BLT falls at the rate of the die's mean cell on one column's load. BLBT steps down when a reference node of the same kinds of capacitance as one data column, cleared in precharge, is shared with it as precharge ends. TRIM_OK is high when the held BLT is below the held BLBT. The step is a ratio of like capacitances, about 0.16 of VDD, and it moves by 8 mV over the five processes with their capacitor corners. What the test column cannot see is each cell's own spread about its die's mean, so the threshold must carry the gap of the weakest cell.

## The spread

The document 'Split spread at sense enable' holds the spread of the split at SAE on the dies of the sign-off run, read from the trim searches (row 15, eight columns, 1.8 V and 27 C, every code). It was written by `make spread SPREAD_RUNS=build/s18/spec1/spec/trim`, which read the 41 trim runs of `signoff run signoff/sram16x8.toml --only spec` on the tree of the commit that lands this test column. The figures at code 4, where most dies land, are below.

| Term | Code 4 | Code 0 |
|---|---|---|
| One cell about its die's mean, sigma | 12.3% | 16.0% |
| Die means of one process, sigma | 8.0 to 9.4% | 13.6 to 15.7% |
| Test split about its die's mean data split, sigma | 8.0% | 13.8% |
| Test split about its die's mean data split, mean offset | +26.2% | +63.3% |
| Weakest of row 15's eight cells below the die's mean, least over 25 dies | 23.5% | 32.0% |
| Weakest of 128 below the die's mean, estimated at 2.59 sigma | 32.0% | 41.6% |

The test split's sigma about its die's mean fell from 20% with one test cell to 8.0%. It is larger than the 4.3% that eight cells' mean alone would give, because the test wordline's and the hold's own gate mismatch also move it. The mean offset is the later hold of the test amplifier (its held split is read 18 ps further into the test column's fall than SAE into a data column's), and it is common to every die, so it moves the flip and not its spread.

## Budget

A die so trimmed must keep its weakest cell at 120 mV at ff, 1.62 V and 105 C. On the die without mismatch at ff the split there kept 0.596 of its 1.8 V, 27 C value at its code 5 (210.7 against 353.3 mV), and the weakest cell of 128 sits 32% below the die's mean with about 3% more for the other side of each cell, which one pattern does not read. The die's mean data split at 1.8 V and 27 C must then be 120 / (0.596 x 0.65), about 310 mV. The test column's own errors add by root sum of squares, its split's 8.0% about the die's mean, the test amplifier's 8.8 mV of offset (the project's test_offset row, 2.4% of 370 mV) and the step's 1.4% over the processes, to 8.5%. One sigma of them places the flip at about 336 mV of mean data split, and two at 363 mV.

| Term | Value | Source |
|---|---|---|
| Split at the crossing, least | 120 mV | the specification's split row |
| Crossing over 1.8 V and 27 C, ff die without mismatch | 0.596 | trim bench, code 5 |
| Weakest of 128 and the unread side | 35% | spread record, code 4 |
| Mean data split needed at 1.8 V and 27 C | 310 mV | 120 / (0.596 x 0.65) |
| Test column's random terms, root sum of squares | 8.5% | spread record, test_offset row, flip record |
| Flip placed at one sigma, two sigma | 336 mV, 363 mV | |

The dies of the sign-off run bear this out. The five ff dies with mismatch, trimmed at codes 4 to 6 with row 15's mean split at 360 to 394 mV, split 122.8 to 153.2 mV on their weakest of 128 cells at the crossing, so the weakest cell there keeps 0.31 to 0.40 of the die's mean at 1.8 V and 27 C.

## Placement

The step is set so that the die without mismatch at every process crosses it between codes 2 and 5. With the reference at one data column's load the step is 285 to 293 mV, and TRIM_OK first rises at code 4 at tt and fs, 3 at ss, 5 at ff and 2 at sf. In mean data split the flip lies between the splits of the codes either side of it, which span 314 to 389 mV at tt, 311 to 370 (ss), 323 to 353 (ff), 243 to 310 (fs) and 288 to 364 mV (sf). The flip sits near the one-sigma placement at tt, ss and ff and below it at fs. The ff and fs curves leave no room for more, since code 5 gives them only 353 and 349 mV. The 25 dies with mismatch of the sign-off run picked codes 2 to 6 and none failed, and at their codes row 15's mean split was 326 to 451 mV.

The threshold bench finds the flip in the whole macro at each process. It runs the search, then draws a bench current from BLT after precharge in the code below the one where TRIM_OK first rises, coarse then fine, and reports the test split at the hold where TRIM_OK flips and the step beside it (`make threshold`, recorded in the document 'TRIM_OK flip at 1.8 V and 27 C').

| Process | tt | ss | ff | fs | sf |
|---|---|---|---|---|---|
| Code below the first TRIM_OK | 3 | 2 | 4 | 3 | 1 |
| Step (mV) | 288.1 | 282.4 | 291.5 | 291.4 | 283.6 |
| Test split at the hold where TRIM_OK flips (mV) | 449.7 | 428.4 | 474.1 | 410.6 | 506.2 |
| Resolution of the search (mV) | 2.5 | 3.6 | 2.5 | 2.8 | 3.0 |

The test amplifier flips 128 to 223 mV above the step in its held split, highest at sf and lowest at fs. In a scratch read of row 15 at tt, code 0, with the final hold and the reference then at 1.3 columns, the rising hold kicked the held BLB up by about 260 mV and the held BL by about 120 mV, so the held inputs do not keep the bitlines' difference, and the flip is set by the step and the switches together. The test split itself runs above the data split by a process-dependent amount (at sf code 1 it reads 436 mV against a data split of 288 mV, at fs code 1 254 against 148 mV), so the flips in held split differ more between processes than the codes that they pick.
