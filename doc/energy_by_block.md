# Read energy by block

The read energy is all charge drawn from VDD over one 10 ns read cycle at tt (1.8 V, 27 C), precharge included, with TEST low and the trim code of the typical die. The energy deck reads rows 0, 15 and 0 and integrates the read of row 15, whose address differs from the last read's in all four bits and whose data differs in every bit, so every DOUT toggles and the next address is decoded in the measured cycle's low phase, as in a stream of reads. The energy_split bench runs the same deck on a copy of the top level in which each block takes its supply through its own zero-volt source, and `make energy-split` writes its table into the section "Current design" below. The supplies add up to the total within 0.5%, or the table is not written.

The budget is the plan's, 1.60 pC (2.88 pJ) in all. The section 'Current design' is the design as built, and the sections after it keep each measured step, oldest first.

## Current design

Written by benches/energy_table.py from the run of `make energy-split`, 2.646 pJ in all at 1.8 V.

| Block | Charge (pC) | Energy (pJ) | Budget (pC) |
|---|---|---|---|
| Bitlines and precharge | 0.245 | 0.441 | 0.17 |
| Replica core with RWL and the SAE buffer | 0.307 | 0.552 | 0.36 |
| Sense amplifiers | 0.266 | 0.478 | 0.38 |
| Timing control | 0.219 | 0.394 | 0.20 |
| Output latches and DOUT | 0.154 | 0.276 | 0.17 |
| Input latches | 0.103 | 0.185 | 0.08 |
| Dummy wordline | 0.000 | 0.000 | 0.02 |
| Decoders, row wordlines, test column, write drivers and array | 0.178 | 0.320 | 0.22 |
| Total | 1.470 | 2.646 | 1.60 |

| Supply | Charge (pC) |
|---|---|
| latches | 0.1025 |
| timing | 0.2188 |
| predecoders | 0.1273 |
| rows | 0.0501 |
| array | 0.0000 |
| precharge | 0.2453 |
| write | -0.0000 |
| sense | 0.2658 |
| output | 0.1535 |
| test | 0.0002 |
| replica_row | 0.0529 |
| replica | 0.2537 |
| dummy | 0.0001 |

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

## Steps

Each step below was measured with the energy split at tt (`signoff sim signoff/sram16x8.toml energy_split --corner tt`, at the trim code that the line gives). The data latches, the replica core and the timing control ran each on their own from the tree "Before any change", in copies of the tree, and the last line is the design as built. Charges are in pC a read.

| Step | Code | Read energy (pJ) | Blocks that moved (pC) |
|---|---|---|---|
| Before any change | 5 | 3.927 | |
| Data latches clocked only for a write | 5 | 3.806 | input latches 0.172 to 0.102, timing control 0.254 to 0.257 |
| Dummy wordline from WE_Q through its predecoder copy's Y1 | 5 | 3.756 | dummy wordline 0.096 to 0.021, timing control 0.254 to 0.234 |
| Dummy wordline's copy on WDEN instead of WLEN | 5 | 3.696 | dummy wordline 0.021 to 0.000, timing control 0.234 to 0.218 |
| Static NAND2 predecoder A, narrower hold and write-enable gates | 5 | 3.652 | predecoders 0.156 to 0.134, timing control 0.218 to 0.215 |
| WLEN driver 1/2 um | 5 | 3.640 | timing control 0.215 to 0.210 |
| Gated predecoder stacks at 0.84 um | 5 | 3.620 | predecoders 0.134 to 0.127, timing control 0.210 to 0.207 |
| Eight replica cells and one RWL driver, on the old pitch (replica alone) | 3 | 3.694 | replica core 0.387 to 0.323, replica wordline 0.115 to 0.058 |
| The replica cell turned, and the array's wire from its pitch (replica alone) | 3 | 3.544 | replica core 0.323 to 0.320, replica wordline 0.058 to 0.053 |
| 1.8 um trim units and a slower SAE buffer (replica alone) | 2 | 3.409 | replica core 0.320 to 0.250, bitlines 0.330 to 0.246 |
| All of the above, with the SAE buffer at 4.3/1.08 um | 2 | 2.981 | |
| A smaller DOUT driver, precharge pull-ups and sense-amplifier output precharge | 2 | 2.911 | output latches 0.166 to 0.154, sense amplifiers 0.427 to 0.416, replica core 0.251 to 0.243, timing control 0.205 to 0.200 |
| A wider offset device in the test amplifier, so the typical die picks code 4 | 4 | 2.968 | replica core 0.243 to 0.267, sense amplifiers 0.416 to 0.422 |
| The data columns precharged only once SAE has fallen | 4 | 2.721 | sense amplifiers 0.422 to 0.267, timing control 0.200 to 0.218 |
| The test column of eight cells on its own wordline against a reference step, TEST low | 4 | 2.697 | test column 0.0255 to 0.0001, timing control 0.218 to 0.232, row wordline drivers 0.053 to 0.050, replica core 0.267 to 0.269 |
| The replica wordline enable's NAND4 stack at 0.7 um and the reference node at two and a half columns' load | 4 | 2.674 | timing control 0.232 to 0.219 |
| The same at the typical die's new code | 3 | 2.646 | replica core 0.269 to 0.254 |

