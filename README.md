# sram16x8

sram16x8 is a 16-word by 8-bit synchronous SRAM macro in SKY130 for the scratchpad of a small control core. It has a 6T bitcell of our own, a static decoder, latch-type sense amplifiers and a replica bitline that times sense enable, with a 3-bit trim of the replica's load that is set once per die. Every block is hand-written SPICE on the kit's nfet_01v8 and pfet_01v8, except the input latches, which are SystemVerilog synthesised to sky130_fd_sc_hd cells and simulated as their transistor netlists. The replica wordline leads the row wordline by about the fixed delay of the replica path, so the split at sense enable is mostly the replica bitline's fall and follows the cell current. The replica core (replica column, trim loads, trip inverter and sense-enable buffer) is drawn in Magic from the kit's device generators, and every bench simulates it extracted while the rest stays schematic with estimated wire loads. A ninth bitline pair, the test column, has a sense amplifier with a built-in offset whose result reaches the pin TRIM_OK in test mode (pin TEST), so a tester sets the trim from the pins. rtl/sram16x8_model.sv is a real-number model of a read, whose parameters the model bench measures on the blocks at each corner, and sram_ctrl also runs through a self-checking Icarus bench and the kit's stock OpenROAD flow.

## Block diagram

```
  CS WE A DIN  RST_N  CLK
       |         |     |
 +-----v-----+   |     |     +-------------+     +-----------------+
 | sram_ctrl |<--+-----+-----| predecoders |---->| wordline_driver |--> WL[15:0]
 | latches   |  HOLD   |     | A, and B    |     | x16             |      |
 +-----------+     |   |     | gated by    |     +-----------------+      v
   | CS_Q, WE_Q,   |   |     | WLEN        |                      +----------------+
   | A_Q, DIN_Q    |   v     +-------------+                      | array 16 x 8   |
   v             +----------------+  ^ WLEN                       +----------------+
   +------------>| timing_control |--+--> predecoder copy,          BL/BLB | x8
                 | (self-timed)   |       wordline_driver -> DWL           v
                 |                |--RWLEN--> wordline_driver -> RWL     +--------------------+
                 +----------------+                                 |  | precharge,         |
                   ^    ^    | PRE_N, WDEN                          |  | write_driver,      |
                   |    |    +--------------------------------------+->| sense_amp,         |
                   |    |  DWL          +-------------------+       |  | output_latch x8,   |
                   |    +---------------| replica_core      |<-RWL--+  | test column  <-----+-- TEST
                   +------- SAE --------| (drawn): 8 cells, |  SAE -->+--------------------+
                 TRIM[2:0] ------------>| trim loads, SAE   |            | DOUT[7:0]   | TRIM_OK
                                        | inverter, buffer  |            v 10 fF each  v 10 fF
                                        +-------------------+
```

The datasheet in doc/datasheet.md describes the ports, the operation and the results.

## Results

