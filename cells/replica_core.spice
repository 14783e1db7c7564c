* Replica column, trim loads, skewed inverter and sense-enable buffer
.subckt replica_core RWL PRE_N TRIM2 TRIM1 TRIM0 SAE RBL VDD VSS

* active replica cells, QB tied high so Q sits on its own pull-down and each cell
* discharges RBL through the access and pull-down stack of an array cell
* Eight cells, and RBL spans only them, since RBL's charge at the chosen code grows
* with the number of active cells.
Xactive0 RBL VDD RWL Q0 VDD VDD VSS bitcell
Xactive1 RBL VDD RWL Q1 VDD VDD VSS bitcell
Xactive2 RBL VDD RWL Q2 VDD VDD VSS bitcell
Xactive3 RBL VDD RWL Q3 VDD VDD VSS bitcell
Xactive4 RBL VDD RWL Q4 VDD VDD VSS bitcell
Xactive5 RBL VDD RWL Q5 VDD VDD VSS bitcell
Xactive6 RBL VDD RWL Q6 VDD VDD VSS bitcell
Xactive7 RBL VDD RWL Q7 VDD VDD VSS bitcell

* RBL precharge, restores RBL well inside the low phase
XM1 RBL PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* trim loads of 1, 2 and 4 units, top plate always on RBL, bottom plate switched to VSS
* 1.8 x 1.8 um units (about 7.9 fF), about 50 mV of split a code at tt. Smaller units
* leave code 7 less than 20 ps behind code 0 at ff_hot.
XC0 RBL TRIM_B0 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC1a RBL TRIM_B1 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC1b RBL TRIM_B1 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC2a RBL TRIM_B2 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC2b RBL TRIM_B2 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC2c RBL TRIM_B2 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
XC2d RBL TRIM_B2 sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8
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

* skewed inverter, trips high on the falling RBL
XM5 RBL_TRIP RBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM6 RBL_TRIP RBL VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* sense-enable buffer, two stages into about 60 fF
XM7 SAE_N RBL_TRIP VSS VSS sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XM8 SAE_N RBL_TRIP VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* Slow enough that the path after RWL about matches RWL's lead on the row. A faster
* stage tracked worse at ff_hot, and a slower one lifts code 0 towards the target.
XM9 SAE SAE_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.08 l=0.15 ad=0.3132 as=0.3132 pd=2.74 ps=2.74
XM10 SAE SAE_N VDD VDD sky130_fd_pr__pfet_01v8 w=4.3 l=0.15 ad=1.247 as=1.247 pd=9.18 ps=9.18
.ends replica_core
