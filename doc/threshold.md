# TRIM_OK threshold

## Design

A tester sets each die's trim code from TRIM_OK at 1.8 V and 27 C, so the test column decides every die's code. Its eight test cells share a test wordline and discharge BLT together, and both test bitlines carry the load of eight data columns, so BLT falls at the rate of the die's mean cell on one column's load. BLBT steps down when a reference node of the same kinds of capacitance as two and a half data columns, cleared in precharge, is shared with it as precharge ends. TRIM_OK is high when the held BLT is below the held BLBT. The step is a ratio of like capacitances, about 0.26 of VDD, and it moves by 19 mV over the five processes with their capacitor corners. What the test column cannot see is each cell's own spread about its die's mean, so the threshold must carry the gap of the weakest cell.

## The spread

The document 'Split spread at sense enable' holds the spread of the split at SAE on the dies of the sign-off run, read from the trim searches (row 15, eight columns, 1.8 V and 27 C, every code). It was written by `make spread SPREAD_RUNS=build/s1/spec/trim`, which read the trim runs of `signoff run signoff/sram16x8.toml --only spec` on the tree of the commit that narrows the replica wordline enable's stack. The figures at code 3, about where most dies land, are below.

| Term | Code 3 | Code 0 |
|---|---|---|
| One cell about its die's mean, sigma | 10.8% | 12.0% |
| Die means of one process, sigma | 7.0 to 7.7% | 9.2 to 9.4% |
| Test split about its die's mean data split, sigma | 5.1% | 5.7% |
| Test split about its die's mean data split, mean offset | +13.7% | +21.7% |
| Weakest of row 15's eight cells below the die's mean, least over 25 dies | 20.6% | 22.6% |
| Weakest of 128 below the die's mean, estimated at 2.59 sigma | 28.1% | 31.3% |

The test split's sigma about its die's mean is 5.1%, against the 3.8% that eight cells' mean alone would give at a cell sigma of 10.8%, because the test wordline's and the hold's own gate mismatch also move it. The mean offset is the later hold of the test amplifier (its held split is read about 17 ps further into the test column's fall than SAE into a data column's), and it is common to every die, so it moves the flip and not its spread. The spreads are smaller than with the shorter window before, since a longer window averages more of each cell's fall.

## Budget

A die so trimmed must keep its weakest cell at 120 mV at 1.62 V and 105 C. On the dies without mismatch the split there keeps 0.712 of its 1.8 V, 27 C value at ff (422.2 against 593.3 mV at code 4) and 0.714 at tt (419.8 against 587.9 mV at code 3), and the weakest cell of 128 sits 28% below the die's mean with about 3% more for the other side of each cell, which one pattern does not read. The die's mean data split at 1.8 V and 27 C must then be 120 / (0.712 x 0.69), about 245 mV. The test column's own errors add by root sum of squares, its split's 5.1% about the die's mean, the test amplifier's 8.8 mV of offset (the project's test_offset row, 1.3% of about 690 mV) and the step's 2.1% over the processes, to 5.7%. One sigma of them places the flip at about 259 mV of mean data split, and two at 273 mV.

| Term | Value | Source |
|---|---|---|
| Split at the crossing, least | 120 mV | the specification's split row |
| Crossing over 1.8 V and 27 C, ff die without mismatch | 0.712 | trim bench, code 4 |
| Weakest of 128 and the unread side | 31% | spread record, code 3 |
| Mean data split needed at 1.8 V and 27 C | 245 mV | 120 / (0.712 x 0.69) |
| Test column's random terms, root sum of squares | 5.7% | spread record, test_offset row, trim searches |
| Flip placed at one sigma, two sigma | 259 mV, 273 mV | |

The flip sits far above this, near 560 mV at tt, because the window that tracks the cell splits at least 345 mV at code 0 on every process. The dies of the sign-off run bear the budget out with room. The five ff dies with mismatch, trimmed at codes 4 and 5 with row 15's mean split at 592 to 680 mV, split 303.8 to 327.5 mV on their weakest of 128 cells at the crossing, and the five tt dies, trimmed at codes 2 to 4 with 585 to 628 mV, split 290.7 to 355.6 mV, so the weakest cell there keeps 0.46 to 0.57 of the die's mean at 1.8 V and 27 C.

## Placement

The step is set so that the die without mismatch at every process crosses it between codes 2 and 5. With the reference at two and a half data columns' load the step is 452 to 472 mV, and TRIM_OK first rises at code 3 at tt, 2 at ss and sf, and 4 at ff and fs. In mean data split the flip lies between the splits of the codes either side of it, which span 543 to 588 mV at tt, 493 to 579 (ss), 532 to 593 (ff), 489 to 556 (fs) and 588 to 667 mV (sf). With the load of 2.0 and 2.2 columns on the 0.84 um stack of the attempts, the codes were 3, 2, 4, 4, 2 and 4, 3, 5, 5, 2 (design notes, 'The split at hot low supply over the whole range'). The 25 dies with mismatch of the sign-off run picked codes 1 to 5 and none failed, and at their codes row 15's mean split was 551 to 692 mV.

The threshold bench finds the flip in the whole macro at each process. It runs the search, then draws a bench current from BLT after precharge in the code below the one where TRIM_OK first rises, coarse then fine, and reports the test split at the hold where TRIM_OK flips and the step beside it (`make threshold`, recorded in the document 'TRIM_OK flip at 1.8 V and 27 C').

| Process | tt | ss | ff | fs | sf |
|---|---|---|---|---|---|
| Code below the first TRIM_OK | 2 | 1 | 3 | 3 | 1 |
| Step (mV) | 454.9 | 430.7 | 460.3 | 458.0 | 442.1 |
| Test split at the hold where TRIM_OK flips (mV) | 654.6 | 610.5 | 689.1 | 601.9 | 722.0 |
| Resolution of the search (mV) | 2.0 | 2.7 | 1.8 | 3.0 | 0.5 |

The test amplifier flips 144 to 280 mV above the step in its held split, highest at sf and lowest at fs. The step at the flip reads lower than the search's step at code 0 (452 to 472 mV), since the threshold bench's current on BLT also lowers BLT while the step is read. In a scratch read of row 15 at tt, code 0, on an earlier design with the same hold and its reference at 1.3 columns, the rising hold kicked the held BLB up by about 260 mV and the held BL by about 120 mV, so the held inputs do not keep the bitlines' difference, and the flip is set by the step and the switches together. The test split itself runs above the data split by a process-dependent amount (at sf code 1 it reads 708 mV against a data split of 588 mV, at fs code 1 478 against 389 mV, in the sign-off run's searches), so the flips in held split differ more between processes than the codes that they pick.
