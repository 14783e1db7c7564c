* Latch sense amplifier, bitlines on the input gates only
.subckt sense_amp BL BLB SAE OUT OUTB VDD VSS
* tail, resolves in about 0.1 ns at tt
XM1 tail SAE VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* input pair, 1.2 um2 each, the least area that keeps sigma near 11 mV at the hot corners
* Draw the pair at L = 0.5 rather than a wider short device, because its gate area sets the offset and its width only adds junction charge.
XM2 left BL tail VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.5 ad=0.348 as=0.348 pd=2.69 ps=2.69
XM3 right BLB tail VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.5 ad=0.348 as=0.348 pd=2.69 ps=2.69
* cross-coupled NMOS, source shared with the pair
* Keep these at L = 0.15, because a longer channel at the same width raised the offset.
XM4 OUTB OUT left VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.435 pd=6.58 ps=3.29
XM5 OUT OUTB right VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.435 pd=6.58 ps=3.29
* cross-coupled PMOS, little referred offset
* Keep these at L = 0.15, because the kit pfet threshold nears 1 V at longer channels and the latch then stalls.
XM6 OUTB OUT VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
XM7 OUT OUTB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
* output precharge, drain shared with XM6 and XM7, small for the load on SAE
XM8 OUTB SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.087 as=0.174 pd=0.89 ps=1.78
XM9 OUT SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.087 as=0.174 pd=0.89 ps=1.78
* internal precharge, clears the last decision
* Keep this precharge, because without it left and right settle toward a state-dependent level and the next read shifts by about 4 mV.
XM10 left SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM11 right SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sense_amp
