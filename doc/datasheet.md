# sram16x8 datasheet

## Design

sram16x8 stores 16 words of 8 bits. The array is 16 rows by 8 columns of a 6T cell with a 0.42/0.15 access device, a 0.84/0.15 pull-down and a 0.42/0.15 pull-up. Each column has a PMOS precharge with an equaliser, a cross-coupled write driver, a latch-type sense amplifier with an NMOS input pair on the bitlines, and a NAND SR latch that holds DOUT from one read to the next.

The address is decoded by two 2-to-4 predecoders into 16 NAND2 row drivers. Predecoder A decodes A[1:0] and is static. Predecoder B decodes A[3:2] and is gated by the wordline enable WLEN, so exactly one wordline opens per access.

Sense enable comes from a replica column of 16 cells, all of them active, whose bitline RBL falls when the replica wordline RWL rises. Each replica cell is an array cell with QB tied to VDD, so it discharges RBL through the same access and pull-down stack as a cell being read. A skewed inverter trips on the falling RBL and a two-stage buffer drives SAE. The trim code TRIM[2:0] switches 1, 2 and 4 MIM units of 3 by 2 um (about 12.5 fF each) onto RBL, which delays SAE and widens the split. RWL is driven from RWLEN by two row drivers without the gated predecoder stage that a row wordline passes, so RWL leads the row by about the fixed delay of the replica path after RWL (about 130 ps at tt). The split at sense enable is then mostly RBL's fall, which follows the cell current over process, supply and temperature. A dummy wordline passes its own copy of the gated predecoder stage and a row driver with the load of a row, so it falls with the selected row and tells timing_control when the wordlines are off.

The replica core (the replica column, trim loads and switches, trip inverter and SAE buffer) is drawn in Magic from the kit's device generators (layout/replica_core.tcl). Its replica cell is 2.32 um by 4.83 um and the block is 15.3 um by 88.1 um. The array and the periphery are still schematic, and their estimated wire loads follow the drawn cell's pitch. Every bench simulates the core as extracted by Magic (capacitance only).

![Layout of replica_core](replica_core.png)

The input latches in sram_ctrl are transparent while CLK and HOLD are both low. HOLD stays high from the delayed clock through the end of an access until the dummy wordline and the write enable are down, so the latches can never change the address or data under an open row.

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
| VDD, VSS | supply | 1.62 to 1.98 V |

## Timing

The macro runs a 10 ns cycle with a 50% duty cycle. Inputs must be stable from 1.0 ns before to 0.5 ns after the rising edge of CLK. The benches drive CLK through 100 ohm and every other input through 1 kohm, with 100 ps edges, and change the inputs 0.5 ns after each rising edge.

## Operation

While CLK is low, PRE_N is low and the bitlines, RBL and the sense-amplifier outputs are precharged to VDD, and the latched address is decoded. The rising edge closes the latches and releases precharge. A few gates later WLEN rises and opens one row. On a read RWLEN rises with it and RWL rises ahead of the row, RBL falls, and SAE fires the sense amplifiers and the output latches. SAE also clears WLEN and RWLEN, so the row closes and the bitlines stop falling. On a write WDEN rises with WLEN, RWLEN stays low and the output latches hold. The write ends when CLK falls. PRE_N falls a fixed delay after the dummy wordline is off, so precharge never meets an open row.

## Results

The figures below come from the CI run that the README's results name. The replica core is extracted (capacitance only), and the array, the periphery and the input latches are schematic with estimated wire loads. Typical is tt at 1.8 V and 27 C. Worst is over the five corners of the specification, and over five mismatch samples a corner where the row draws them. Each die reads at the trim code that its own search picked.

