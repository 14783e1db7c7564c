* Replica column, trim loads, skewed inverter and sense-enable buffer
.subckt replica_core RWL PRE_N TRIM2 TRIM1 TRIM0 SAE RBL VDD VSS

* active replica cells, storage tied to 0 so each pulls RBL down like a read
Xactive0 RBL VDD RWL VSS VDD VDD VSS bitcell
Xactive1 RBL VDD RWL VSS VDD VDD VSS bitcell
Xactive2 RBL VDD RWL VSS VDD VDD VSS bitcell
Xactive3 RBL VDD RWL VSS VDD VDD VSS bitcell
* dummy cells, wordline off, so RBL has the bitline's junctions and leakage
Xdummy4 RBL VDD VSS VSS VDD VDD VSS bitcell
Xdummy5 RBL VDD VSS VSS VDD VDD VSS bitcell
Xdummy6 RBL VDD VSS VSS VDD VDD VSS bitcell
Xdummy7 RBL VDD VSS VSS VDD VDD VSS bitcell
Xdummy8 RBL VDD VSS VSS VDD VDD VSS bitcell
Xdummy9 RBL VDD VSS VSS VDD VDD VSS bitcell
Xdummy10 RBL VDD VSS VSS VDD VDD VSS bitcell
Xdummy11 RBL VDD VSS VSS VDD VDD VSS bitcell
Xdummy12 RBL VDD VSS VSS VDD VDD VSS bitcell
Xdummy13 RBL VDD VSS VSS VDD VDD VSS bitcell
Xdummy14 RBL VDD VSS VSS VDD VDD VSS bitcell
Xdummy15 RBL VDD VSS VSS VDD VDD VSS bitcell

* RBL precharge, restores RBL well inside the low phase
XM1 RBL PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* trim loads of 1, 2 and 4 units, top plate always on RBL, bottom plate switched to VSS
XC0 RBL TRIM_B0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC1a RBL TRIM_B1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC1b RBL TRIM_B1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2a RBL TRIM_B2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2b RBL TRIM_B2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2c RBL TRIM_B2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XC2d RBL TRIM_B2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* switches scaled with their load so each settles alike
XM2 TRIM_B0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM3 TRIM_B1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XM4 TRIM_B2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* An off load's bottom plate floats. Lift it to VDD in precharge, because at VSS a
* falling RBL would drive it below ground and the switch's junction would clamp it.
* Minimum devices, since a plate takes only a few fC back.
XM11 TRIM_P0 PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM12 TRIM_B0 TRIM0 TRIM_P0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM13 TRIM_P1 PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM14 TRIM_B1 TRIM1 TRIM_P1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM15 TRIM_P2 PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM16 TRIM_B2 TRIM2 TRIM_P2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* skewed inverter, trips high on the falling RBL so the replica term stays small
XM5 RBL_TRIP RBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM6 RBL_TRIP RBL VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* sense-enable buffer, two stages into about 50 fF
XM7 SAE_N RBL_TRIP VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XM8 SAE_N RBL_TRIP VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XM9 SAE SAE_N VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XM10 SAE SAE_N VDD VDD sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
.ends replica_core
