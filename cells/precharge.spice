* Bitline precharge and equaliser
.subckt precharge BL BLB PRE_N VDD
* pull-ups, restore a full-swing 25 fF bitline within 1 ns at ss_cold
XM1 BL PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 BLB PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* equaliser, half a pull-up
XM3 BL PRE_N BLB VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends precharge
