# Notes on the timing control, the predecoders and the dummy wordline

## Closing the row from SAE through predecoder B did not pay

Predecoder B was given a fourth stack device and a pull-up on each output, both on an inverted copy of SAE made inside the predecoder, so that the selected output turned off five gates after SAE rather than seven through WLEN. No device fought the output PMOS. The row wordline then fell 294 ps after SAE at tt against 671 ps, and the low bitline stopped at 0.17 V rather than 0 V, which saved 40 fC of bitline precharge. The inverted SAE with its four foot devices and four pull-ups cost 37 fC a read, so read energy moved only from 3.756 to 3.750 pJ, and the fourth stack device made the row wordline rise 14 ps later (energy split at tt with timing probes, in a copy of the tree). A single foot shared by the four stacks and narrower pull-ups cut the cost, but the pull-up then also charged the shared foot, and the row fell 364 ps after SAE. That version gave 3.725 pJ against 3.696 pJ for the same tree without the closing path, so neither was kept.

The cause is the bitline's fall after SAE. The cell current and the sense amplifier's input pair together pull the low bitline down at about 6 mV/ps, from 1.23 V 30 ps after SAE to 0.26 V 230 ps after it, so any closing path of five gates arrives when most of the swing is spent. A saving worth its load needs the row to close within about 150 ps of SAE, which no static path from SAE gives. RWL falls about 480 ps after SAE, but RBL is already at 0 V 130 ps after SAE, so closing RWL sooner saves nothing either.

## A lighter WLEN moved the trim curve

Moving the dummy wordline's predecoder copy from WLEN to WDEN took about 13 fF off WLEN, and the row wordline rose 31 ps sooner at tt while RWL moved by 4 ps. The split at every code rose by about 120 mV (217 mV at code 0 and 492 mV at code 7, against 98 and 362 mV), and the typical die picked code 2 rather than 5 (`signoff sim signoff/sram16x8.toml trim --corner tt --samples 0` on each tree). Code 0 then met the target by itself, which leaves the trim window no room on the low side. The NAND3 stacks of the gated predecoder were narrowed from 1.26 to 0.84 um and the WLEN driver from 1.5/3 to 1/2 um, which puts the row wordline 127 ps behind RWL at tt against 132 ps before, and takes further charge off WLEN and the address latches. The curve at tt then ran from 119 mV at code 0 to 387 mV at code 7, and the typical die picked code 4 (the same trim command).

## The dummy wordline on writes only

The dummy wordline's predecoder copy first took WE_Q on its A0 input and drove the dummy row from Y1, which kept it on WLEN, and its unused Y0 output then fired unloaded on every read. On WDEN it draws nothing on a read and leaves WLEN about 13 fF lighter. WDEN falls a little after WLEN at the end of a write, so the dummy wordline falls later than before and the precharge margin grew at every corner (0.308 to 0.363 ns at ff_hot, the least of the five, `signoff sim signoff/sram16x8.toml write` at each corner). The write time rose from 0.077 to 0.081 ns at ss_cold, since WDEN now also drives the copy.

## Read energy by step

Each line is the energy split at tt and code 5 (`signoff sim signoff/sram16x8.toml energy_split --corner tt`), on the tree after that step. Charges are in pC a read.

| Step | Read energy (pJ) | Total | Timing control | Predecoders | Dummy wordline | Bitline precharge |
|---|---|---|---|---|---|---|
| Before | 3.927 | 2.182 | 0.254 | 0.156 | 0.096 | 0.330 |
| Dummy wordline from WE_Q through the copy's Y1 | 3.756 | 2.087 | 0.234 | 0.156 | 0.021 | 0.330 |
| Dummy wordline's copy on WDEN | 3.696 | 2.053 | 0.218 | 0.156 | 0.000 | 0.333 |
| Static NAND2 predecoder A, narrower hold and write-enable gates | 3.652 | 2.029 | 0.215 | 0.134 | 0.000 | 0.333 |
| WLEN driver 1/2 um | 3.640 | 2.022 | 0.210 | 0.134 | 0.000 | 0.332 |
| Gated predecoder stacks at 0.84 um | 3.620 | 2.011 | 0.207 | 0.127 | 0.000 | 0.330 |

The low bitline still swings fully on a read (its least value during the read is -16 mV before and -14 mV after, from the same runs with timing probes), since the row still closes through WLEN.
