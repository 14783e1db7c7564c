# sram16x8

sram16x8 is a 16-word by 8-bit synchronous SRAM macro in SKY130 for the scratchpad of a small control core. It has a 6T bitcell of our own, a static decoder, latch-type sense amplifiers and a replica bitline that times sense enable, with a 3-bit trim of the replica's load that is set once per die. Every block is hand-written SPICE on the kit's nfet_01v8 and pfet_01v8, except the input latches, which are SystemVerilog synthesised to sky130_fd_sc_hd cells and simulated as their transistor netlists. The replica wordline leads the row wordline by about the fixed delay of the replica path, through a narrow NAND stack whose delay grows with low supply and heat as the gated predecoder's does, so the window from the row wordline to sense enable holds most of the replica bitline's fall and follows the cell current over the whole range. The replica core (replica column, trim loads, trip inverter and sense-enable buffer) is drawn in Magic from the kit's device generators, and every bench simulates it extracted while the rest stays schematic with estimated wire loads. A ninth bitline pair, the test column, has eight test cells on a test wordline of their own and bitlines loaded like eight data columns, and compares their split with a reference step of like capacitance. Its result reaches the pin TRIM_OK in test mode (pin TEST), so a tester sets the trim from the pins, and the nominal die at every process picks a code from 2 to 4. rtl/sram16x8_model.sv is a real-number model of a read, whose parameters the model bench measures on the blocks at each corner, and sram_ctrl also runs through a self-checking Icarus bench and the kit's stock OpenROAD flow. A read costs 2.65 pJ at tt. The replica column has eight cells on an RBL that spans only them, the dummy wordline fires on writes only, and the data latches open only for a write.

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
                   ^    ^    | COLUMN_PRE_N, PRE_N, WDEN            |  | write_driver,      |
                   |    |    +--------------------------------------+->| sense_amp,         |
                   |    |  DWL          +-------------------+       |  | output_latch x8,   |
                   |    +---------------| replica_core      |<-RWL--+  | test column, TWL <-+-- TEST
                   +------- SAE --------| (drawn): 8 cells, |  SAE -->+--------------------+
                 TRIM[2:0] ------------>| trim loads, SAE   |            | DOUT[7:0]   | TRIM_OK
                                        | inverter, buffer  |            v 10 fF each  v 10 fF
                                        +-------------------+
