* Test column sense amplifier, high when the held BL is below the held BLB
.subckt test_sense_amp BL BLB SAE TEST OUT OUTB VDD VSS
* Hold the inputs on a sharp edge two gates after SAE and fire the latch two gates later.
* Switches gated by SAE itself weakened through its slow rise, and the held BL trailed a
* bitline falling 7 mV/ps by over 150 mV, so TRIM_OK rose at no code.
* sense enable gated by TEST, so nothing here toggles on a normal read
* Keep the pull-down strong and the SAE pull-up weak, so the NAND2 trips early on SAE's slow rise.
XM15 sae_n SAE sae_stack VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.3654 pd=5.62 ps=2.81
XM19 sae_stack TEST VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.3654 as=0.7308 pd=2.81 ps=5.62
XM16 sae_n SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM20 sae_n TEST VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* hold, drives the two switches and the latch delay, about 10 fF
XM17 hold sae_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM18 hold sae_n VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.52 ps=7.52
* input sampling switches, wide so the held node trails BL little
XM13 in_bl hold BL VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XM14 in_blb hold BLB VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
* latch delay, drives the tail and four precharge gates
XM21 fire_n hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM22 fire_n hold VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM23 sae_late fire_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM24 sae_late fire_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* the switches' gate load that SAE carried before, so the lead needs no new sizing
XM25 VDD SAE VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0 as=0 pd=0 ps=0
* tail, as the data amplifier's
XM1 tail sae_late foot VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29
* test enable foot, twice the tail so it barely slows the decision
XM12 foot TEST VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.29 as=1.16 pd=2.29 ps=8.58
* input pair, cross-coupled pairs and precharge as the data amplifier's
XM2 left in_bl tail VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.5 ad=0.348 as=0.348 pd=2.69 ps=2.69
XM3 right in_blb tail VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.5 ad=0.348 as=0.348 pd=2.69 ps=2.69
XM4 OUTB OUT left VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.435 pd=6.58 ps=3.29
XM5 OUT OUTB right VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.435 pd=6.58 ps=3.29
XM6 OUTB OUT VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
XM7 OUT OUTB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.145 as=0.29 pd=1.29 ps=2.58
XM8 OUTB sae_late VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XM9 OUT sae_late VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XM10 left sae_late VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM11 right sae_late VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends test_sense_amp
