* Reference step on the test column's BLB, a charge share with a load of the bitline's own kinds
.subckt test_reference BL BLB PRE_INT TEST SHARE_N VDD VSS
* clear to VSS in a test precharge, off as the phase ends and before the switch turns on
XM1 reference TEST clear VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
XM7 clear PRE_INT VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
* share with BLB once precharge ends, wide so the step settles before the test wordline rises
XM2 BLB SHARE_N reference VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* the switch's junction and overlap on BL too, held off
XM3 BL VDD BL VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=0 pd=16.58 ps=0
* two and a half data columns' access drains, write pull-downs, amplifier inputs and wire, so
* the step is about VDD times 0.26 at every process and capacitor corner
XM4 reference VSS VSS VSS sky130_fd_pr__nfet_01v8 w=16.8 l=0.15 ad=4.872 as=0 pd=56.8 ps=0
XM5 reference VSS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=0 pd=11.45 ps=0
XM6 VDD reference VDD VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=0 as=0 pd=0 ps=0
Cwire reference VSS 13.93f
.ends test_reference
