# Design notes

Each note records a design failure met while bringing up the design, with its cause and the fix, or the attempts that did not fix it. The note on the split over the whole range of supply and temperature comes first, then those on the test column of eight cells and the TRIM step, then those on the sense timing over the whole range, the cost of a run, the read-energy work, the retimed sense path and the drawn replica core. Reads named 'in a scratch folder' were one read of row 15 at the corner, on the tree of that moment. The energy figures of each step are in the document 'Read energy by block'.


## The split at hot low supply over the whole range

Two rows were added to show how the split held between the five corners. The ratio bench at every crossing of 1.62 and 1.98 V with -40 and 105 C on tt, ss and ff (split_tracking_crossings) read the split at code 3 at 0.460 of its typical 310.9 mV at ff, 1.62 V and 105 C, and at 0.584 at tt there, against at least 0.6. The trim bench on all 16 rows of five trimmed tt dies at 1.62 V and 105 C (split_hot_low_supply_dies_tt) read 121.5, 150.9, 166.5, 151.7 and 118.5 mV, so one die missed 120 mV (`signoff sim signoff/sram16x8.toml ratio --corner tt,ss_cold,ff_hot --at vdd=1.62,1.98 --at temp=-40,105` and `signoff sim signoff/sram16x8.toml trim --corner tt --at vdd=1.62 --at temp=105 --samples 5`, on the tree before the change below).

The replica bitline itself followed the cell. From tt at 1.8 V and 27 C to tt at 1.62 V and 105 C, RBL took 29 and 40 ps after RWL to fall 0.3 V, and the low data bitline 56 and 78 ps after WL15, both 1.38 times longer. The window did not follow, because it is the replica term plus the fixed path less the lead, and the lead grew by 42 ps while the fixed path grew by 17 ps and the replica term by 22 ps. The lead is the gated predecoder stage that RWL skips, a NAND3 stack with its driver, and it slows more at low supply and heat than the two inverters of the SAE buffer. The split therefore followed a difference of gate chains.

The attempts below are single reads of row 15 at code 3, as the ratio bench reads, through a scratch bench that also printed the terms, in copies of the tree. The ratio is against the same tree's read at tt, 1.8 V and 27 C, and the processes are read at 1.8 V and 27 C.

| Design | Split at tt (mV) | ff, 1.62 V, 105 C | tt, 1.62 V, 105 C | Lead at tt (ps) | Window at tt (ps) |
|---|---|---|---|---|---|
| Before the change | 310.9 | 0.460 | 0.584 | 158.7 | 58.8 |
| RWLEN pull-up (XM32) 0.42/0.15 um | 650.6 | 0.563 | 0.674 | 116.0 | 102.0 |
| 16 replica cells, drawn, XM32 as before | 394.3 | 0.579 | 0.593 | 134.9 | 69.5 |
| 16 replica cells, XM32 0.42/0.15 um | 731.1 | 0.629 | 0.674 | 92.0 | 112.6 |
| SAE buffer twice as wide, XM32 0.42/0.15 um | 493.6 | 0.495 | 0.658 | 116.0 | 80.7 |
| XM32 0.42/0.2 um | 854.4 | 0.672 | 0.720 | 88.3 | 129.8 |
| Two inverters of 0.42/0.84 um before the RWLEN driver | 747.2 | 0.665 | 0.716 | 103.1 | 114.8 |
| Array and test cells with 0.25 um access devices, with those inverters | 617.6 | 0.584 | 0.689 | 106.7 | 111.1 |
| RWLEN stack (XM23 to XM26) 0.84 um | 507.6 | 0.612 | 0.698 | 134.1 | 83.7 |
| RWLEN stack 0.7 um (kept) | 589.2 | 0.641 | 0.722 | 123.7 | 94.1 |

A lead that shrinks the gap between the chains lifts the split at every code, so TRIM_OK's step had to rise with it, and the step then had to place every process's code between 1 and 5. The PMOS-limited leads failed there. With XM32 at 0.42/0.2 um and the reference node at 5.5 data columns' load, the dies without mismatch picked code 4 at tt, 3 at ss, 6 at ff and 0 at sf, and fs met TRIM_OK at no code, since its data split ran from 501 to 810 mV against 1020 to 1331 mV at sf. With the two inverters and 6 columns' load, ff and fs met TRIM_OK at no code. Doubling the test bitlines' load, so that the test split fell to about 0.6 of the data split, gave code 1 at tt and ff, 2 at fs and 0 at ss and sf with 2 columns' load on the reference, and 2 at tt, 3 at ff and 4 at fs with 2.5, so no one step placed both sf and fs. A weaker access device in the data and test cells alone made the data cell slow more at the crossing than the drawn replica cell, and lost tracking.

The kept change narrows the replica wordline enable's NAND4 stack from 1.68 to 0.7 um. RWLEN then falls behind WLEN by a stacked pull-down's delay, which grows at low supply and heat as the predecoder's NAND3 does, so the lead keeps its size over the range and shrinks by about 35 ps at tt. The test column's reference node takes the load of two and a half data columns, which puts the step at about 0.26 of VDD, and the dies without mismatch pick code 3 at tt, 2 at ss and sf, and 4 at ff and fs (with 2.0 and 2.2 columns' load on the 0.84 um stack, codes 3, 2, 4, 4, 2 and 4, 3, 5, 5, 2 at tt, ss, ff, fs and sf). Each trim was `signoff sim signoff/sram16x8.toml trim --corner tt,ss_cold,ff_hot,fs_cold,sf_hot --samples 0 --at vdd=1.8 --at temp=27` on the tree of that attempt.

`signoff run signoff/sram16x8.toml --only spec` on the tree of this change met every row but trim_step_dout, which is as before. split_tracking_crossings reads 0.639 at ff, 1.62 V and 105 C and at most 1.358, and split_tracking 0.772 to 1.225 at the five corners. At 1.62 V and 105 C the five tt dies split 290.7 to 355.6 mV and the five ff dies 303.8 to 327.5 mV on their weakest of 128 cells, and the dies without mismatch 419.8 (tt) and 422.2 mV (ff). The window from WL15 to SAE on the dies without mismatch is 93.3 ps at tt and 63.1 ps at ff_hot, against 68.3 and 40.1 ps. The cost is later sense enable, so access at ss_cold is 1.309 ns against 1.283 ns, and the model's access at code 3 there 1.305 ns against the 1.39 ns budget. Read energy at tt fell from 2.697 to 2.674 pJ at code 4, and to 2.646 pJ at the typical die's new code 3 (document 'Read energy by block'). The sign-off run took 31 min on eight cores, since the new rows read 16 rows of six tt dies and run the ratio bench at 12 more points.


## Bringing up the test column of eight cells

The test column now has eight test cells on a wordline of their own, both test bitlines loaded like eight data columns, and a reference capacitor of the bitline's own kinds shared with BLBT when precharge ends (the datasheet's trim section). Seven failures came up on the way. Each row below is the trim bench's search at 1.8 V and 27 C on the dies without mismatch, from `signoff sim signoff/sram16x8.toml trim --corner tt,ss_cold,ff_hot,fs_cold,sf_hot --samples 0` on the tree of that step, with single reads of row 15 at tt in a scratch folder for the node timings.

| Step | Seen | Cause | Fix |
|---|---|---|---|
| Reference switch driven from PRE_N through a NOR2 and four inverters | BLBT stood above the data bitlines at SAE, and TRIM_OK was high at every code at tt | precharge ends only about 190 ps before the row wordline rises, and the switch closed 150 ps after that, past SAE | the test precharge from a NAND2 of PRE_INT and TEST, and the switch one gate later |
| Eight precharge cells on PRE_N_TEST and a 4 um switch | 100 ps after precharge ended PRE_N_TEST had reached 1.04 V, and at SAE the reference node was still 120 mV below BLBT | the pull-ups fought the share while their 20 fF gate line rose, and the switch was too narrow for the time left | two precharge cells, with the other six as junction load, and an 8 um switch, so the share settles about 50 ps before the test wordline rises |
| Reference read against the data columns' high bitline | the reference ran from 355 mV (sf) to 423 mV (fs) | the data bitlines carry a full precharge kick and drift back toward VDD before SAE, and the test bitlines with two precharge cells do not | the bench reads the step as the greatest BLT minus BLBT before the test amplifier holds, 374 to 388 mV over the five processes on the same netlist |
| Hold switches gated by SAE, as in the first test amplifier | TRIM_OK low at every code at every process, with a test split of up to 628 mV at sf against a 323 mV step | SAE rises over about 100 ps, and as it rose the switches weakened, so the held BL trailed a BLT that fell 7 mV/ps by up to 200 mV and was then kicked up | the switches take a sharp edge from a NAND2 of SAE and TEST |
| Hold from a NAND2 with a minimum stack | TRIM_OK high at every code, the hold 110 ps after SAE | the stack tripped only once SAE passed 1 V, and fell slowly | a strong pull-down and a weak SAE pull-up (hold 62 ps after SAE at tt), and the test wordline two gates later than a row (44 ps), so the cells run almost as long before the hold as a data cell before SAE |
| Switch gates moved from SAE to the hold | data split at tt code 4 from 379 to 320 mV | SAE lost 5 um of gate load and fired earlier | a device on SAE keeps the switches' gate load, so the lead needs no new sizing |
| NAND3 of the test wordline on WLEN | WLEN 5.6 ps and WL15 4.8 ps later with TEST low, data split at tt code 4 from 389 to 356 mV in test mode | the NAND3 input added about 15% to WLEN's load | WLEN's driver from 1 and 2 um to 1.3 and 2.6 um, which gives 389 mV again |

