* Test column sense amplifier, reads the column's stored 0 only past the trim threshold
.subckt test_sense_amp BL BLB SAE TEST OUT OUTB VDD VSS
* Hold the inputs from SAE's rise and fire the latch two gates later, because a latch on
* the live bitlines decided about 100 ps after SAE while BL fell some 3 mV/ps, and its
* threshold at SAE then moved little whatever the pair's offset.
* input sampling switches, off as SAE passes about 1 V, wide so the held node trails BL little
XM13 in_bl SAE BL VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XM14 in_blb SAE BLB VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
* delayed sense enable, drives the tail, the offset device and four precharge gates
XM15 sae_n SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM16 sae_n SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM17 sae_late sae_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM18 sae_late sae_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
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
* built-in offset, sets the threshold
* The overlap of this device couples the delayed SAE's rise onto the held BL input, so BL must
* sit well below BLB before the amplifier reads the stored 0. It is wider than the 0.7 um
* that served 16 replica cells, because dies with mismatch then trimmed too low at ff_hot.
* An unequal input pair set a threshold that moved 150 mV over the processes or stayed under 160 mV.
XM19 in_bl sae_late in_bl VSS sky130_fd_pr__nfet_01v8 w=0.85 l=0.15 ad=0.2465 as=0.2465 pd=2.28 ps=2.28
.ends test_sense_amp