| Parameter | Typical | Worst | Where | Limit |
|---|---|---|---|---|
| Read access, CLK to valid DOUT | 0.806 ns | 1.200 ns | ss_cold | at most 4 ns |
| Bitline split at sense enable | 189 mV | 131 mV | ff_hot, sample 4 | at least 120 mV |
| Split at code 3 over its tt value | 1 | 0.694 and 1.420 | ff_hot and ss_cold | 0.6 to 1.8 |
| Write, storage nodes cross after the wordline's 50% point | 0.053 ns | 0.075 ns | ss_cold | at most 1 ns |
| Energy per read cycle, trim code 3 | 3.493 pJ | | tt only | at most 3 pJ (missed) |
| Sense-amplifier offset sigma, 30 samples | | 10.05 mV | sf_hot | at most 12 mV |
| Read static noise margin at 1.98 V | | 378 mV | ff_hot, 105 C | at least 150 mV |
| Checkerboard and inverse read back | 256 bits | 256 bits | every corner | 256 bits |
| Trim code picked | 3 | 3 to 5 with mismatch | tt | the project's window, 2 to 5 and 1 to 6 |

At 1.62 V and 105 C, a crossing of the specification's ranges that no corner holds, the split of two dies with mismatch out of ten fell below 120 mV (82 mV on an ff die and 108 mV on an ss die, `signoff sim signoff/sram16x8.toml trim --corner ff_hot,ss_cold --at vdd=1.62 --at temp=105 --samples 5`). doc/crossings.md has the other crossings. The read energy misses its limit with the drawn replica core and the bitline wire of the drawn cell pitch. doc/design_notes.md records the split of the supply by block and three attempts. Both stand in signoff/pending.

Not run yet: the real-number model, the logic bench and reset test of sram_ctrl, its OpenROAD flow, the test column with TEST and TRIM_OK, and the recorded repeat of the trim read. The array and periphery are not drawn.

## Trim

The trim is set once per die at 1.8 V and 27 C. The trim bench reads the die's split at all eight codes in one deck, stepping TRIM while the bitlines precharge between reads, and the procedure in sram/trim.py checks that the split rises at every step and then picks, by bisection on that curve, the smallest code whose split meets the target. The target is 120 mV divided by the worst ratio of the split at a corner's supply and temperature to the same process at 1.8 V and 27 C at code 3, plus four sigma of the sense-amplifier offset. With this design's figures (ratio 0.807 at sf_hot from the ratio bench, and sigma 10.05 mV at sf_hot from the offset bench, both from `signoff sim` runs at the five corners) the target is 189 mV. A die whose split misses the target at every code is flagged (trim_failed = 1) and read at code 7.

The typical die without mismatch reads the curve below at 1.8 V and 27 C and picks code 3 (`signoff sim signoff/sram16x8.toml trim --corner tt --samples 0`, extracted core).

| Code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| Split at SAE (mV) | 87 | 117 | 160 | 193 | 245 | 278 | 319 | 350 |

The procedure reads the split on simulator nodes, and a die has no pin that shows it. A production trim needs a test column whose sense amplifier carries a built-in offset equal to the target, with its pass or fail result on a pin, so that a tester can search the codes on that result. The test column is not built yet and is listed in signoff/pending.

The sweep of the trim code at tt (`make plots`, which runs `signoff sim signoff/sram16x8.toml sweep --corner tt`) gives the curve below. Each code is a read of rows 15 and 14 with the extracted replica core, and the split is the lesser of the two reads, so it sits a few mV below the search's curve, which leaves out the first read after start-up.

| Code | Split at SAE (mV) | Access (ns) |
|---|---|---|
| 0 | 84 | 0.788 |
| 1 | 114 | 0.794 |
| 2 | 156 | 0.801 |
| 3 | 189 | 0.806 |
| 4 | 239 | 0.815 |
| 5 | 272 | 0.820 |
| 6 | 313 | 0.827 |
| 7 | 344 | 0.832 |

![Split and access against trim code at tt](trim_curve.png)

![Reads of rows 15 and 14 at tt, trim code 0](read_cycle.png)