The step was then set from the curves. With the load of 1.75 data columns on the reference the step was 374 to 388 mV, with 1.3 columns 323 to 335 mV, and with one column 285 to 293 mV. With the hold on the sharp edge, 1.3 columns gave codes 4 (tt and ss), 6 (ff and fs) and 3 (sf), and one column gives 4 (tt and fs), 3 (ss), 5 (ff) and 2 (sf), all inside codes 2 to 5. The test amplifier flips about 150 to 220 mV above the step in its held split, because the hold comes 18 ps later in the test column's discharge than SAE in a data column's and because the switches' charge differs between a held BL near 1 V and a held BLB near 1.5 V. In data split the flip lies between the splits of the codes either side of it, which run from 314 to 389 mV at tt, 311 to 370 (ss), 323 to 353 (ff), 243 to 310 (fs) and 288 to 364 mV (sf).


## A TRIM step in precharge sets DOUT

The trim_step bench reads row 15 in test mode and steps TRIM in each precharge, through each bit alone and all three at once, 1 ns and then 3 ns after CLK falls, and counts the DOUT bits that change before the next edge. A step from code 0 to code 7 switches all three trim plates at once, pulls RBL through the trip inverter's threshold, and fires a full SAE pulse with the bitlines equal, which resolves every sense amplifier and sets every DOUT bit that it lands on. On the design with the test column of eight cells that step changed all eight DOUT bits at tt and sf_hot when made 3 ns after CLK fell, and at ff_hot both 1 and 3 ns after (8, 8 and 16 changed bits), and none at ss_cold and fs_cold (`signoff sim signoff/sram16x8.toml trim_step --corner tt,ss_cold,ff_hot,fs_cold,sf_hot`). Every read after a step returned the checkerboard, and TRIM_OK at each code agreed with every other read at that code. The row trim_step_dout holds DOUT through the steps and stands in signoff/pending.

The cause is in the drawn replica core, whose SAE buffer follows RBL in precharge. A switched-on trim load's plate falls from VDD to VSS in about 0.1 ns and pulls RBL down, to 0.49 V for the step from 0 to 7 and to 0.86 V for 0 to 4, which fires nothing. One attempt made the buffer's first stage a NAND2 of the trip inverter's output and PRE_N, widened the buffer's pull-up from 4.3 to 4.6 um to give back the series device's delay, and widened PRE_N's driver. It was tried in a copy of the tree of the commit before this test column, with the two devices added by hand to the extracted core's netlist and without their wiring. No DOUT bit changed at any of the five corners, the checkerboard read back in full at tt and ff_hot, and the typical die's code at tt moved from 4 to 3 (split 348.0 to 294.7 mV, window 65.2 to 58.1 ps). On the core's schematic, where SAE already leads the row wordline by 23 to 46 ps, the same change lost one read of the checkerboard at tt. It was not kept, because the core's layout must be drawn with it and every bench run again on the new timing, and that is the next work on the trim.


## Sense enable races the bitline

