# Read energy by block

The read energy is all charge drawn from VDD over one 10 ns read cycle at tt (1.8 V, 27 C), precharge included, with TEST low and the trim code of the typical die. The energy deck reads rows 0, 15 and 0 and integrates the read of row 15, whose address differs from the last read's in all four bits and whose data differs in every bit, so every DOUT toggles and the next address is decoded in the measured cycle's low phase, as in a stream of reads. The energy_split bench runs the same deck on a copy of the top level in which each block takes its supply through its own zero-volt source, and `make energy-split` writes its table into the section "Current design" below. The supplies add up to the total within 0.5%, or the table is not written.

The budget is the plan's, 1.60 pC (2.88 pJ) in all. The sections below keep each measured step, oldest first.

## Before the bench change

The energy cycle as it was, reading row 15 and then row 14, on the tree before any change of this table. A0 changed during the first cycle, so nothing was decoded inside the measured window. Written by benches/energy_table.py from the run of `signoff sim signoff/sram16x8.toml energy_split --corner tt` in a scratch copy of the tree with those address sources, 3.659 pJ in all at 1.8 V. The energy deck of the same tree gave 3.659 pJ (`signoff sim signoff/sram16x8.toml energy --corner tt`).

| Block | Charge (pC) | Energy (pJ) | Budget (pC) |
|---|---|---|---|
| Bitlines and precharge | 0.330 | 0.595 | 0.17 |
| Replica core with RWL and the SAE buffer | 0.501 | 0.902 | 0.36 |
| Sense amplifiers | 0.433 | 0.780 | 0.38 |
| Timing control | 0.255 | 0.458 | 0.20 |
| Output latches and DOUT | 0.166 | 0.299 | 0.17 |
| Input latches | 0.132 | 0.237 | 0.08 |
| Dummy wordline | 0.096 | 0.173 | 0.02 |
| Decoders, row wordlines, test column, write drivers and array | 0.119 | 0.214 | 0.22 |
| Total | 2.033 | 3.659 | 1.60 |

| Supply | Charge (pC) |
|---|---|
| latches | 0.1319 |
| timing | 0.2546 |
| predecoders | 0.0481 |
| rows | 0.0453 |
| array | 0.0000 |
| precharge | 0.3303 |
| write | 0.0000 |
| sense | 0.4335 |
| output | 0.1662 |
| test | 0.0254 |
| replica_row | 0.1147 |
| replica | 0.3866 |
| dummy | 0.0962 |

## Before any change

The honest cycle, rows 0, 15 and 0, on the same tree. Written by benches/energy_table.py from the run of `signoff sim signoff/sram16x8.toml energy_split --corner tt`, 3.927 pJ in all at 1.8 V. The energy deck gave 3.927 pJ (`signoff sim signoff/sram16x8.toml energy --corner tt`). Decoding the next address inside the window costs 0.15 pC, of which the predecoders take 0.11 pC and the address latches 0.04 pC.

| Block | Charge (pC) | Energy (pJ) | Budget (pC) |
|---|---|---|---|
| Bitlines and precharge | 0.330 | 0.595 | 0.17 |
| Replica core with RWL and the SAE buffer | 0.501 | 0.903 | 0.36 |
| Sense amplifiers | 0.433 | 0.780 | 0.38 |
| Timing control | 0.254 | 0.457 | 0.20 |
| Output latches and DOUT | 0.166 | 0.300 | 0.17 |
| Input latches | 0.172 | 0.310 | 0.08 |
| Dummy wordline | 0.096 | 0.173 | 0.02 |
| Decoders, row wordlines, test column, write drivers and array | 0.228 | 0.410 | 0.22 |
| Total | 2.182 | 3.927 | 1.60 |

| Supply | Charge (pC) |
|---|---|
| latches | 0.1724 |
| timing | 0.2537 |
| predecoders | 0.1557 |
| rows | 0.0467 |
| array | 0.0000 |
| precharge | 0.3303 |
| write | -0.0001 |
| sense | 0.4334 |
| output | 0.1664 |
| test | 0.0254 |
| replica_row | 0.1148 |
| replica | 0.3867 |
| dummy | 0.0963 |
