# sram16x8

sram16x8 is a 16-word by 8-bit synchronous SRAM macro in SKY130 for the scratchpad of a small control core. It has a 6T bitcell of our own, a static decoder, latch-type sense amplifiers and a replica bitline that times sense enable, with a 3-bit trim of the replica's load that is set once per die. Every block is hand-written SPICE on the kit's nfet_01v8 and pfet_01v8, except the input latches, which are SystemVerilog synthesised to sky130_fd_sc_hd cells and simulated as their transistor netlists.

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
   +------------>| timing_control |--+--> predecoder copies,        BL/BLB | x8
                 | (self-timed)   |       wordline_driver x2               v
                 +----------------+       -> RWL, DWL          +--------------------+
                   ^    ^    | PRE_N, WDEN                     | precharge,         |
                   |    |    +-------------------------------->| write_driver,      |
                   |    |  DWL          +-------------------+  | sense_amp,         |
                   |    +---------------| replica_core:     |  | output_latch x8    |
                   +------- SAE --------| replica column,   |->+--------------------+
                 TRIM[2:0] ------------>| trim loads, SAE   |  SAE     | DOUT[7:0]
                                        | inverter, buffer  |          v 10 fF each
                                        +-------------------+
```

The datasheet in doc/datasheet.md describes the ports, the operation and the results.

## Results

RESULTS_TABLE

## Commands

The main job writes and reads the checkerboard and its inverse on the whole macro at tt:

    make pattern

The tests, which .ci/run calls after installing what they need:

    make test

`make test` synthesises the input latches, writes the generated netlist and decks, runs the Python tests and then `signoff run` on each configuration in signoff/. Both commands install what they need on a fresh machine through `make deps` (`patch` from apt, and numpy, scipy and pytest from pip), and need the machine's ngspice, Yosys, the sky130A kit under $PDK_ROOT and the `signoff` command. `.ci/run` installs make itself first.

## Sign-off

The project needs the `signoff` command installed on the machine. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in signoff/pending, which CI prints, and nothing on that list is signed off.

## Cost

COST_TEXT