```

The datasheet in doc/datasheet.md describes the ports, the operation and the results.

## Results

The figures come from one CI run of `.ci/run` on a clean clone of the commit that records the second seeds on the narrower replica enable stack, with an empty HOME and nothing beside the clone, which ran `signoff run` on signoff/replica_core.toml and signoff/sram16x8.toml. `signoff run signoff/sram16x8.toml --only spec` on the commit before it, which changed the design, gave the same figures but the read energy, since the energy deck then still read at code 4 (2.674 pJ). The replica core is drawn and every bench simulates it extracted (capacitance only), while the array, the test column, the periphery and the input latches are schematic with estimated wire loads. signoff reports such rows as met or missed "on the schematic", since most blocks have no layout. The verdict for replica_core was SIGNOFF PASS (zero DRC errors, an LVS match, its row met at five corners and both of its faults caught). The verdict for sram16x8 was SIGNOFF OPEN. Every row of the specification is met, at the five corners and at every crossing of the supply and temperature ranges on tt, ss and ff that the project's rows add. The one open item of the design is the project's row trim_step_dout, which stands in signoff/pending: a TRIM step from code 0 to 7 in precharge fires an SAE pulse that changes DOUT at tt, sf_hot and ff_hot, and its mend belongs in the drawn replica core. All three planted faults were caught (read_snm 102.2 mV, model_access_budget 1.832 ns, logic_bench 471 checks). The run had no copy of shared/ beside it, so the lock check was not applicable, and `signoff lock` in the working tree beside shared/ gave LOCK PASS. The narrower stack changed the netlist, and a netlist change draws every die with mismatch anew, so the dies of this run are not those of the runs before.

| Row | Limit | Worst | Where |
|---|---|---|---|
| Checkerboard and inverse read back, typical corner | at least 256 bits | 256 bits | tt |
| Checkerboard and inverse read back, every corner | at least 256 bits | 256 bits | all five corners |
| Read access, clock to valid DOUT, per-die TRIM_OK code | at most 4 ns | 1.309 ns | ss_cold |
| Bitline split at sense enable, every die, at its TRIM_OK code | at least 120 mV | 432.1 mV | ff_hot, sample 3 |
| Split at one fixed code over its typical value | 0.6 to 1.8 | 0.772 to 1.225 | ff_hot, ss_cold |
| Sense-amplifier offset sigma | at most 12 mV | 10.33 mV | ff_hot, 30 samples |
| Read static noise margin at 1.98 V | at least 150 mV | 378 mV | ff_hot, 105 C |
| Write time after the wordline's 50% point | at most 1 ns | 0.082 ns | ss_cold |
| Energy per read cycle at 1.8 V, 27 C, TEST low, code 3 | at most 3 pJ | 2.646 pJ | tt |
| Real-number model against transistors, access | at most 10% | 1.41% | ss_cold |
| Logic bench, failed checks | 0 | 0 | Icarus |
| Reset test, unknown outputs | 0 | 0 | Icarus |
| Flow, routed DRC, antenna and unrouted nets | 0 | 0 | slow and fast |
| Flow, worst setup slack, 5% derate | at least 0 ns | 0 ns | slow and fast |
| Flow, worst hold slack, 5% derate | at least 0 ns | 0.224 ns | slow and fast |
| Read access at most 3 ns (stretch) | at most 3 ns | 1.309 ns | ss_cold |
| Split at 1.62 V and -40 C (stretch) | at least 150 mV | 611 mV | fs_cold |
| Split at one fixed code over its typical value, tt, ss and ff at every crossing of 1.62 and 1.98 V with -40 and 105 C (the project's row) | 0.6 to 1.8 | 0.639 to 1.358 | ff at 1.62 V, 105 C; ss at 1.98 V, -40 C |
| Split at ff, 1.62 V and 105 C, all 16 rows, die without mismatch (the project's own row) | at least 120 mV | 422.2 mV | ff_hot at 1.62 V, 105 C |
| The same, five dies with mismatch (the project's own row) | at least 120 mV | 303.8 mV | ff_hot at 1.62 V, 105 C, sample 3 |
| Split at tt, 1.62 V and 105 C, all 16 rows, die without mismatch (the project's own row) | at least 120 mV | 419.8 mV | tt at 1.62 V, 105 C |
| The same, five dies with mismatch (the project's own row) | at least 120 mV | 290.7 mV | tt at 1.62 V, 105 C, sample 5 |
| Highest data bitline above VDD, one write and one read (the project's own row) | at most 0.1 V | 0.071 V | ff_hot |
| Words disturbed by a reset in mid-write (the project's own row) | 0 words | 0 words | tt |
| Latches closed until the wordline and write enable fall (the project's own row) | at least 0 ns | 0.185 ns | ff_hot |
| New data through the write-only data latches before the edge (the project's own row) | at least 0 ns | 0.323 ns | ss_cold |
| Trim code of the typical die (the project's own row) | 2 to 5 | 3 | tt |
| Trim code of five dies with mismatch (the project's own row) | 1 to 6 | 2 to 4 | tt |
| Trim code of the die without mismatch at each process (the project's own row) | 1 to 5 | 2 to 4 | ss_cold and sf_hot, ff_hot and fs_cold |
| Dies without mismatch that fail their trim (the project's own row) | 0 | 0 | every corner |
| Dies with mismatch that fail their trim (the project's own row) | 0 | 0 | every corner |
| Test amplifier offset sigma (the project's own row) | at most 10 mV | 8.82 mV | tt, 30 samples |
| DOUT bits changed by TRIM steps in precharge (the project's own row, missed, pending) | 0 bits | 16 bits | ff_hot (8 at tt and sf_hot) |
| Model access at code 3 within the first cut's worst (the project's own row) | at most 1.39 ns | 1.305 ns | ss_cold |
| Code 7 minus code 0, RWL to SAE, replica_core alone | at least 20 ps | 23.5 ps | ff_hot |

The benches read every figure on timepoints no more than 10 ps apart where it is decided (20 ps for the pattern bench's margins and 50 ps for DOUT's last 10%), and a read that falls past those grids is simulated again on wider ones, so no figure comes from the coarse steps between them. The design notes, 'What each cut did', compare each figure with the runs before. The benches also print the timing margins below, from the same run.

| Margin | Worst | Where |
|---|---|---|
| Address decoded before WLEN rises (pattern bench) | 3.00 ns | ss_cold |
| Wordline off before precharge turns on (write bench) | 0.375 ns | ff_hot |

The trim bench prints the window from WL15 to SAE with its terms at every corner. On the die without mismatch it is 93.3 ps at tt, 158.1 ps at ss_cold, 63.1 ps at ff_hot, 140.7 ps at fs_cold and 73.4 ps at sf_hot, against 68.3 and 40.1 ps at tt and ff_hot before the stack was narrowed. Most of the window is now the replica term, which grows with the cell's fall at low supply and heat, so the split at code 3 keeps at least 0.639 of its typical value over the whole range of tt, ss and ff (design notes, 'The split at hot low supply over the whole range'). On the dies without mismatch TRIM_OK picks codes two to four above the code from the split of sram/trim.py, whose target covers the five corners and the tt, ss and ff crossings. The crossings of the specification's ranges outside the five corners are in doc/crossings.md (`make crossings` on the tree of the commit that narrows the stack), where the trim, ratio, write, snm and offset benches met every row on the die without mismatch, and the split at code 3 kept 0.639 to 1.458 of its typical value. The test column's threshold, the spread that sets it and the second seeds are in the documents 'TRIM_OK threshold', 'Split spread at sense enable', 'Trim on a second seed' and 'Trim on a second seed at 1.62 V and 105 C'.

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
| `make crossings` | write, snm, offset (five dies), the ratio bench and one trim run at the seven crossings of the specification's ranges | doc/crossings.md |
| `make threshold` | the threshold bench at 1.8 V and 27 C on each process: the reference step and the test split where TRIM_OK flips | doc/threshold_flip.md |
| `make repeat-read` | the repeat bench on two dies with mismatch at ff_hot and at ss_cold | doc/repeat_read.md |
| `make model-sweep` | the model bench and five trim dies at tt, then 1,000 dies through the real-number model | doc/model_sweep.md |
| `make energy-split` | the energy deck at tt with a source in each block's supply, at the typical die's code | the section 'Current design' of doc/energy_by_block.md |
| `make flow` | the stock OpenROAD flow of sram_ctrl alone, into build/flow | the flow's reports |
| `make all-rows` | the trim bench on the five ff_hot dies with all 16 rows read at ff_hot | doc/all_rows.md |
| `make spread` | the trim bench on CI's dies at the five corners, five with mismatch at each, or `SPREAD_RUNS=` the trim runs of a signoff run | doc/spread.md |
| `make second-seed` | the trim bench on ten dies of seed 2 at ff_hot, all 16 rows read, and ten at fs_cold | doc/second_seed.md |
| `make second-seed-crossing` | the trim bench on ten dies of seed 2 at each of tt and ff, all 16 rows read at 1.62 V and 105 C | doc/second_seed_crossing.md |
| `make cost` | ngspice's accounting in the logs of the last `signoff run` of sram16x8, summed by bench | a table on the terminal |

## Sign-off

The project needs the `signoff` command installed on the machine. It has two configurations. signoff/sram16x8.toml (kind models) holds every row of the specification on the whole macro, with the drawn replica core extracted in every bench. signoff/replica_core.toml (kind analog) holds the core's DRC, LVS and extraction, one row on the core alone (the delay that code 7 adds to code 0 from RWL to SAE), the layout fault and the fault of the replica cells' storage on the wrong rail. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending, which CI prints, and nothing on that list is signed off.

## Cost

The CI run above exited 0 in 33 min 51 s on all 8 cores with nothing else running, of which sram16x8's spec check took 1822 s and its faults 182 s, and replica_core's whole run under a minute. Its simulation took 234.0 CPU-minutes by the accounting at the end of every ngspice log (the elapsed time of each run, which `make cost` sums by bench from the last run's folder). The new rows add six trim runs at tt with all 16 rows read at 1.62 V and 105 C and twelve ratio runs, and the trim bench took 136.6 CPU-minutes against 72.3 before. The same decks also cost more CPU time when eight whole-macro runs share the machine, since each run then runs slower: the CI run before the crossing rows, held to 6 cores, took 135.7 CPU-minutes in 26 min 20 s. `signoff run signoff/sram16x8.toml --only spec -j 8` on the commit that changed the design took 31 min 9 s and 238.9 CPU-minutes.

| Bench | Read-energy design (CPU-minutes) | Steps and grids cut | Identical decks once, shorter read grids | With the crossing rows and the peak bitline | With the eight-cell test column and the TRIM step deck | With the rows at every crossing, CI on all 8 cores |
|---|---|---|---|---|---|---|
| trim | 151 | 67.0 | 59.0 | 73.5 | 72.3 | 136.6 |
| pattern | 41 | 17.0 | 15.3 | 16.3 | 17.0 | 23.7 |
| model | 9 | 5.2 | 4.6 | 3.7 | 3.4 | 6.3 |
| ratio | 8 | 5.1 | 2.9 | 2.4 | 2.6 | 8.4 |
| write | 11 | 4.1 | 3.6 | 3.4 | 2.9 | 4.4 |
| offset, test_offset, snm, energy, latch_setup and reset | 7 | 4.9 | 4.6 | 3.6 | 4.1 | 7.7 |
| trim_step | | | | | 33.5 | 47.0 |
| Total | 227 | 103.2 | 90.0 | 103.0 | 135.7 | 234.0 |

The CI run of the commit before the crossing rows took 26 min 20 s with its processes held to 6 cores, and the same decks cost more CPU time when eight whole-macro runs share the machine, as in the last column, since each run then runs slower. A deck that another run of the bench has simulated in the same sign-off run is copied from it, and 17 of the 47 trim runs took their search at 1.8 V and 27 C from another run of the same die (design notes, 'What each cut did'). The profile of the runs before the cuts, each cut with its figures before and after, and the cuts that did not hold the split are in the design notes ('Where a run's time went', 'What each cut did' and 'Cuts that did not hold the split').

A whole-macro cycle at tt, with both trees run side by side on the same machine (`signoff sim signoff/sram16x8.toml pattern trim --corner tt --samples 0` on each), cost these times of one thread. The tree before prints no accounting, so its times come from when each deck was written and its log closed.

| Run at tt | Before (s) | After (s) |
|---|---|---|
| Pattern, 65 cycles | 522 | 196 |
| Pattern, one write or read cycle | 8.0 | 3.0 |
| Trim search, nine reads at 1.8 V and 27 C | 236 | 85 |
| Trim corner read, two reads | 62 | 31 |

The first cut's cycle cost about 7.3 s. The sweeps that need longer than CI allows stay make targets with their recorded results (`make plots`, `make crossings`, `make threshold`, `make repeat-read`, `make model-sweep` and `make energy-split`).

Read energy by block at tt, before and after each change, is in the document 'Read energy by block' (`make energy-split`).
