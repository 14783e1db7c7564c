# sram16x8 datasheet

## Design

sram16x8 stores 16 words of 8 bits. The array is 16 rows by 8 columns of a 6T cell with a 0.42/0.15 access device, a 0.84/0.15 pull-down and a 0.42/0.15 pull-up. Each column has a PMOS precharge with an equaliser, a cross-coupled write driver, a latch-type sense amplifier with an NMOS input pair on the bitlines, and a NAND SR latch that holds DOUT from one read to the next.

The address is decoded by two 2-to-4 predecoders into 16 NAND2 row drivers. Predecoder A decodes A[1:0] with NAND2 gates and is static. Predecoder B decodes A[3:2] and is gated by the wordline enable WLEN, so exactly one wordline opens per access.

Sense enable comes from a replica column of eight cells, all of them active, whose bitline RBL falls when the replica wordline RWL rises. Each replica cell is an array cell with QB tied to VDD, so it discharges RBL through the same access and pull-down stack as a cell being read. A skewed inverter trips on the falling RBL and a two-stage buffer drives SAE. The trim code TRIM[2:0] switches 1, 2 and 4 MIM units of 1.8 by 1.8 um (about 7.9 fF each) onto RBL, which delays SAE and widens the split. RWL is driven from RWLEN by one row driver without the gated predecoder stage that a row wordline passes, so RWL leads the row by about the fixed delay of the replica path after RWL. RWLEN's NAND4 has a stack of 0.7 um devices against WLEN's 1.68 um, so RWLEN rises later by a stacked pull-down's delay, which grows with low supply and heat as the predecoder's NAND3 does, and the lead keeps its size over the whole range. The window from the row wordline to SAE is then mostly RBL's fall, which follows the cell current over process, supply and temperature. On a write a dummy wordline, enabled by WDEN, passes its own copy of the gated predecoder stage and a row driver with the load of a row, so it falls with the selected row and tells timing_control when the wordlines are off. On a read SAE has closed the row long before CLK falls, so the dummy wordline stays low.

