* Latch sense amplifier, bitlines on the input gates only
.subckt sense_amp BL BLB SAE OUT OUTB VDD VSS
* tail, resolves in about 0.1 ns at tt within the SAE load budget
XM1 tail SAE VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* input pair, 1.5 um2 each for about 5 mV of pair offset
XM2 left BL tail VSS sky130_fd_pr__nfet_01v8 w=6 l=0.25 ad=1.74 as=0.87 pd=12.58 ps=6.29
XM3 right BLB tail VSS sky130_fd_pr__nfet_01v8 w=6 l=0.25 ad=1.74 as=0.87 pd=12.58 ps=6.29
* cross-coupled NMOS, 1.25 um2 each, referred to the input about 1:1
XM4 OUTB OUT left VSS sky130_fd_pr__nfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM5 OUT OUTB right VSS sky130_fd_pr__nfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
* cross-coupled PMOS, they turn on late and refer little offset
* Keep these at L = 0.15, because the kit pfet threshold nears 1 V at longer channels and the latch then stalls.
XM6 OUTB OUT VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7 OUT OUTB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* output precharge, restores OUT and OUTB within a precharge phase at ss_cold
XM8 OUTB SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM9 OUT SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* internal precharge, clears the last decision
XM10 left SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM11 right SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sense_amp