The window from WL15 at 50% to SAE at 50% is the replica term (RWL to the trip inverter's output) plus the fixed path (that output to SAE) less the lead (RWL to WL15). The trim bench prints all four at every corner, for row 15, and the least window over the rows read. The lead nearly cancels the rest, so the window is 28 to 45 ps on the ff dies, and a few picoseconds of gate mismatch move the split by tens of millivolts. The lead is also the term that grows most from 1.8 V and 27 C to 1.62 V and 105 C (24% on the nominal ff die, against 19% for the replica term and 15% for the fixed path), so the window shrinks there while the bitline slows. Read on all 16 rows at that crossing, CI's five ff dies split 98.8, 162.8, 66.8, 79.7 and 100.5 mV and the nominal die 169.0 mV against 120 mV. ff_hot sample 3 splits 156.3 mV at 1.8 V and 27 C on rows 15 and 14, and 66.8 mV at the crossing on its weakest of 16 rows. On the design as it lands, whose dies are drawn anew, the nominal die splits 168.7 mV there and meets split_hot_low_supply, and three of the five dies with mismatch split 83.6 to 96.0 mV, so split_hot_low_supply_dies stands in signoff/pending (CI run of the commit that records all 16 rows of the ff_hot dies). With the test column of eight cells (above) TRIM_OK picks codes one to three above the code from the split, and all five ff dies of the CI run of that test column meet the row, the least at 122.8 mV, so it left signoff/pending. The window itself did not widen (36.5 to 44.4 ps on those dies at ff_hot).

The terms on the nominal ff die and on ff_hot sample 3, each at its TRIM_OK code with TEST low, from `signoff sim signoff/sram16x8.toml trim --corner ff_hot --samples 5 --at vdd=1.62,1.8,1.98 --at temp=27,105` (rows 15 and 14, and all 16 rows at 1.62 V and 105 C, where the window is row 15's), and the same with `--samples 3` on the tree of the fourth attempt below:

| Die | Where | Code | Lead (ps) | Replica (ps) | Fixed (ps) | Window (ps) | Split (mV) |
|---|---|---|---|---|---|---|---|
| nominal | 1.8 V, 27 C | 4 | 137.5 | 88.7 | 93.7 | 44.9 | 281.4 |
| nominal | ff_hot | 4 | 127.1 | 77.7 | 84.8 | 35.5 | 230.3 |
| nominal | 1.62 V, 105 C | 4 | 170.4 | 105.3 | 107.9 | 42.8 | 169.0 |
| sample 3 | 1.8 V, 27 C | 3 | 141.7 | 84.6 | 93.5 | 36.4 | 156.3 |
| sample 3 | ff_hot | 3 | 130.6 | 73.9 | 84.6 | 28.0 | 129.5 |
| sample 3 | 1.62 V, 105 C | 3 | 176.6 | 100.7 | 107.6 | 31.7 | 66.8 |
| nominal, fourth attempt | 1.8 V, 27 C | 6 | 107.7 | 95.8 | 94.3 | 82.4 | 643.5 |
| nominal, fourth attempt | ff_hot | 6 | 102.2 | 83.8 | 85.5 | 67.1 | 536.4 |
| nominal, fourth attempt | 1.62 V, 105 C | 6 | 136.9 | 113.3 | 108.9 | 85.4 | 451.5 |
| sample 3, fourth attempt | 1.8 V, 27 C | 6 | 111.9 | 97.5 | 94.7 | 80.3 | 516.5 |
| sample 3, fourth attempt | 1.62 V, 105 C | 6 | 143.0 | 115.6 | 109.2 | 81.8 | 333.7 |

These dies are those of the tree before the data columns' own precharge (below). That change added four devices to timing_control, and a netlist change draws every die with mismatch anew, so CI's dies have differed since (the document 'All 16 rows of the ff_hot dies').

Four attempts shortened the lead by narrowing the replica wordline enable's pull-up (XM32 in timing_control), so that RWL rises later, two of them with the test amplifier's offset device (XM19 in test_sense_amp) widened so that TRIM_OK asks for more split. None was kept.

| Attempt | Typical die at tt | At 1.62 V and 105 C, all 16 rows | Why it was not kept |
|---|---|---|---|
| XM32 from 1.26 to 0.42 um | code 0, lead 116.0 ps, window 78.3 ps, split 452 mV | not run | TRIM_OK passes at code 0 at tt, out of the trim window of codes 2 to 5 |
| XM32 at 0.84 um | code 2, lead 149.2 ps, window 59.7 ps, split 306 mV | nominal ff die 149.5 mV, sample 3 82.9 mV, both at code 2 | TRIM_OK holds the split at 1.8 V and 27 C, so the code fell and the window at the chosen code shrank, and at tt the crossing kept 0.60 of the split rather than 0.64 |
| XM32 at 0.42 um, XM19 from 0.85 to 1.4 um | code 2, window 93.3 ps, split 571 mV | not run | the threshold rose too little, and the typical die sat at the edge of the trim window |
| XM32 at 0.42 um, XM19 at 1.7 um | code 4, window 108.3 ps, split 686 mV | every ff die 288.5 mV or more, the nominal die 451.5 mV | the codes spread from 0 to 2 on sf to 5 to 7 on ff and fs, four dies with mismatch failed their trim (tt sample 2, fs_cold sample 2 and ff_hot samples 2 and 5), trim_window_dies read code 7, and the test amplifier's offset sigma rose to 10.43 mV against 10 |

The typical-die figures come from `signoff sim signoff/sram16x8.toml trim --corner tt --samples 0`, the 0.84 um row's crossing figures from `signoff sim signoff/sram16x8.toml trim --corner ff_hot --samples 3 --at vdd=1.8,1.62 --at temp=27,105`, and the fourth row's from `signoff sim` of every bench of sram16x8 at its rows' corners and samples (the access at ss_cold there came to 1.344 ns, the model's access at code 3 to 1.343 ns against 1.39, split_tracking to 0.683 to 1.311, read_energy to 2.969 pJ), each on the tree of that attempt.

The fourth attempt shows that the sense timing can carry the crossing: with the lead shortened the window holds most of the replica term, and at tt the split at 1.62 V and 105 C kept 0.70 of its 1.8 V, 27 C value against 0.64. What failed is the threshold. The offset device's coupling does not scale with the process as the curves do, so raising it spread the codes, and its own mismatch grew. The test column that picks each die's code against a reference step has since been built, and the lead was then shortened with it (the note 'The split at hot low supply over the whole range'). The window at ff_hot is now 58 to 66 ps on CI's dies over all 16 rows (the document 'All 16 rows of the ff_hot dies'), still short of the plan's 100 ps.

## The sense amplifiers lifted the bitlines above VDD

The data columns were precharged by PRE_N, one buffer after the precharge phase began, but SAE falls only once the replica core has precharged RBL back above its trip point, 0.65 ns later at tt. Until then each amplifier held its tail and its input pair's channels at ground under bitlines that precharge had already brought back to VDD. When SAE fell, the amplifier's internal precharge lifted those channels and coupled them onto both bitlines, which peaked at 2.024 V at tt and 2.250 V at ff_hot on the first read after the last write (`signoff sim signoff/sram16x8.toml pattern --corner tt,ss_cold,ff_hot,fs_cold,sf_hot -j 3`, on a copy of the tree with the new pattern deck). The data columns now take COLUMN_PRE_N, a NAND2 of PRE_INT and SAEB in timing_control, so their precharge starts only once SAE has fallen, while the replica core and the test column keep PRE_N. The released amplifier then lifts only the high bitline, from the 1.34 V to which SAE's rise had pulled it to 1.64 V at tt, and the highest bitline at any corner stays within 72 mV of VDD, at ff_hot on the rising edge (the same command on the working tree).

| Corner | Highest bitline above VDD, before (V) | After (V) | Hold margin, before and after (ns) | Precharge margin, before and after (ns) |
|---|---|---|---|---|
| tt | 0.224 | 0.060 | 0.2763, 0.2763 | 0.474, 0.495 |
| ss_cold | 0.170 | 0.043 | 0.4790, 0.4790 | 0.749, 0.781 |
| ff_hot | 0.270 | 0.072 | 0.1929, 0.1930 | 0.354, 0.370 |
| fs_cold | 0.184 | 0.051 | 0.3446, 0.3446 | 0.558, 0.584 |
| sf_hot | 0.261 | 0.069 | 0.2400, 0.2399 | 0.433, 0.450 |

The read also costs less, 2.721 against 2.968 pJ at tt, because the amplifiers drew 0.150 pC less in the nanosecond around SAE's fall while timing control drew 18 fC more (`signoff sim signoff/sram16x8.toml energy energy_split --corner tt -j 2`). After a write, where SAE stays low, precharge starts 16 to 33 ps later, which widens the precharge margin, and write_ns did not move (the write bench at five corners). The trim picked the same code at tt and ff_hot, and its split moved by at most 1.6 mV and its access by at most 1.9 ps (`signoff sim signoff/sram16x8.toml trim --corner tt,ff_hot --samples 0 -j 2`). The pattern deck holds a 20 ps grid through the first read's precharge, since without it the peak at tt read 1.951 V where a 10 ps grid gave 2.024 V. A first sizing of the NAND2, with all devices 1.68 um and the old PRE_N buffer, turned the column precharge on 66 ps later than PRE_N had, which left 25 ps rather than 91 ps before the row wordline's 10% point, so the pull-up now matches the old edge. The test column still precharges from PRE_N, and its bitlines were not measured in test mode.

## The crossings record lost the trim bench's figures

Once the trim bench printed the window and its terms, signoff's summary line of a trim run stopped after so many figures and ended with "and 8 more", so `make crossings` wrote no split, access or window for any crossing (its first run on the design with the column precharge). benches/crossings.py now takes every figure from the trim bench's own command.log when the summary line is cut short, and its test reads a summary whose trim run printed them.

## A pending row outlived its failure

The column precharge added four devices to timing_control, and a netlist change draws every die with mismatch anew. In the first CI run after it every die met its trim, so signoff failed the spec check on the pending row trim_failed_dies, under which nothing failed any more. The row was removed, and the next CI run ended SIGNOFF OPEN with split_hot_low_supply_dies as its only open row.

## Where a run's time went

The read-energy design's CI run spent 227 CPU-minutes in simulation, 151 of them in the 35 trim runs. We profiled one pattern run and one trim run at tt on that design with ngspice's accounting: `signoff sim` on a copy of signoff/sram16x8.toml whose spice options added `acct`, with `--corner tt --samples 0`, and then each deck of the runs again by ngspice alone with `rusage all` before its `quit`, since a control block that ends in `quit` prints no accounting. The write and model benches were profiled the same way. All of them ran with Sparse, the default solver.

| Deck at tt | Timepoints | Rejected | Newton iterations | Analysis (s) | Device load (s) | Factor (s) | Solve (s) |
|---|---|---|---|---|---|---|---|
| Pattern, 65 cycles | 9,396 | 706 | 38,742 | 418.0 | 263.4 | 87.2 | 33.4 |
| Trim search, nine reads | 5,116 | 43 | 16,360 | 175.7 | 106.1 | 35.9 | 14.7 |
| Trim corner read, two reads | 1,293 | 8 | 4,214 | 47.0 | 28.1 | 9.4 | 4.1 |
| Write, one cycle | 918 | 0 | 3,010 with KLU | 113.0 | | | |
| Model bench's read path, eight reads | 7,084 | 33 | 20,822 | 41.4 | 28.1 | 4.7 | 2.5 |

The whole macro is 10,631 equations, and a timepoint of it took about 34 ms, of which the devices' load took 60%, the LU factor 20% and the solve 8%. The extracted replica core adds 128 capacitors, which cost nothing next to the kit's transistors. Each deck spent about 6 s before its first timepoint, 5 s of it expanding subcircuits. The read decks start from the presets with `uic`, and the 4 ns before the first edge, the first of them under reset, took 106 timepoints. The pattern deck's initial operating point took 9 s, but the write deck's took 79 of its 113 s, because it starts with reset high and precharge on, and Sparse factored the matrix at every gmin step.

Most timepoints were forced. In the search deck the 10 ps grid through 0.9 ns after each of the eight read edges held 3,207 of the 5,072 accepted timepoints, 4.4 for each 10 ps. After every breakpoint ngspice cuts the step to a tenth of the gap and restarts at first order, so each 10 ps took steps of about 1, 2, 4 and 3 ps. The rest of each 10 ns cycle took about 205 timepoints, nearly all at the 50 ps largest step, while nothing moved. The pattern deck took 100 to 150 timepoints a cycle at its 0.1 ns largest step. Every deck also kept every vector of the macro at every timepoint, which took the pattern run from 1.6 to 1.95 GB.

## What each cut did

Each cut was judged on the same deck before and after it, with the figures that it could move. The reads were the trim bench's decks on CI's dies (the nominal die at tt and ss_cold, and ff_hot sample 3), each run in a scratch folder by ngspice alone, often beside other runs, so the times compare within a row.

| Cut | Deck | Before | After | Figures |
|---|---|---|---|---|
| KLU in place of Sparse | search at tt | 175.7 s | 142.6 s | splits and TRIM_OK at every code equal to 0.01 mV |
| KLU in place of Sparse | write at tt | 113.0 s, 79 s of it the operating point | 29.0 s, 7 s | write_ns 0.05882 ns, precharge margin 0.4745 ns, both equal |
| KLU and saving only what the figures read | pattern at tt | 418.0 s | 260.3 s | correct_bits 256, hold margin 0.2685 ns, WLEN margin 3.742 ns, all equal |
| 0.5 ns largest step outside the grids | search at tt, Sparse | 5,116 timepoints, 175.7 s | 3,937, 165.1 s | splits within 0.25 mV |
| Search grid ending 0.7 ns after the edge, with the two cuts above | search at tt | 5,116, 175.7 s | 3,232, 90.4 s | splits within 0.25 mV |
| KLU, 0.5 ns largest step and a 50 ps grid from 0.9 to 1.7 ns | corner read at ss_cold, code 4 | 1,284 timepoints, 58.2 s | 1,113, 31.8 s | access 1.3013 and 1.2960 ns, split 495.63 and 496.02 mV |
| 10 ps grid to 0.9 ns and 50 ps to 1.7 ns, from 10 ps to 1.8 ns, with KLU | model bench's path at tt | 7,084, 41.4 s | 4,358, 25.1 s | stage times within 0.1 ps, slope 7559.9 and 7559.4 mV/ns |
| All three, with a 0.5 ns largest step and a 20 ps grid through the margins | pattern at tt | 418.0 s | 187.0 s | hold margin 0.2685 and 0.2761 ns, WLEN margin 3.742 and 3.806 ns |
| A 50 ps grid through the first nanosecond under reset, with the cuts above | corner read at ff_hot, sample 3, code 3 | 1,111 timepoints, first read 128.13 mV | 1,178, 129.51 mV | the old deck read 129.39 mV and a 5 ps largest step 129.38 mV |
| Search grid ending about 0.1 ns after the latest sense enable of each process, 0.6 ns at tt in place of 0.7 ns | search at tt, with the grid through the first nanosecond | 3,305 timepoints | 2,871 | splits within 0.14 mV, test splits within 0.2 mV, TRIM_OK equal |
| Truncation tolerance trtol=20 in the pattern deck alone | pattern at tt, the two runs side by side | 6,493 timepoints, 761 rejected, 244.1 s | 4,571, 107 rejected, 190.4 s | correct_bits 256, hold margin 0.27615 and 0.27629 ns, WLEN margin 3.8055 ns in both |
| A deck that another run of the bench has simulated is copied rather than simulated again | the trim bench at tt, its run for the corner and its run at 1.62 V and -40 C | the search simulated in both runs, 2,949 timepoints each | simulated once, its waveforms copied into the other run | every figure equal, from the same waveforms |
| Grids of the reads with TEST low ending about 50 ps past the latest sense enable | corner read at tt, code 4 | 961 timepoints | 926 | split equal to 0.01 mV, access 0.8548 and 0.8556 ns |
| The same | corner read at 1.62 V and -40 C on the tt die, code 4 | 1,178 | 979 | split equal to 0.01 mV, access 1.0500 and 1.0514 ns |
| The same, and the model bench's path deck on the windows of the corner reads in place of 0.9 ns | model bench at tt and at ss_cold | path deck 4,427 and 4,468 timepoints | 3,418 and 4,070 | model access at tt 0.8369 and 0.8384 ns, stage splits within 0.74 mV, agreement 1.055 and 0.934% at tt, 1.099 and 0.989% at ss_cold |

At the trim's 1.8 V and 27 C, sense enable fired at most 0.42 ns after the edge on the ff process, 0.50 ns on tt, sf and fs, and 0.61 ns on ss, over the nominal die and five dies with mismatch of each (the trim bench at every corner). Sense enable fired sooner at 1.98 V and 105 C than at 1.8 V and 27 C on both fast processes (0.37 against 0.42 ns on ff, 0.43 against 0.50 ns on sf), and below 1.8 V it fired up to 0.48 ns after the edge on ff, 0.58 on tt, 0.59 on sf, 0.60 on fs and 0.72 ns on ss. The grid of a read with TEST low ends about 50 ps past the latest of its process at its supply: 0.47, 0.55, 0.55, 0.56 and 0.66 ns on ff, tt, sf, fs and ss from 1.8 V up, and 0.53, 0.63, 0.64, 0.65 and 0.77 ns below. A read in test mode keeps its grid about 0.1 ns past sense enable (0.55, 0.6, 0.6, 0.6 and 0.7 ns), since the test amplifier resolves after it (below, 'TRIM_OK followed the step past sense enable'). Past sense enable the step matters little to the split: with 10 ps to 0.5 ns and 20 ps on to 0.7 ns the splits and TRIM_OK at tt were equal to 0.02 mV. A split is read only where the step from the edge to sense enable stayed within the grid's 10 ps, and an access only where it stayed within 50 ps to the last DOUT bit's band, otherwise the read is simulated again on the wide grids.

The first read after the start from the presets also needs its steps. Every node but the presets starts at 0 V, and with the 0.5 ns largest step through the first nanosecond under reset the first read of ff_hot sample 3 split 1.25 mV less than the old deck and the 5 ps reference, while its second read agreed. A 50 ps grid through that nanosecond alone mends it, and one from 1 to 4 ns alone does not.

The access and the margins moved more than the splits, because the old steps were too coarse for them. The corner read at ss_cold and code 3, the nominal die's code there, gave 1.2873 ns before and 1.2778 ns after, and a reference run with a 5 ps largest step throughout gave 1.2761 ns, so the old 50 ps step read 11 ps late and the new grid 1.7 ps late. At code 4 the reference gave 1.2942 ns, and the 0.5 ns largest step without the access grid read 1.3123 ns. The model bench's agreement at ss_cold moved with the transistor access, from 1.884% to 1.095%. The pattern's margins against a 10 ps grid through both windows (0.2764 and 3.806 ns at tt with a 0.5 ns and with a 0.1 ns largest step) show that the old 0.1 ns step read the hold margin 8 ps low and the WLEN margin 65 ps low, and that a 0.5 ns step without the grid read them 33 ps low and 48 ps low.

Five rows run the trim bench at another supply and temperature than their corner's (the stretch split at 1.62 V and -40 C, on each corner's nominal die), but a die is searched at 1.8 V and 27 C, so each of those runs searched its corner's die again. At ss_cold and fs_cold, whose corners are 1.62 V and -40 C, the whole run was the corner's own. Each deck of a command bench is now keyed by its text, with the run folder and the comment lines set aside, and by the files that it includes from the run folder. The first run to reach a deck simulates it while the others wait, then they copy its waveforms, and their log says so. The runs of a bench share their parent folder, which signoff empties at the start of every sign-off run, so nothing is carried from one sign-off run to the next. The ratio bench's typical reference, the same deck at every corner, is now simulated once rather than five times.