The last line is the design as built, and its table is the section "Current design". Each code of the trim adds about 13 fC, the charge of one 7.9 fF unit at 1.8 V. The line at code 4 for the narrower stack ran the energy split on a copy of the tree whose energy deck reads at code 4 (`signoff sim signoff/sram16x8.toml energy_split --corner tt`). The stack's gates on CLKD and SAEB, which switch on every read, shrank from 1.68 to 0.7 um, and the test column's larger reference node switches only in test mode.

With TEST low the test column now switches nothing on a read. Its amplifier's SAE input is a NAND2 with TEST, so the two inverter pairs behind it, which toggled on every read before, stay still, and the test column's own supply fell from 25.5 to 0.1 fC. What it still costs a read is drawn through other blocks' supplies. The NAND3 of the test wordline puts 1.7 um of gate on WLEN, and WLEN's driver was widened from 1 and 2 um to 1.3 and 2.6 um to keep the row's timing. The test precharge's NAND2 and the reference's clear put 2.9 um of gate on PRE_INT, whose driver was widened from 0.42 and 0.84 um to 0.63 and 1.26 um. These moved timing control from 218 to 232 fC. The test amplifier keeps 6.3 um of gate on SAE, as before, and the replica core's supply, which drives SAE, moved from 267.2 to 269.0 fC. The row wordlines lost the 16 test cells' access gates and 0.7 fF of wire each, and their drivers drew 50.0 fC against 52.9 fC.

## Steps that were not kept

| Change | Read energy (pJ) | Why it was not kept |
|---|---|---|
| Row closed from SAE through predecoder B, five gates after SAE | 3.750 against 3.756 | the inverted SAE and its gates cost 37 fC against 40 fC of bitline charge saved |
| Sense amplifier with a 1.5 um tail and 2 um cross-coupled NMOS | 3.828 against 3.927 | its offset sigma rose from 10.0 to 11.2 mV at ff_hot, against 12 mV |

## Where the design misses its budget

Read energy is 2.646 pJ against the specification's 3.0 pJ, which it meets by 12%, and against the plan's aim of 2.88 pJ, which it now meets. Against the plan's budget the bitlines are 0.075 pC over (0.245 against 0.17 pC), timing control 0.019 pC and the input latches 0.02 pC, while the sense amplifiers are 0.11 pC under theirs. The amplifiers drew most of their old charge in the nanosecond around SAE's fall, when their released internal nodes pulled against bitlines that precharge was already holding, and the data columns' precharge now waits for SAE to fall (design notes, 'The sense amplifiers lifted the bitlines above VDD'). The bitlines still swing fully, because the row closes seven gates after SAE, and no static closing path reached the bitline before it had fallen. The top level's estimated precharge wires still take 27 um for the nine columns, where the turned pitch gives 43 um, and the 2 fF more would add about 7 fJ a read.
