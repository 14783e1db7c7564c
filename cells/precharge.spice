* Bitline precharge and equaliser
.subckt precharge BL BLB PRE_N VDD
* pull-ups, restore a full-swing 25 fF bitline well inside the 5 ns low phase at ss_cold, small for PRE_N energy
XM1 BL PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XM2 BLB PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
* equaliser, half a pull-up
XM3 BL PRE_N BLB VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends precharge