The whole spec check with these cuts (`signoff run signoff/sram16x8.toml --only spec` on the working tree, 8 cores, 12 min 22 s) simulated for 94.6 CPU-minutes by `make cost`: trim 61.2 in the 33 of its 35 runs that simulated, pattern 18.7, model 4.0, write 3.6, ratio 2.7 and the rest 4.4. The pattern bench did not change, and its 18.7 against the CI run's 17.0 is the spread between runs. Every worst figure was that of the CI run before, to its printed digits, except two: the access at ss_cold came to 1.2764 ns against 1.2778 ns (a 5 ps step throughout gave 1.2761 ns), and the model's agreement to 1.134% at ff_hot against 1.13% at fs_cold.

## TRIM_OK followed the step past sense enable

The first cut of the shorter grids also ended the search's grids 50 ps past the latest sense enable. The nominal ss die's TRIM_OK at code 3 then came out low rather than high, so its code moved from 3 to 4, and its split at ss_cold from 400.8 to 496.5 mV and its access from 1.2778 to 1.2951 ns, while its test split at code 3 moved by under 0.01 mV (`signoff sim signoff/sram16x8.toml trim --corner ss_cold --samples 0` before and after). The test amplifier resolves after sense enable, and at a code whose test split sits on its threshold, as this die's does at code 3, the outcome follows the steps it takes there. Reads in test mode keep their grids about 0.1 ns past sense enable, where the search gave the same codes over CI's dies. That the nominal ss die sits on the threshold at code 3 is recorded for the test column's own work.

## A planted fault fell past the access grid

