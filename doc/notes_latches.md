# Notes on the data latches clocked for writes only

The eight data latches in sram_ctrl now open only while CLK and HOLD are low and CS and WE are both high, so a read leaves their gates still. Their gate is one NOR2 of CLK and write_closed, where write_closed is HOLD or not (CS and WE), and the NOR2 (nor2_2) is placed in the RTL under `ifdef SYNTHESIS`. CS, WE and the address latches keep their NOR2 of CLK and HOLD.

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

## Read energy

| Figure at tt, code 5 | Before | After |
|---|---|---|
| Input latches, charge_latches (pC) | 0.172 | 0.102 |
| Timing control, charge_timing (pC) | 0.254 | 0.257 |
| Read energy, energy_split (pJ) | 3.927 | 3.806 |
| Read energy, energy bench (pJ) | 3.927 (lead's run) | 3.806 |

The split comes from `signoff sim signoff/sram16x8.toml energy_split --corner tt` on the tree before and after, and the last row from `signoff sim signoff/sram16x8.toml energy --corner tt`. The input latches still miss their 0.08 pC budget. A deck of sram_ctrl alone at tt, with the energy deck's inputs and estimated output loads, drew 0.104 pC a read, of which 0.043 pC went away when the address stayed still, so about 0.06 pC is the six latches still clocked on a read with their two gates, and about 0.04 pC is the address that changes on every read of the energy deck. Timing control draws 3 fC more, which fits the nand3b_1 input that HOLD now also drives.