A ninth bitline pair, the test column, lets a tester see the split. Its eight cells store 0, each an array cell with only QB tied to VDD, so Q sits on its own pull-down, and they sit on a test wordline TWL of their own. TWL is driven from a NAND3 of WLEN, TEST and READ through an inverter loaded like a predecoder B output and a row driver loaded like a row, so it fires only on a read with TEST high. Each test bitline carries the load of eight data columns (the access drains of 128 cells, the precharge, the write drivers' devices, the amplifier inputs and the estimated wire), built from the eight test cells, two precharge cells and a few devices with the same junction area, perimeter and gate area as the rest. The eight cells discharge BLT together, so BLT falls at the mean cell's rate on one column's load. BLBT gets the reference step. A reference node with the load of two and a half data columns, of the same kinds of capacitance, is held at VSS while the test column precharges and is shared with BLBT through an 8 um PMOS one gate after precharge ends, which lowers BLBT by about 460 mV at 1.8 V before TWL rises. The test amplifier is the data amplifier's latch with two PMOS switches that hold its inputs on a sharp edge about 60 ps after SAE, and it fires two gates later. TWL rises two gates later than a row, so the test cells run about as long before the hold as a data cell runs before SAE. TRIM_OK is high when the held BLT is below the held BLBT, that is, when the mean cell's split beat the step. With TEST low nothing in the test column switches on a read. The NAND3's input on WLEN, the gate load that the test amplifier keeps on SAE, and the test precharge gate on PRE_INT are the only loads that it puts on the read path.

The replica core (the replica column, trim loads and switches, trip inverter and SAE buffer) is drawn in Magic from the kit's device generators (layout/replica_core.tcl). Its replica cell is 4.83 um along the wordline by 2.32 um along the bitline, and the block is 15.3 um by 42.2 um. The array, the test column and the periphery are still schematic, and their estimated wire loads follow the drawn cell's pitch. Every bench simulates the core as extracted by Magic (capacitance only).

![Layout of replica_core](replica_core.png)

The input latches in sram_ctrl are transparent while CLK and HOLD are both low. HOLD stays high from the delayed clock through the end of an access until the dummy wordline and the write enable are down, so the latches can never change the address or data under an open row. The eight data latches open only while CS and WE are also both high, so a read leaves their gates still and DIN_Q keeps the last write's data. sram_ctrl is SystemVerilog, synthesised by Yosys to sky130_fd_sc_hd cells for the macro's netlist and run through the kit's stock OpenROAD flow on its own.

rtl/sram16x8_model.sv is a real-number model of the macro around the real sram_ctrl. It gives access time and split against trim code from stage delays that the model bench measures on the blocks at each corner.

## Ports

| Port | Direction | Description |
|---|---|---|
| CLK | in | Clock. Inputs are captured at the rising edge. The access runs while CLK is high and the bitlines precharge while it is low |
| RST_N | in | Reset, active low. Clears the latched CS and WE and forces WLEN, WDEN and RWLEN low. A word being written when reset falls is left undefined |
| CS | in | Chip select, active high |
| WE | in | Write enable, active high. Low reads |
| A[3:0] | in | Word address |
| DIN[7:0] | in | Write data |
| DOUT[7:0] | out | Read data, held through precharge and writes. Each output drives 10 fF |
| TRIM[2:0] | in | Static trim code, set once per die |
| TEST | in | Test mode, active high. Enables the test column. Low in normal use |
| TRIM_OK | out | Test column result of the last read, valid with TEST high. Drives 10 fF |
| VDD, VSS | supply | 1.62 to 1.98 V |

## Timing

The macro runs a 10 ns cycle with a 50% duty cycle. Inputs must be stable from 1.0 ns before to 0.5 ns after the rising edge of CLK. The benches drive CLK through 100 ohm and every other input through 1 kohm, with 100 ps edges, and change the inputs 0.5 ns after each rising edge.

In test mode TRIM_OK is strobed 4.5 ns after the rising edge, while CLK is still high, and TRIM may change only after the strobe. TRIM_OK is specified at 1.8 V and 27 C only, where the trim is set. In the trim_step bench at ff_hot (1.98 V, 105 C) it stayed low at every code. A step of TRIM during precharge may fire an SAE pulse with the bitlines equal. A step from code 0 to code 7, which switches all three trim plates at once, did so at tt, sf_hot and ff_hot and changed all eight DOUT bits, and TRIM_OK may change with it. After any TRIM change DOUT and TRIM_OK are therefore not defined until the next read, which restores both. In the trim_step bench every read after a step returned its word on DOUT, and TRIM_OK at each code agreed with every other read at that code (`signoff sim signoff/sram16x8.toml trim_step` at the five corners). The row trim_step_dout, which asks that a step change no DOUT bit, stands in signoff/pending (design notes, 'A TRIM step in precharge sets DOUT').

## Operation

While CLK is low, PRE_N is low and the bitlines, RBL and the sense-amplifier outputs are precharged to VDD, and the latched address is decoded. The rising edge closes the latches and releases precharge. A few gates later WLEN rises and opens one row. On a read RWLEN rises with it and RWL rises ahead of the row, RBL falls, and SAE fires the sense amplifiers and the output latches. SAE also clears WLEN and RWLEN, so the row closes and the bitlines stop falling. On a write WDEN rises with WLEN, RWLEN stays low and the output latches hold. The write ends when CLK falls. PRE_N falls a fixed delay after the dummy wordline is off, so precharge never meets an open row. The data columns take COLUMN_PRE_N, which also waits for SAE to fall, so no amplifier is released onto bitlines that precharge already holds, and no bitline rises more than 0.1 V above VDD.

With TEST high a read also fires TWL, and TRIM_OK reports whether the eight test cells' split beat the reference step.

## Trim

The trim is set once per die on a tester at 1.8 V and 27 C. With TEST high, the tester reads any word at each of the eight codes in turn, after one read that it leaves out, and strobes TRIM_OK in each cycle. The code is the lowest at which TRIM_OK is high. TRIM_OK must then stay high at every higher code, and a die whose result falls again is rejected. A die on which TRIM_OK is high at no code is flagged as failed (trim_failed) and runs at code 7. sram/trim.py holds this search (search_pin).

TRIM_OK compares the mean of eight test cells with a reference step of like capacitance (Design above). The step is 452 to 472 mV over the five processes. The threshold's terms are in the document 'TRIM_OK threshold'. In short, a die's weakest of 128 cells sits about 32% below its mean, the split at 1.62 V and 105 C keeps about 0.71 of its 1.8 V, 27 C value on the tt and ff dies without mismatch, and the test column's own errors add 8.5% by root sum of squares, so the flip needs a mean data split of about 260 mV plus one or two sigma of those errors. It sits near 560 mV at tt, well above that. The test column's split follows its die's mean data split with a sigma of 8.0% at code 4, against 20% with the single test cell of the design before.

The trim bench reads the die's data split, the test column and TRIM_OK at all eight codes in one deck, then reads the die at the corner's supply and temperature at its TRIM_OK code. It prints, for each die, the code from the split (the lowest code whose least data split meets the 210 mV target of sram/trim.py) and the code from TRIM_OK side by side. The split, access and stretch rows are judged at the TRIM_OK code. The dies without mismatch read the curves below (the trim bench's search in `signoff run signoff/sram16x8.toml --only spec` on the tree of the commit that narrows the replica wordline enable's stack, extracted core). The test split is read when the test amplifier holds its inputs, which is later in the test column's fall than SAE is in a data column's, so it runs above the data split.

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Data split at SAE, tt (mV) | 423 | 474 | 543 | 588 | 662 | 703 | 754 | 790 |
| Test split at the hold, tt (mV) | 534 | 580 | 644 | 686 | 754 | 793 | 840 | 874 |
| TRIM_OK, tt | low | low | low | high | high | high | high | high |
| Data split at SAE, ss (mV) | 428 | 493 | 578 | 636 | 726 | 778 | 841 | 887 |
| Data split at SAE, ff (mV) | 407 | 449 | 507 | 532 | 593 | 624 | 664 | 692 |
| Data split at SAE, fs (mV) | 345 | 389 | 450 | 489 | 556 | 593 | 638 | 670 |
| Data split at SAE, sf (mV) | 527 | 588 | 667 | 718 | 800 | 847 | 904 | 944 |

The dies without mismatch pick code 3 at tt, 2 at ss and sf, and 4 at ff and fs, which the row trim_code_processes holds between 1 and 5. The 25 dies with mismatch of the same run picked codes 1 to 5 (tt 2 to 4, ss 2 to 3, ff 4 to 5, fs 4 to 5, sf 1 to 2), and none failed. On the dies without mismatch the code from TRIM_OK sits two to four codes above the code from the split. Each code adds one 7.9 fF unit, about 40 to 75 mV of split at tt.

On a second draw of dies, ten at each of ff_hot and fs_cold on seed 2 (`make second-seed`, recorded in the document 'Trim on a second seed'), every die met TRIM_OK, at codes 3 to 5 at ff and at fs. The ff dies split 325.6 to 427.7 mV on all 16 rows at ff_hot and the fs dies 403.3 to 543.4 mV on rows 15 and 14 at fs_cold.

Ten dies of the same seed at each of tt and ff, read on all 16 rows at 1.62 V and 105 C (`make second-seed-crossing`, recorded in the document 'Trim on a second seed at 1.62 V and 105 C'), met TRIM_OK at codes 2 to 4 (tt) and 3 to 5 (ff) and split 251.4 to 337.9 mV (tt) and 240.3 to 345.5 mV (ff) on their weakest of 128 cells, so none came near 120 mV.

The repeat bench reads the die again at 1.8 V and 27 C at its code after the corner read, and checks that the split repeats within 1 mV, which shows that the search and the corner read are one die (`make repeat-read`, recorded in the document 'Repeated trim read'). The record below is of the design with 16 replica cells and was not run again.

| Die | Code | Search split (mV) | Repeated split (mV) | Difference (mV) |
|---|---|---|---|---|
| ff_hot, sample 1 | 4 | 234.50 | 233.84 | -0.66 |
| ff_hot, sample 2 | 4 | 200.02 | 199.41 | -0.61 |
| ss_cold, sample 1 | 3 | 257.53 | 257.46 | -0.07 |
| ss_cold, sample 2 | 3 | 213.30 | 213.19 | -0.11 |

## Real-number model

The model follows a read through these equations, with every stage time measured from CLK's 50% point.

| Quantity | Equation |
|---|---|
| Sense enable | t_SAE(code) = t_CLK-RWL + t_RWL-SAE(code) |
| Access | t_access(code) = t_SAE(code) + t_SAE-DOUT |
| Split | V_split(code) = S x (t_SAE(code) - t_CLK-WL - t_WL-BL) |
| Test split | V_test(code) = S x (t_SAE(code) + t_hold - t_CLK-WL - t_WL-BL), with t_hold the test amplifier's hold after SAE less the test wordline's lag on a row, 17.2 ps at tt |
| TRIM_OK | high when V_test(code) is above the flip, 654.6 mV at tt (threshold bench) |

The model bench runs the blocks of the read path at the corner through signoff's header and netlist, with replica_core extracted. It reads CLK to RWL and CLK to WL from the decoder and drivers, RWL to SAE at each code from the replica core, SAE to DOUT from a sense amplifier and output latch with 10 fF, and the bitline slope S and its start t_WL-BL from a line fitted to the split over the eight codes. It then runs the model in Icarus and one transistor read of the whole macro, and prints the model's access error against that read. At tt the parameters are below (the model bench at tt in `signoff run signoff/sram16x8.toml --only spec` on the tree of the commit that narrows the replica wordline enable's stack). They are the defaults of rtl/sram16x8_model.sv.

| Parameter | Value at tt |
|---|---|
| t_CLK-RWL | 0.276 ns |
| t_CLK-WL | 0.395 ns |
| Bitline slope S | 8031 mV/ns |
| t_RWL-SAE, code 0 to 7 | 0.188, 0.194, 0.203, 0.209, 0.218, 0.223, 0.230, 0.235 ns |
| t_SAE-DOUT | 0.381 ns |

doc/model_sweep.md holds a sweep of 1,000 dies through the model with spreads fitted to five trim dies (`make model-sweep`).

## Logic and flow

The logic bench runs sram_ctrl inside the real-number model in Icarus. It writes and reads through the latches, changes inputs at the setup and hold edges, resets in mid-access, checks that no cycle without a write moves DIN_Q, and counts every check. The latch_setup bench runs sram_ctrl alone on transistors with a write whose select arrives 1.0 ns before the edge after a read, and prints how long before the edge DIN_Q settles. The reset test samples every output after reset and fails on any unknown value. The flow bench runs sram_ctrl through the kit's stock OpenROAD flow on sky130hd (flow/run.sh) at its slow and fast Liberty corners with a 5% derate, timing the latches as latches, and reads the routed DRC, antenna and unrouted nets and the worst setup and hold slack.

## Results

The figures below come from one CI run, `.ci/run` on a clean clone of the commit that records the second seeds on the narrower replica enable stack, which ran `signoff run` on signoff/replica_core.toml and signoff/sram16x8.toml (the README names it). The replica core is extracted (capacitance only), and the array, the test column, the periphery and the input latches are schematic with estimated wire loads. Every transistor figure is from that mix, which signoff calls "on the schematic". Typical is tt at 1.8 V and 27 C. Each die reads at the code that its own TRIM_OK search picked.

| Parameter | tt | ss_cold | ff_hot | fs_cold | sf_hot | Limit | Source |
|---|---|---|---|---|---|---|---|
| Read access, CLK to valid DOUT (ns) | 0.878 | 1.309 | 0.678 | 1.082 | 0.777 | at most 4 | transistors, trim bench |
| Split at SAE, least of five dies with mismatch (mV) | 477 | 506 | 432 | 485 | 436 | at least 120 | transistors, trim bench |
| Split at SAE, die without mismatch (mV) | 583 | 651 | 504 | 611 | 553 |
| Window from WL15 to SAE, die without mismatch (ps) | 93.3 | 158.1 | 63.1 | 140.7 | 73.4 | | transistors, trim bench |
| TRIM_OK code, die without mismatch | 3 | 2 | 4 | 4 | 2 | 1 to 5 (the project's) | transistors, trim bench |
| TRIM_OK codes, five dies with mismatch | 2 to 4 | 2 to 3 | 4 to 5 | 4 to 5 | 1 to 2 | | transistors, trim bench |
| Code from the split, die without mismatch | 0 | 0 | 0 | 0 | 0 | | transistors, trim bench |
| Split at code 3 over its tt value | 1 | 1.225 | 0.772 | 0.932 | 1.023 | 0.6 to 1.8 | transistors, ratio bench |
| Write, storage nodes cross after the wordline's 50% point (ns) | 0.057 | 0.082 | 0.045 | 0.079 | 0.046 | at most 1 | transistors, write bench |
| Sense-amplifier offset sigma, 30 samples (mV) | | | 10.33 (worst) | | | at most 12 | schematic, offset bench |
| Checkerboard and inverse read back (bits) | 256 | 256 | 256 | 256 | 256 | 256 | transistors, pattern bench |
| Latch hold margin (ns) | 0.264 | 0.456 | 0.185 | 0.332 | 0.228 | at least 0 | transistors, pattern bench |
| Highest data bitline above VDD, one write and one read (V) | 0.056 | 0.040 | 0.071 | 0.047 | 0.066 | at most 0.1 (the project's) | transistors, pattern bench |
| New data at DIN_Q before the edge, write after a read (ns) | 0.592 | 0.323 | 0.691 | 0.477 | 0.655 | at least 0 | transistors, latch_setup bench |
| Model access at code 3 (ns) | 0.866 | 1.305 | 0.664 | 1.055 | 0.771 | | model, model bench |
| Transistor access at code 3 (ns) | 0.878 | 1.324 | 0.672 | 1.068 | 0.782 | | transistors, model bench |
| Model access error (%) | 1.36 | 1.41 | 1.24 | 1.22 | 1.32 | at most 10 | model bench |
| Model split error (%) | 3.46 | 3.12 | 3.31 | 2.96 | 4.33 | | model bench |
| DOUT bits changed by TRIM steps in precharge | 8 | 0 | 16 | 0 | 8 | 0 (the project's, pending) | transistors, trim_step bench |

Every die met TRIM_OK at some code. The narrower stack changed the netlist, and a netlist change draws every die with mismatch anew, so these dies are not those of the runs before it.

The split at one fixed code holds over the whole range of tt, ss and ff. The ratio bench at every crossing of 1.62 and 1.98 V with -40 and 105 C reads the split at code 3 below.

| Process | 1.62 V, -40 C | 1.98 V, -40 C | 1.62 V, 105 C | 1.98 V, 105 C |
|---|---|---|---|---|
| tt | 1.144 | 1.274 | 0.720 | 0.853 |
| ss | 1.225 | 1.358 | 0.807 | 0.932 |
| ff | 1.036 | 1.161 | 0.639 | 0.772 |

At 1.62 V and 105 C, where the split is least, the trim bench reads all 16 rows at tt and at ff. The dies without mismatch split 419.8 mV (tt, code 3) and 422.2 mV (ff, code 4) there, the five tt dies with mismatch 311.7, 355.6, 302.0, 298.5 and 290.7 mV, and the five ff dies 315.4, 326.9, 303.8, 309.1 and 327.5 mV, so every die keeps more than twice the specification's 120 mV on its weakest of 128 cells.

The other rows of the same run are single figures.

| Parameter | Figure | Where | Limit | Source |
|---|---|---|---|---|
| Energy per read cycle, TEST low, code 3 | 2.646 pJ | tt | at most 3 pJ | transistors, energy bench |
| Read static noise margin at 1.98 V | 378 mV | ff_hot, 105 C | at least 150 mV | schematic, snm bench |
| Test amplifier offset sigma, 30 samples | 8.82 mV | tt | at most 10 mV (the project's) | schematic, test_offset bench |
| Split at 1.62 V and -40 C (stretch) | 611 mV | fs_cold | at least 150 mV | transistors, trim bench |
| Words disturbed by a reset in mid-write | 0 | tt | 0 (the project's) | transistors, reset bench |
| Logic bench, failed checks | 0 | Icarus | 0 | model with sram_ctrl, logic bench |
| Reset test, unknown outputs | 0 | Icarus | 0 | model with sram_ctrl, logic bench |
| Flow, routed DRC, antenna and unrouted nets | 0 | slow and fast | 0 | OpenROAD, flow bench |
| Flow, worst setup slack with 5% derate | 0.000 ns | slow and fast | at least 0 | OpenROAD, flow bench |
| Flow, worst hold slack with 5% derate | 0.224 ns | slow and fast | at least 0 | OpenROAD, flow bench |
| Model access at code 3 with the first cut's budget | 1.305 ns | ss_cold | at most 1.39 ns (the project's) | model bench |
| Code 7 minus code 0, RWL to SAE, replica_core alone | 23.5 ps | ff_hot | at least 20 ps (the project's) | extracted core |

The worst setup slack of 0 ns sits at a latch's D pin, where the flow lets the latch borrow the time. The specification's sense-amplifier offset row runs 30 samples at every corner, from 8.95 mV to 10.32 mV. The read energy by block is in the document 'Read energy by block'.

The planted faults were all caught in the same CI run.

| Fault | Caught by | Figure |
|---|---|---|
| access_wider_than_pulldown, cell access wider than its pull-down | read_snm | 102 mV at ff_hot, 105 C |
| replica_storage_wrong_rail, replica cells tied to the wrong rail in schematic and layout | trim_span of replica_core | no delay at any corner |
| sense_tail_long_channel, sense tail 1.5 um long | model_access_budget | 1.832 ns at ss_cold |
| write_enable_wrong_phase, write-enable latch open on the wrong phase | logic_bench | 471 failed checks |
| replica_rbl_label_dropped, RBL label missing in the layout | LVS of replica_core | no port RBL |

## Curves

The sweep of the trim code at tt (`make plots`, which runs `signoff sim signoff/sram16x8.toml sweep model --corner tt -j 2`, run on the design with the narrower replica enable stack) gives the curve below, from the transistors with the extracted replica core, with the model's curve at tt from the same command beside it. Each code is a read of rows 15 and 14, and the split is the lesser of the two reads, the first of which comes straight after start-up, so it sits 2 to 7 mV below the search's curve, which leaves that first read out. The model's split sits 9 to 21 mV below the transistors'.

| Code | Split, transistors (mV) | Split, model (mV) | Access, transistors (ns) | Access, model (ns) |
|---|---|---|---|---|
| 0 | 421 | 400 | 0.857 | 0.846 |
| 1 | 471 | 449 | 0.863 | 0.852 |
| 2 | 539 | 518 | 0.873 | 0.860 |
| 3 | 583 | 563 | 0.878 | 0.866 |
| 4 | 656 | 638 | 0.888 | 0.875 |
| 5 | 697 | 681 | 0.893 | 0.881 |
| 6 | 747 | 735 | 0.899 | 0.887 |
| 7 | 783 | 774 | 0.904 | 0.892 |

![Split and access against trim code at tt](trim_curve.png)

The read waveform below is the sweep's reads of rows 15 and 14 at code 3, the typical die's code. The low bitline still falls to 0 V before the row closes, and RBL swings fully, which the document 'Read energy by block' counts. The bitlines are precharged only once SAE has fallen, after CLK falls and RBL has been precharged.

![Reads of rows 15 and 14 at tt, trim code 3](read_cycle.png)

## Not run

- The crossings of the specification's ranges (doc/crossings.md) ran on this design with one die without mismatch each, at its TRIM_OK code. Dies with mismatch run at 1.62 V and 105 C on tt and ff only, in CI and in the record 'Trim on a second seed at 1.62 V and 105 C', and at no other crossing.
- The test column's bitlines were not measured for overshoot in test mode.
- Read energy ran with TEST low only. Energy in test mode was not run.
- The mend of the SAE pulse that a TRIM step fires in precharge was tried only with its devices added by hand to the extracted core's netlist, and is not drawn.
- The threshold bench ran at 1.8 V and 27 C only, since the trim reads TRIM_OK there, and the test amplifier's offset ran 30 samples at tt only.
- The repeat bench (`make repeat-read`) and the model sweep (`make model-sweep`) were not run again on the eight-cell replica, and their records are of the design with 16 replica cells.
- The array, the test column and the periphery are not drawn, so they have no DRC, LVS or extraction, and their wire loads are estimates.
- The top level's estimated wires across the columns (COLUMN_PRE_N, PRE_N and WDEN) still take 27 um for the columns, where the turned cell's pitch of 4.83 um gives 43 um. The 2 fF more on the precharge wires would add about 7 fJ to a read.
- The model holds no offset, no mismatch of the test cells of its own and no weakest-cell gap, and its sweep runs at tt only.
- The 16-bit word with its column mux is later work and is not built.