With the grids above and no way round them, the first CI run failed its faults check. Under the planted fault sense_tail_long_channel the read path's DOUT settled 1.863 ns after the edge at ss_cold, past the 1.7 ns access grid, so the model bench stopped with an error rather than a figure, and model_access_budget went from pass to no value rather than to a miss. A design that is slower but within the specification's 4 ns would have failed the same way. A read, a search or a model path whose sense enable or DOUT falls past its grids is now simulated again with the fine grid through 1.5 ns and the access grid through 4 ns, and only a read that falls past those fails. Under the fault the path was read again and the model's access at code 3 came to 1.803 ns against the budget's 1.39 ns (`signoff sim signoff/sram16x8.toml model --corner ss_cold` on a copy of the tree with the fault's patch). No read of the design itself fell past its grids in that CI run.

## Cuts that did not hold the split

The split is a race of the replica path against the row, and a picosecond of it is worth up to 8 mV, so these were not kept. Each was the search deck at tt with KLU and the 0.5 ns largest step, against the 10 ps grid from the edge to 0.7 ns, whose splits a 5 ps grid had matched within 0.5 mV. A row that names other settings was compared with the same deck under them.

| Attempt | Timepoints | Splits against the 10 ps grid |
|---|---|---|
| 20 ps grid, with Sparse and the 50 ps largest step, against the 10 ps grid of that deck | 3,533 | -1.7 to +2.5 mV |
| 15 ps grid | 2,426 | -1.8 to +1.1 mV |
| Grid from 0.1 ns after the edge | 2,883 | -0.3 to +1.0 mV |
| Grid from 0.15 ns after the edge | 2,716 | +18 to +22 mV |
| 20 ps to 0.3 ns, then 10 ps, with the grid through the first nanosecond | 2,795 | +0.7 to +1.5 mV |
| 10 ps to 0.3 ns, then 20 ps | 2,597 | -3.1 to +1.3 mV, test split up to +2.8 mV |
| 10 ps to 0.5 ns and nothing after, on tt, whose latest sense enable came at 0.49 ns | 2,637 | code 7 +0.31 mV, test split +0.72 mV |
| No grid, trtol=1 in place of 7, with Sparse and the 50 ps largest step | 3,087 | -3.4 to -15.9 mV |
| Truncation tolerance trtol=20 in place of 7, against the same deck with 7 | 2,758 | +1.0 to +1.1 mV, test split +0.85 to +1.0 mV |
| Device bypass (bypass=1), grid to 0.65 ns, against the same deck without it | 3,048 | -0.5 to -1.8 mV, test split up to +2.1 mV |
| An XSPICE square source whose edges set temporary breakpoints every 5 ps, in place of the grid | 4,860 | +0.4 to +4.4 mV |
| A sine of 40 ps period across a 1 pF capacitor through each window, whose truncation error holds the step, in place of the grid | 2,421, 543 of them rejected | -0.3 to +1.1 mV, test split up to +1.3 mV |
| The same with a 20 ps period | 3,884, 998 of them rejected | -0.4 to +0.4 mV |
| A Verilog-A device whose $bound_step holds the step to 5 ps through each window and to the time left before it outside, in place of the grid, against the same device at 2 ps | 1,987 against 3,637 | -0.3 to +0.6 mV, test split +0.6 to +0.9 mV |
| The same with the step free outside the windows, so that the clock's ramp sets where each window is entered | 1,754 against 3,327 | -23.3 to +0.6 mV, test split -18.8 to +1.0 mV |
| The same at 10 ps | 1,225 | -2.0 to +6.1 mV, test split +2.2 to +7.2 mV |
| No grid through the first nanosecond under reset, whose reads the warm-up read absorbs, on tt, ff_hot sample 3 and ss_cold sample 2 | 2,880, 2,690 and 3,253 against 2,949, 2,759 and 3,328 | code 0 -0.12 to -0.20 mV, test split -0.14 to -0.61 mV, the other codes within 0.01 mV |

The grid from 0.15 ns shows where the race is decided: the clock buffers and the fork of the replica and row paths switch in the first 150 ps after the edge. The square source's temporary breakpoints avoid the cut to a tenth of the gap, but every step then runs at first order, and 943 steps were rejected. The sine holds the step without breakpoints and at second order, and a 5 ps largest step throughout had matched the grid within 0.2 mV, but the step control overshot the sine and threw away a quarter of its steps, so the period that held the split cost more than the grid. The step bound holds the step without breakpoints, so the integration stays at second order, and the 2 ps bound agreed with the grid within 0.7 mV (but 3.6 mV at code 1). The first 5 ps form spent 27% less analysis time than the grid, 39.7 against 54.2 s, but each time a trial step landed inside a window it was thrown away and the step began again at 5 ps. The second form, whose only change was to leave the step free outside the windows, moved the splits at codes 1 to 4 by 10 to 23 mV: there the first gate after CLK switched 1.25 ps early, and the error grew along the clock and replica paths to about 5 ps at sense enable. A split that moves by 20 mV with the way the step enters a window is not one to build on, and a bound that matches the grid costs as many timepoints as the grid, so the grid stays and the decks stay free of a compiled model. Those runs were search decks at tt run by ngspice alone in a scratch folder, four at once, the first form without signoff's .spiceinit and the rest with it. Starting the write deck under reset so that its operating point would be easier made that operating point slower (37 s against 29 s with KLU), and the write figures did not move, so it was not kept either.

## Dies with mismatch trimmed too low on the eight-cell replica

The replica column now has eight active cells on an RBL that spans only them, on a replica cell turned so that its bitlines cross its 2.32 um side, with 1.8 by 1.8 um trim units and one RWL driver, and the array's estimated wire follows that pitch (5.57 fF a bitline against 11.6 fF, 6.52 fF a wordline against 3.13 fF). With the test amplifier as it was, the typical die picked code 2 and the read took 2.911 pJ there, but dies with mismatch missed the specification's split row at ff_hot. Five dies read from 79.8 to 216.1 mV at their TRIM_OK codes, two of them below 120 mV (`signoff sim signoff/sram16x8.toml trim --corner ff_hot --samples 5` in a copy of the tree). The units give about 50 mV a code, and the weakest die's data split sat far under its test split. On ff sample 3 the data split followed 0.87 times the test split less 50 mV over the codes, so TRIM_OK passed at code 1 with 119 mV of data split at 1.8 V and 27 C, which fell to 79.8 mV at ff_hot.

The test amplifier's offset device is now 0.85 um wide rather than 0.7 um, which raises the threshold and moves every die about two codes up. The five ff_hot dies then read at least 129.4 mV, and the typical die picks code 4 (the trim bench at five corners with five dies, in a copy of the tree). One ff_hot die (sample 2) now meets TRIM_OK at no code, so it is flagged and read at code 7, where it splits 266 mV, and the project's row trim_failed_dies stands in signoff/pending. With a 1.0 um device the same die still failed and the others moved up to codes 4 to 6. A netlist change draws every die with mismatch anew, since ngspice draws the devices in netlist order, so these are other dies than the last CI run's. With the latch change alone the draw already gave one ff_hot die that failed its trim and one tt die at code 7, so the spread of TRIM_OK against the data split is the trim's weakness and not the replica's.

## Units of about 5 fF moved sense enable too little

With eight cells the plan asked for units of about 5 fF. The MIM generator draws units below its 2 um default, and 1.7 by 1.7 um units (about 7.1 fF) were DRC clean, but code 7 then came only 20.7 ps after code 0 at ff_hot against the 20 ps of trim_span (`signoff sim signoff/replica_core.toml delay` at five corners, in a copy of the tree). Units of 1.8 by 1.8 um (about 7.9 fF) gave 23.5 ps there, and about 50 mV of split a code at tt on the turned pitch.

## The eight-cell lead over-cancelled on the turned pitch

With eight cells and one RWL driver, RWL with half the gates rose sooner and the row wordline with its longer wire later, so code 0 read 50 mV at tt. Slower second stages of the SAE buffer lengthened the path after RWL, and raised code 0 and the tracking at ff_hot together (trim bench at tt and ratio bench at ff_hot, in copies of the tree).

| Second stage, PMOS/NMOS (um) | Code 0 at tt (mV) | TRIM_OK code | split_tracking at ff_hot |
|---|---|---|---|
| 5.04/1.26 | 114 | 4 | 0.541 |
| 4.8/1.2 | 157 | 2 | 0.648 |
| 4.41/1.1 | 162 | 2 | 0.606 |
| 4.3/1.08 | 173 | 2 | 0.621 |

The 4.8/1.2 um line ran on the tree with the timing-control changes below, the others without them. Tracking at ff_hot passed only with code 0 close to the target, which put the typical die at code 2. The design keeps the 4.3/1.08 um stage, which with every other change gave 162 mV at code 0 at tt and a ratio of 0.665 at ff_hot in the CI run that the README names. Twelve cells with 2.2 um units tracked at 0.681, but code 0 then read 256 mV, above the 189 mV target. A 1.075 um NMOS in the layout script put its drain via half a grid step off its contact and LVS failed, so the script takes widths whose half lies on the 5 nm grid.

## Closing the row from SAE through predecoder B did not pay

Predecoder B was given a fourth stack device and a pull-up on each output, both on an inverted copy of SAE made inside the predecoder, so that the selected output turned off five gates after SAE rather than seven through WLEN. No device fought the output PMOS. The row wordline then fell 294 ps after SAE at tt against 671 ps, and the low bitline stopped at 0.17 V rather than 0 V, which saved 40 fC of bitline precharge. The inverted SAE with its four foot devices and four pull-ups cost 37 fC a read, so read energy moved only from 3.756 to 3.750 pJ, and the fourth stack device made the row wordline rise 14 ps later (energy split at tt with timing probes, in a copy of the tree). A single foot shared by the four stacks and narrower pull-ups cut the cost, but the pull-up then also charged the shared foot, and the row fell 364 ps after SAE. That version gave 3.725 pJ against 3.696 pJ for the same tree without the closing path, so neither was kept.

The cause is the bitline's fall after SAE. The cell current and the sense amplifier's input pair together pull the low bitline down at about 6 mV/ps, from 1.23 V 30 ps after SAE to 0.26 V 230 ps after it, so any closing path of five gates arrives when most of the swing is spent. A saving worth its load needs the row to close within about 150 ps of SAE, which no static path from SAE gives. RWL falls about 480 ps after SAE, but RBL is already at 0 V 130 ps after SAE, so closing RWL sooner saves nothing either.

## A lighter WLEN moved the trim curve

Moving the dummy wordline's predecoder copy from WLEN to WDEN took about 13 fF off WLEN, and the row wordline rose 31 ps sooner at tt while RWL moved by 4 ps. The split at every code rose by about 120 mV (217 mV at code 0 and 492 mV at code 7, against 98 and 362 mV), and the typical die picked code 2 rather than 5 (`signoff sim signoff/sram16x8.toml trim --corner tt --samples 0` on each tree). Code 0 then met the target by itself, which leaves the trim window no room on the low side. The NAND3 stacks of the gated predecoder were narrowed from 1.26 to 0.84 um and the WLEN driver from 1.5/3 to 1/2 um, which puts the row wordline 127 ps behind RWL at tt against 132 ps before, and takes further charge off WLEN and the address latches. The curve at tt then ran from 119 mV at code 0 to 387 mV at code 7, and the typical die picked code 4 (the same trim command).

## The dummy wordline on writes only

The dummy wordline's predecoder copy first took WE_Q on its A0 input and drove the dummy row from Y1, which kept it on WLEN, and its unused Y0 output then fired unloaded on every read. On WDEN it draws nothing on a read and leaves WLEN about 13 fF lighter. WDEN falls a little after WLEN at the end of a write, so the dummy wordline falls later than before and the precharge margin grew at every corner (0.308 to 0.363 ns at ff_hot, the least of the five, `signoff sim signoff/sram16x8.toml write` at each corner). The write time rose from 0.077 to 0.081 ns at ss_cold, since WDEN now also drives the copy.

## ABC opened the data latches too late at ss_cold

With the gate written as `!(CLK | HOLD) & CS & WE`, ABC mapped it to one nor4bb_1, whose four PMOS in series drove the eight latch gates. For a write after a read, with WE rising 1.0 ns before the edge, the gate rose only 0.15 ns before the edge at ss_cold, and DIN_Q never took the new data, so the write would have stored the old word. At fs_cold DIN_Q settled 7 ps before the edge. With the select in a nand3b_1 and a NOR2 on CLK, DIN_Q settled 0.12 ns (nor2_1) and 0.28 ns (nor2_2) before the edge at ss_cold, against 0.66 ns for the old transparent latch, whose data passed D to Q alone (a deck of sram_ctrl alone at ss_cold, fs_cold and tt, in a scratch folder). Removing cells from ABC's library gave an AND2 or a NOR2B after the clock NOR2 instead, which adds a gate to the close, so the NOR2 is placed by hand. The latch_setup bench now runs the case on the committed netlist.

| Corner | DIN_Q settled before the edge (ns) | Data latches closed after CLK (ns) |
|---|---|---|
| ss_cold | 0.323 | 0.054 |
| fs_cold | 0.477 | 0.056 |
| tt | 0.592 | 0.046 |
| ff_hot | 0.691 | 0.040 |
| sf_hot | 0.655 | 0.040 |

The table comes from `signoff sim signoff/sram16x8.toml latch_setup --corner ss_cold,fs_cold,tt,ff_hot,sf_hot -j 2`.

## The flow inferred a clock-gating check on the write select

OpenSTA takes the NOR2 of CLK and write_closed for a clock gate and asks for the select before CLK falls. The select may arrive 1.0 ns before the rising edge, inside the low phase, so the flow's worst setup slack fell to -4.2 ns at both corners. `set_disable_inferred_clock_gating` on the cell held in the first stage only, since the flow writes the SDC again after each step and drops the command. The SDC now makes the setup side of that check false with `set_false_path -setup -to write_gate/B`, which the written SDC keeps, and the hold side stays. STA cannot time the select's path through a latch gate to DIN_Q, so the latch_setup bench measures it on transistors.

## A clock tree on CLK's two sinks cost hold slack

With two NOR2 gates on CLK the stock TritonCTS built a tree of three clkbuf_8, and the hold slack at the slow corner fell to -0.039 ns (with a nor4bb gate, -0.57 ns). A dont_touch on CLK, or on the two NOR2 instances, stopped the step with ODB-0372 and ODB-0370. TritonCTS skips a net of one sink, so CTS_ARGS now names write_closed, and the flow builds no tree, as before, when CLK had one sink. The flow bench then gave a hold slack of 0.224 ns against 0.279 ns before.

## The first energy split shorted its supplies

The first energy_split deck gave 104 pJ a read, with 28 pC on the precharge and test-column supplies and none on the sense amplifiers. The generator had moved each block's supply ports to the end of the subcircuit's port list while the instances kept them in VDD's place, so supplies met VSS. The supplies now take VDD's place in both, and the supplies add up to the total within 0.5% or the table is not written (`signoff sim signoff/sram16x8.toml energy_split --corner tt`, 3.927 pJ against 3.927 pJ for the energy deck).

## Smaller sense-amplifier devices

The sense amplifiers draw 0.43 pC a read against a budget of 0.38 pC. A tail of 1.5 um and cross-coupled NMOS of 2 um took their charge to 0.388 pC, but the offset sigma of 30 samples rose from 10.0 to 11.2 mV at ff_hot against 12 mV (`signoff sim signoff/sram16x8.toml energy_split --corner tt` and `offset --corner ff_hot --samples 30`, in a copy of the tree), so it was not kept. Cross-coupled PMOS of 0.6 um saved only 8 fC, and were not kept either. Output precharge devices of 0.6 um rather than 0.84 um took some load off SAE and stay. The sigma of 30 samples is then 8.9 to 10.3 mV over the five corners (offset bench in a copy of the tree). The devices restore OUT and OUTB for the whole low phase, more than 4 ns, where the 0.42 um devices of the note below reached only 1.39 V in 1 ns at ss_cold, and the pattern at ss_cold read all 256 bits with them.
## The test amplifier's threshold followed the live bitline

The first test amplifier was the data amplifier with an unequal input pair on the live test bitlines. A wider BL device kicked BL down as the tail fired, and width alone gave no more than 77 mV of offset with held inputs at tt. A shorter BL device gave 286 mV with held inputs (L = 0.3 um), yet in the whole macro TRIM_OK already passed at 112 mV of split at SAE's 50% point, and channels from 0.15 to 0.3 um moved that by little (threshold bench at tt on each, in scratch copies of the tree). The latch decides about 100 ps after SAE, and the test bitline falls some 3 mV/ps meanwhile, so any built-in offset is met by the bitline itself before the latch commits. The amplifier now holds its inputs through PMOS switches that open as SAE rises and fires its latch from SAE delayed by two inverters.

## A shorter input device made the threshold follow the process

With held inputs and the shorter BL device (L = 0.375 um) the threshold was about 266 mV at tt, but from 183 to 237 mV on the fs process and from 341 to 416 mV on the sf process, all at 1.8 V and 27 C (threshold bench, first pass of each). A die on the sf process would then need more split than its code 7 gives. Five times the width of the BL device, the other way to an unequal pair, stayed within 56 mV over the processes but could not reach 160 mV, because the larger gate on the held node is kicked by the tail in the same way. The built-in offset is now the overlap of a 0.7 um NMOS that couples the delayed SAE onto the held BL input, with an equal input pair, which moves the held input by a ratio of capacitances.

## Stepping TRIM flips TRIM_OK in precharge

The search deck read TRIM_OK at the end of each cycle, and at tt it read low at code 3 and high at every other code. The sense-enable pulse that a TRIM step fires in precharge (see 'Stepping TRIM pulses sense enable during precharge' below) fired the test amplifier with its bitlines equal, and its built-in offset set TRIM_OK low. The bench now strobes TRIM_OK 4.5 ns after the rising edge, while CLK is still high, as a tester would strobe DOUT, and the datasheet asks for TRIM to change only after the strobe.

## The weakest data cell sits further below a test cell than planned

The plan took a cell-current sigma of about 6%. One cell's read current at tt, with both bitlines and the wordline at 1.8 V, gave 146.4 uA with a sigma of 11.9 uA, or 8.1% (`signoff sim signoff/sram16x8.toml cell_current --corner tt --samples 30`), so the weakest of 16 cells sits about 14.4% below a typical one. The TRIM_OK threshold takes that gap.

## Sense enable fired before the row wordline

The first lead took RWLEN straight from CLK and fed the replica wordline driver without the predecoder copy. RWL then led the row wordline by 240 ps at tt, and sense enable crossed 50% 66 ps before the row wordline did, so no bitline had split at any code (reads at codes 0 and 7 at tt in a scratch folder). The clock's two buffers take about 120 ps, because the delayed clock drives three NAND4 gates and the hold gate. RWLEN stays on the delayed clock, and RWL skips only the gated predecoder stage, which gives a lead of about 130 ps at tt.

## The split at hot low supply misses for weak dies

The crossings run found the nominal ff and ss dies at 1.62 V and 105 C reading only 126 and 128 mV (`make crossings`). Five dies with mismatch at each of those crossings then gave 82 mV (ff, sample 4) and 108 mV (ss, sample 4), below the specification's 120 mV (`signoff sim signoff/sram16x8.toml trim --corner ff_hot,ss_cold --at vdd=1.62 --at temp=105 --samples 5`). At 1.62 V and 105 C the nominal ff die keeps 0.62 of its split at 1.8 V and 27 C, against 0.81 at the worst corner, because the gate delays of the lead grow faster with low supply and heat than the cell's bitline time. The target takes its ratio from the five corners only, so it does not cover these dies, and a target that did (about 235 mV) would leave the weakest ff die with no code. The narrower replica enable stack and its larger reference step now hold every die of CI at this crossing, at tt and at ff (the note 'The split at hot low supply over the whole range').

With the code now taken from TRIM_OK, whose threshold sits above the target, the same ten dies read from 117.8 to 169.8 mV at 1.62 V and 105 C, and two ff dies stay below 120 mV (117.8 mV on sample 4 at code 5 and 119.4 mV on sample 2 at code 4, `signoff sim signoff/sram16x8.toml trim --corner ff_hot,ss_cold --at vdd=1.62 --at temp=105 --samples 5 -j 4`). The nominal dies read 169.5 mV (ff, code 6) and 207.1 mV (ss, code 4).

A third attempt raised the test amplifier's threshold by widening its offset device from 0.7 to 0.75 um, which gave 258 mV at tt (threshold bench at tt in a copy of the tree). At 1.62 V and 105 C on the ff process sample 4 moved to code 6 and 139.7 mV, but sample 2 kept code 4 and read 119.4 mV, because its test cell is strong against its weakest data column, and the nominal ff die moved to code 7 (`signoff sim signoff/sram16x8.toml trim --corner ff_hot --at vdd=1.62 --at temp=105 --samples 5 -j 6`). With that device the typical die picked code 6 (trim bench at tt in a copy of the tree), outside the project's trim window of 2 to 5, and read energy rises with the code, so the 0.7 um device stays. The three attempts left the row short by 2.2 mV at best, and the test column of eight cells later met it.

## The trim target counted the process twice

The first target took the worst ratio of the split at a corner over its value on the typical process at 1.8 V and 27 C (0.694 at ff_hot), which gave 213 mV. A die is trimmed at its own process, so that ratio counted the process that the search already measures. At ff_hot one of five mismatch dies met 213 mV at no code (211 mV at code 7, `signoff sim signoff/sram16x8.toml trim --corner ff_hot --samples 5`), so it was flagged and read at code 7. The ratio bench now also reads the corner's process at 1.8 V and 27 C and prints split_ratio_supply_temp. Its worst is 0.807 at sf_hot, and the target is 189 mV. Read against 189 mV, the curves of the same runs give codes from 4 to 6 at ff_hot and from 3 to 5 at tt.

## Over-cancelling the replica path lost tracking

With eight active cells on the schematic core and the lead above, the split at code 3 was 145 mV at tt, 72 mV at ff_hot and 234 mV at ss_cold, so split_tracking would have failed at ff_hot (0.50 against 0.6). The lead was longer than the gates after RWL by about 50 ps, so the split was the difference of a replica term and a gate term, and the gate term is long at ff_hot against a fast cell (reads at five corners in a scratch folder). All 16 replica cells are now active and the SAE buffer is sized up, so the lead cancels little more than the gates and most of the split is RBL's fall.

## A lighter trip inverter into a four-stage buffer was slower

To make the skewed inverter trip at a higher RBL, it was given a 1.68 um PMOS and a four-stage buffer. RBL's trip time moved by 3 ps, but the buffer took 114 ps against 71 ps for two stages, and the split at code 0 rose from 96 to 387 mV at tt (reads in a scratch folder). The two-stage buffer stays.

## The drawn replica bitline carries twice the estimated wire

The first extraction of replica_core gave RBL 21.9 fF of wiring against the 6 fF estimate, because the drawn cell is 4.83 um tall with its own tap rails and the column is 88 um long. The extracted RWL also rose about 30 ps later than on the schematic. With the schematic tuning the split at tt was 535 mV at code 0 and 736 mV at code 7 (reads in a scratch folder). RWL now has two row drivers for the 32 access gates of the 16 active cells, which bring it about 20 ps earlier, and the array's estimated wire loads follow the drawn pitch of 2.32 um by 4.83 um.

## The trim units moved sense enable too little

With 2 by 2 um MIM units, code 7 delayed sense enable by only 26 to 35 ps against code 0 at tt, so the curve ran from 80 to 236 mV and the target fell at code 5 or 6 (reads in a scratch folder). Switches four times wider did not widen it, since their junctions add to an off load's bottom plate and so to RBL at code 0 (a span of 35 ps with the first switches against 28 ps with the wide ones). The units are now 3 by 2 um with the first switches, and the curve at tt ran from 63 mV at code 0 to 318 mV at code 7 (trim bench at tt, `signoff sim signoff/sram16x8.toml trim --corner tt --samples 0`). A smaller RWLEN driver (0.63 um NMOS, 1.26 um PMOS) then delayed RWL by a few ps, which moved the curve to 87 mV at code 0 and 350 mV at code 7 (the same command) and the worst ratio of split_tracking from 0.682 to 0.694 at ff_hot (`signoff sim signoff/sram16x8.toml ratio` at the five corners).

## The one-deck trim search cost more than the bisection

Reading all eight codes in one deck took 354 s for the search deck at tt on the first cut, against about 150 s for three one-read decks, so the trim run grew from 258 s to 453 s. The read decks start from `uic`, so start-up is only about 8 s a deck, and each read's 10 ps timepoint grid cost about 35 s, because ngspice cuts its step after every grid corner. The grid was cut to 1.2 ns after each rising edge, and the trim run at tt on the retimed macro then took 252 s, 193 s of it in the search deck (`signoff sim signoff/sram16x8.toml trim --corner tt --samples 0` with four other runs on the machine). A grid that started 0.25 ns after each edge and ended at 1.05 ns would have cut the cost by a third, but it read 22 to 27 mV more split at every code at tt (109 against 87 mV at code 0, 219 against 193 mV at code 3, one trim run at tt each), so the timepoints before sense enable matter too, and the grid starts at the edge. The same search deck with a 5 ps grid from the edge read within 0.5 mV of the 10 ps grid at every code (86.3 against 86.8 mV at code 0 and 349.7 against 349.8 mV at code 7, in a scratch folder). Sense enable fired at most 0.70 ns after the edge in every read of the trim runs of a CI run, so the grid now ends 0.9 ns after the edge. The curve at tt moved by at most 0.2 mV, and the search deck took 146 s against 178 s (trim runs at tt).

## The first read after the preset start reads less split

On the first cut at tt the first read after the `uic` start gave 1273 mV at code 3 against 1302 to 1303 mV for later reads in the same deck, because the high bitline sits about 30 mV lower at sense enable. The search deck therefore reads once at code 0 before the curve and leaves that read out. The corner read and the ratio bench still judge first reads.

## Stepping TRIM pulses sense enable during precharge

In the search deck TRIM steps 1 ns after CLK falls. When it steps from 3 to 4, the switch of the 4-unit load pulls that plate from VDD to VSS and couples RBL down, so the trip inverter fires SAE for a moment while precharge restores RBL (SAE rose 6.3 ns after the edge of the code 3 read in 21 of the CI run's search decks). TRIM is static in use, so no read sees it. The search deck leaves 4 ns of precharge after the step, and each read's split is taken at the first SAE of its own cycle, so the pulse reaches no figure. Whether the pulse moves DOUT in that precharge was not checked.

## Floating bitlines in the offset bench

With each bitline held through 1 kohm the offset bench restored the kick of the input gates within about 25 ps. The bench now releases the bitlines 80 ps before SAE starts to rise, and they float on 25 fF each. The input gates then pull both bitlines down about 0.3 V at tt as the latch resolves, which lowers the input pair's overdrive, and the sigma of 30 samples fell from 10.2 to 9.5 mV at tt and from 10.9 to 10.0 mV at ff_hot (`signoff sim signoff/sram16x8.toml offset --samples 30` at each corner). The same 30 dies with held bitlines 0.3 V lower gave 7.7 mV, which points at the common-mode drop as the cause.

## Read energy with the drawn replica core

The energy run at tt with the drawn core gave 3.40 pJ at code 0, 3.55 pJ at code 4 and 3.49 pJ at code 3, the code that the typical die picks, against 3.0 pJ (`signoff sim signoff/sram16x8.toml energy --corner tt`). A split of the supply by block at code 0 (the energy deck with a source in each block's supply, in a scratch folder) gave 1.89 pC, of which the sense amplifiers took 0.42 pC, the replica core with its two wordline drivers 0.40 pC, the bitline precharge 0.33 pC, timing control 0.25 pC, the output latches 0.17 pC, the input latches 0.13 pC and the dummy wordline 0.10 pC. The first cut's 1.65 pC grew with the bitlines' wire at the drawn cell pitch (11.6 fF against 6 fF, and every low bitline still swings fully before the row closes) and with RBL, which carries 21.9 fF of drawn wire and swings fully with the trim load of its code. The attempts, each an energy run at tt and code 4 (which the typical die picked before the target was corrected, as described above) in a copy of the tree:

| Attempt | Change | Energy (pJ) |
|---|---|---|
| 1 | Trim switches back from four times to the first cut's widths, which takes the switch junctions off the off loads' plates | 3.55 |
| 2 | As 1, with the sense amplifier's cross-coupled NMOS at 2 um and its tail at 1.5 um (offset sigma rose to 11.2 mV at ff_hot) | 3.45 |
| 3 | As 2, with strong SAEB pull-ups in both enable NAND4 gates and a wider SAEB inverter, to close the rows sooner | 3.45 |

None met the limit, and attempts 2 and 3 were not kept, since they spend offset margin for no pass. The row needs a change of structure, such as a bitline swing that ends with the row a short fixed time after sense enable, or a drawn cell of the array's first estimated pitch. The row stays in signoff/pending.

The test column then added about 0.07 pJ with TEST low (3.56 pJ at code 3, from the wordline load of the ninth cell and the gates on PRE_N and SAE), and the typical die now reads at code 5, the lowest at which its TRIM_OK passes. At code 5 with TEST low the energy run gave 3.66 pJ (`signoff sim signoff/sram16x8.toml energy --corner tt`).

## Layout of the replica core

These traps of the kit's device generators were met while drawing replica_core.
- When the MOS generator draws one gate contact, it centres the device's bounding box rather than the gate, so a device placed by its origin lands off position. The script measures the gate after drawing and places each device by the gate's centre.
- Devices in separate generator cells share a diffusion contact only if the contacts coincide exactly, otherwise Magic reports that subcells overlap. A 0.42 um device beside a 0.84 um one also broke poly-to-diffusion spacing at its gate end, so the access devices sit below the pull-downs.
- Metal4 of the parent laid partly over a MIM unit's top-plate contact gave contact errors. The generator joins the top plates of the nine units in one cell, and the parent touches only plain metal.
- At l = 0.15 any nf above 1 makes the generator alternate the gate contacts between top and bottom, so the plate-lift pair is two single-finger devices.
- The N and P gate pads of one gate came 0.075 um apart, a poly spacing error though they are one net. Poly across the gap joins them.

The turned cells are placed with Magic's 90 degree orientation, and the script maps cell points into the column with its own transform, so the vias, labels and straps of each cell are drawn in the column. The first turned column showed seven nwell spacing errors (nwell.2a in KLayout and Magic), because the PMOS generator draws each pull-up's own well 0.13 um past the cell's drawn well, which left notches between neighbouring cells. The column's well strip now covers the pull-ups' wells. With both bitline contacts on one line across the turned cell, BLB jogs 0.6 um in metal1 to its via, and RBL and the VDD bitline run 0.6 um apart in metal2.

## Metastable load cells drew static current

The first energy run at tt gave 6.8 pJ a read. The extra bitcells that give RWL and the dummy wordline the gate load of a row had free storage nodes, and the operating point left them (and every array row that the bench did not preset) at about 0.79 V on both sides, where each cell conducts from VDD to VSS. A noise-free transient never leaves that point. The load cells now have their storage tied to their own bitlines (Q and BL to VSS, QB and BLB to VDD), so no access transistor conducts, and every whole-macro deck presets all 256 storage nodes with `.ic`.

## The pattern bench counted no correct bits

The first pattern run printed `correct_bits = 0` although every read was right. In an ngspice control block `<` and `>` are taken as redirection, and `linearize` makes a new plot that lacks `v(vdd)` unless it is named. The comparison now uses `lt`, and `v(vdd)` is linearized with the outputs.

## The bitline split is far above the plan's window

The kit's 6T cell with a 0.42/0.15 access device pulls a bitline down at up to 8.2 mV/ps at tt before sense enable, against the plan's 2.4 mV/ps (the sweep run of the datasheet, code 0). When first measured, sense enable followed the row wordline by about 220 ps at trim code 0 (replica trip 107 ps, then two buffer stages), which gave about 1.2 V of split (trim bench at tt, before the fixes below). Since the trim-plate and timepoint fixes below, the split at code 0 is 1071 mV (trim bench at tt in the CI run that the README names). Longer access devices slow the replica column in the same proportion, so they do not help. The trim therefore always picks code 0. A sense-enable path of fewer stages or a replica wordline that leads the row is needed, and the item is open in signoff/pending.

## The plan's replica fault does not fail a row

Cutting the active replica cells from four to one made sense enable later and the split larger. At ss_cold the access time went from 1.43 ns to 1.79 ns at code 0, far inside 4.0 ns (two corner reads in a scratch folder, one with the cut). Tying the replica cells' wordline to the dummy wordline changes nothing on a read, since both wordlines rise from the same edge through equal paths. The planted fault is instead the active cells' storage tied to the wrong rails, which stops RBL from falling, so no read completes at any corner.

## Read energy above the limit

The first energy run with every row preset gave 4.23 pJ a read at tt, against 3.0 pJ. A split of the supply by block showed the sense amplifiers taking 0.84 pC of the 2.35 pC, then timing control 0.35 pC, bitline precharge 0.28 pC, the replica 0.34 pC and the decoders 0.21 pC. Each bitline falls to 0 V within about 300 ps of the wordline, long before the row closes, so closing the row sooner does not save bitline charge. The attempts, each an energy run at tt (`signoff sim signoff/sram16x8.toml energy --corner tt`):

| Attempt | Change | Energy (pJ) |
|---|---|---|
| 1 | Sense amplifier redrawn for charge (input pair 3/0.5, cross-coupled NMOS 3.5/0.15, PMOS 1/0.15), output latch gates at minimum width, trim code 0 (the code the trim picks for a typical die) | 3.37 |
| 2 | Smaller NAND4 stacks and precharge driver in timing_control, precharge pull-ups 0.7 um, predecoder wire 6 fF (40 um at 0.15 fF/um) and 1.5 fF of DOUT wire | 3.14 |
| 3 | A strong SAEB pull-up in the wordline-enable NAND4, to close the row sooner | 3.18, undone |
| 4 | Input pair 2.4/0.5, cross-coupled NMOS 3/0.15, smaller CLKD, WLEN, RWLEN and SAE drivers | 2.99 |

The fourth attempt met the limit with 0.3% to spare, and the input-offset sigma rose to 10.9 mV at ff_hot and sf_hot against 12 mV. The ties that hold an off trim plate at VDD (below) then added 6.5 fJ, to 2.9989 pJ. With the energy deck's largest step cut from 50 ps to 10 ps (below) the same run gives 2.962 pJ. Any block that grows will move the row past its limit again.

## An off trim load still loaded the replica bitline

The bottom plate of a trim load whose switch is off floated. The operating point left it at VSS, and a falling RBL then pulled it below ground until the switch's drain junction clamped it, so part of an off load still slowed RBL. At tt and code 3 the split was 1380 mV when the deck began from its operating point and 1231 mV when it began with every unpreset node at 0 V, where RBL's precharge had lifted the plate to about 1.7 V (two runs of one deck in a scratch folder). Each plate now has two minimum PMOS in series to VDD, gated by PRE_N and its trim bit, so an off plate sits at VDD after every precharge and follows RBL down without reaching ground. Both figures and the 1236 mV that the fix gave at tt (`signoff sim signoff/sram16x8.toml trim --corner tt`) were read with the coarse step described under 'The split was read between timepoints'.

## Trim runs timed out in CI

The trim bench's decks began with an operating point that held the 256 preset storage nodes by `.ic`. It took about 90 s at tt, and for some mismatch samples ngspice stayed in gmin stepping for more than 25 minutes. In the CI run the trim run at tt, sample 2, hit signoff's 30-minute limit, so the split row went unmeasured and the run failed. The read decks now start with `uic` from the presets, every other node at 0 V and reset held for the first nanosecond, and the first clock edge comes at 4 ns. A trim run of four reads then took about 100 s at tt (`signoff sim signoff/sram16x8.toml trim --corner tt`), and about 230 s with the timepoints of the next note and seven runs sharing the machine (the same at ff_hot).

## The split was read between timepoints

The read decks ran with a 50 ps step, which is also ngspice's largest step. Across the bitline edge the solver took single steps of 40 to 50 ps while a bitline moved up to 450 mV, and the split was interpolated between them. At tt and code 0 the split read 1030 mV with that step, 1070 mV with a timepoint every 10 ps and 1070 mV with one every 2 ps (one deck each in a scratch folder). At ff_hot the error hid the first trim unit. Codes 0 and 1 read 1259 and 1258 mV, so the procedure rejected the die as flat and the CI run failed on access and split. The read decks now force a timepoint every 10 ps for 2 ns after each rising clock edge, and codes 0 and 1 read 1112 and 1165 mV at ff_hot. The energy and write decks take 10 ps as their largest step. The read energy at tt moved from 2.999 pJ to 2.962 pJ with it, and to 2.960 pJ at 5 ps (one deck each in a scratch folder). The pattern and reset decks keep a 100 ps step, since their rows count bits and words.

## Sense amplifier latch stalled with long PMOS

Cross-coupled PMOS at L = 0.5 or 1 um left the latch near 0.65 V for more than 0.5 ns, because the kit's pfet_01v8 threshold rises to about 0.9 to 1 V at those lengths. The PMOS stay at L = 0.15 and the offset area went into the NMOS.

## Sense amplifier offset far above budget

With a minimum input pair and a strong tail the offset sigma was 40 to 98 mV. The internal nodes collapsed to 0 V, the input pair went into triode, and the cross-coupled NMOS referred about twice their mismatch to the input. A 6/0.25 input pair and short, wide cross-coupled NMOS (5/0.25) brought the sigma to about 7 mV.

## Data-dependent offset from the output latch

A NAND SR latch with its input NMOS at the top of each stack loaded OUT and OUTB differently with the stored bit, which gave about 30 mV of systematic offset. Each input NMOS now sits at the bottom of its stack, and the systematic offset is below 1 mV.

## Wrong read after a short precharge

With 0.42 um output precharge devices OUT reached only 1.39 V after 1 ns at ss_cold, and the next read came out wrong. They are 0.84 um wide now.

## Latch synthesis

Reading the RTL with read_slang gave no reset latch. It folded the reset of CS and WE into the latch enable, so the result was an isolation latch and an AND gate. The build reads it with `read_verilog -sv`. dfflibmap then chose `lpflow_inputisolatch_1` for a plain latch, so the lpflow cells are excluded. Transparent-low latches needed an OR2 on their gate that took 0.26 ns at tt to close 14 latches against a 0.5 ns input hold time, so the latches are the transparent-high kind behind one NOR2, which closes them in 77 ps. Without `opt` after dfflibmap every latch had its own gate, and without the Liberty read first `check -assert` reported the latch outputs as undriven.
