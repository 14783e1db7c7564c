* Row wordline driver, WL = PA AND PB
.subckt wordline_driver PA PB WL VDD VSS
* NAND2 stack, PB nearest the output since it arrives last
XM1 WLB PB MID VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
XM2 MID PA VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
* NAND2 pull-ups, wide enough that the wordline falls as fast as it rises
XM3 WLB PB VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XM4 WLB PA VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* driver, four times the NAND2 pull-down for 16 access gates and 3.6 fF of wire
XM5 WL WLB VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* PMOS as two fingers sharing the drain
XM6 WL WLB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.2436 as=0.4872 pd=1.97 ps=3.94
XM7 WL WLB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.2436 as=0.4872 pd=1.97 ps=3.94
.ends wordline_driver