The figures come from one CI run of `.ci/run` on a clean clone of the commit that added the test column, the real-number model, the logic benches and the flow, which ran `signoff run` on signoff/replica_core.toml and signoff/sram16x8.toml. The replica core is drawn and every bench simulates it extracted (capacitance only), while the array, the test column, the periphery and the input latches are schematic with estimated wire loads. signoff reports such rows as met or missed "on the schematic", since most blocks have no layout. A later run on a clean clone of the commit that made the benches share their read helpers, with nothing beside it so that the lock was not compared, gave every figure and verdict the same. The verdict for replica_core was SIGNOFF PASS (zero DRC errors, an LVS match, its row met at five corners and the layout fault caught). The verdict for sram16x8 was SIGNOFF OPEN: read energy is missed and stands in signoff/pending, every other row is met, and all four planted faults were caught.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Checkerboard and inverse read back, typical corner | at least 256 bits | 256 bits | tt |
| Checkerboard and inverse read back, every corner | at least 256 bits | 256 bits | all five corners |
| Read access, clock to valid DOUT, per-die TRIM_OK code | at most 4 ns | 1.237 ns | ss_cold |
| Bitline split at sense enable, every die, at its TRIM_OK code | at least 120 mV | 156 mV | ff_hot, sample 2 |
| Split at one fixed code over its typical value | 0.6 to 1.8 | 0.708 to 1.419 | ff_hot, ss_cold |
| Sense-amplifier offset sigma | at most 12 mV | 10.05 mV | sf_hot, 30 samples |
| Read static noise margin at 1.98 V | at least 150 mV | 378 mV | ff_hot, 105 C |
| Write time after the wordline's 50% point | at most 1 ns | 0.077 ns | ss_cold |
| Energy per read cycle at 1.8 V, 27 C, TEST low, code 5 (missed, pending) | at most 3 pJ | 3.659 pJ | tt |
| Real-number model against transistors, access | at most 10% | 1.35% | ss_cold |
| Logic bench, failed checks | 0 | 0 of 3006 | Icarus |
| Reset test, unknown outputs | 0 | 0 | Icarus |
| Flow, routed DRC, antenna and unrouted nets | 0 | 0 | slow and fast |
| Flow, worst setup slack, 5% derate | at least 0 ns | 0 ns | slow and fast |
| Flow, worst hold slack, 5% derate | at least 0 ns | 0.279 ns | slow and fast |
| Read access at most 3 ns (stretch) | at most 3 ns | 1.237 ns | ss_cold |
| Split at 1.62 V and -40 C (stretch) | at least 150 mV | 292 mV | ff_hot |
| Words disturbed by a reset in mid-write (the project's own row) | 0 words | 0 words | tt |
| Latches closed until the wordline and write enable fall (the project's own row) | at least 0 ns | 0.103 ns | ff_hot |
| Trim code of the typical die (the project's own row) | 2 to 5 | 5 | tt |
| Trim code of five dies with mismatch (the project's own row) | 1 to 6 | 3 to 4 | tt |
| Dies that fail their trim, without and with mismatch (the project's own rows) | 0 | 0 | every corner |
| Test amplifier offset sigma (the project's own row) | at most 10 mV | 9.19 mV | tt, 30 samples |
| Model access at code 3 within the first cut's worst (the project's own row) | at most 1.39 ns | 1.204 ns | ss_cold |
| Code 7 minus code 0, RWL to SAE, replica_core alone | at least 20 ps | 26.2 ps | ff_hot |

The pattern bench runs with a 100 ps largest step, so the latch margin is resolved more coarsely than the write time, which the write bench reads with 10 ps. The benches also print the timing margins below, from the same run.

| Margin | Worst | Where |
|---|---|---|
| Address decoded before WLEN rises (pattern bench) | 2.70 ns | ss_cold |
| Wordline off before precharge turns on (write bench) | 0.308 ns | ff_hot |

The crossings of the specification's ranges outside the five corners are in doc/crossings.md, run before the test column. At 1.62 V and 105 C the split of two dies with mismatch out of ten fell below 120 mV at their TRIM_OK codes (117.8 and 119.4 mV, both ff), which stands in signoff/pending with its run.

## Commands

The main job writes and reads the checkerboard and its inverse on the whole macro at tt:

    make pattern

The tests, which .ci/run calls after installing what they need:

    make test

`make test` synthesises the input latches, draws the replica core with Magic, writes the generated netlist and decks, runs the Python tests and then `signoff run` on each configuration in signoff/. Both commands install what they need on a fresh machine through `make deps` (`patch` from apt, and numpy, scipy and pytest from pip), and need the machine's ngspice, Yosys, Magic, Icarus Verilog, OpenROAD with the stock flow under $FLOW_HOME, the sky130A kit under $PDK_ROOT and the `signoff` command. `.ci/run` installs make itself first.

The other targets draw the core, or run what is too long for CI and write its results into doc/:

| Target | What it runs | Writes |
|---|---|---|
| `make layout` | layout/replica_core.tcl in Magic, into build/layout/ | the GDS that signoff extracts |
| `make plots` | the sweep of split and access against trim code and the model bench, at tt | doc/trim_curve.png, doc/read_cycle.png |
| `make crossings` | write, snm, offset (five dies) and one trim run at the seven crossings of the specification's ranges | doc/crossings.md |
| `make threshold` | the TRIM_OK threshold bench at 1.8 V and 27 C on each process | doc/threshold.md |
| `make repeat-read` | the repeat bench on two dies with mismatch at ff_hot and at ss_cold | doc/repeat_read.md |
| `make model-sweep` | the model bench and five trim dies at tt, then 1,000 dies through the real-number model | doc/model_sweep.md |
| `make energy-split` | the energy deck at tt with a source in each block's supply, at the typical die's code | the section 'Current design' of doc/energy_by_block.md |
| `make flow` | the stock OpenROAD flow of sram_ctrl alone, into build/flow | the flow's reports |

## Sign-off

The project needs the `signoff` command installed on the machine. It has two configurations. signoff/sram16x8.toml (kind models) holds every row of the specification on the whole macro, with the drawn replica core extracted in every bench. signoff/replica_core.toml (kind analog) holds the core's DRC, LVS and extraction, one row on the core alone (the delay that code 7 adds to code 0 from RWL to SAE) and the layout fault. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending, which CI prints, and nothing on that list is signed off.

## Cost

A whole-macro cycle costs about 7.3 s of one thread at tt on the first cut. With the test column the pattern bench at tt took 13 min 21 s alone on an idle machine, against 11 min 9 s for the tree before the column, and one trim run at tt 4 min 30 s against 3 min 59 s (`signoff sim` on each tree, run side by side).

The first CI run above took 44 min 46 s on 8 cores and the later one 41 min 33 s, against a budget of about 30 minutes, which both miss. In the first the spec check took 2003 s and the faults 663 s, and in the later one 1804 s and 675 s. Of the spec check's CPU time the 35 trim runs took 158 CPU-minutes, the five pattern runs 55, the write runs 16 and the model bench 10, and the spec check kept about eight runs going throughout. Among the faults, replica_storage_wrong_rail reruns the trim bench at five corners and took 11 minutes. The run before the test column, the model and the flow took 30 min 47 s.
