# Notes on the timing control, the predecoders and the dummy wordline

## Closing the row from SAE through predecoder B did not pay

Predecoder B was given a fourth stack device and a pull-up on each output, both on an inverted copy of SAE made inside the predecoder, so that the selected output turned off five gates after SAE rather than seven through WLEN. No device fought the output PMOS. The row wordline then fell 294 ps after SAE at tt against 671 ps, and the low bitline stopped at 0.17 V rather than 0 V, which saved 40 fC of bitline precharge. The inverted SAE with its four foot devices and four pull-ups cost 37 fC a read, so read energy moved only from 3.756 to 3.750 pJ, and the fourth stack device made the row wordline rise 14 ps later (energy split at tt with timing probes, in a copy of the tree). A single foot shared by the four stacks and narrower pull-ups cut the cost, but the pull-up then also charged the shared foot, and the row fell 364 ps after SAE. That version gave 3.725 pJ against 3.696 pJ for the same tree without the closing path, so neither was kept.

The cause is the bitline's fall after SAE. The cell current and the sense amplifier's input pair together pull the low bitline down at about 6 mV/ps, from 1.23 V 30 ps after SAE to 0.26 V 230 ps after it, so any closing path of five gates arrives when most of the swing is spent. A saving worth its load needs the row to close within about 150 ps of SAE, which no static path from SAE gives. RWL falls about 480 ps after SAE, but RBL is already at 0 V 130 ps after SAE, so closing RWL sooner saves nothing either.

## A lighter WLEN moved the trim curve

Moving the dummy wordline's predecoder copy from WLEN to WDEN took about 13 fF off WLEN, and the row wordline rose 31 ps sooner at tt while RWL moved by 4 ps. The split at every code rose by about 120 mV (217 mV at code 0 and 492 mV at code 7, against 98 and 362 mV), and the typical die picked code 2 rather than 5 (`signoff sim signoff/sram16x8.toml trim --corner tt --samples 0` on each tree). Code 0 then met the target by itself, which leaves the trim window no room on the low side. The NAND3 stacks of the gated predecoder were narrowed from 1.26 to 0.84 um and the WLEN driver from 1.5/3 to 1/2 um, which puts the row wordline back about 127 ps behind RWL, as before, and takes further charge off WLEN and the address latches.
