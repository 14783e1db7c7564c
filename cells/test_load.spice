* Bitline load of eight data columns less their eight test cells and two precharges, on each test bitline
.subckt test_load BL BLB VDD VSS
* 120 access drains a side, gates off as on unselected rows
XM1 BL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=25.2 l=0.15 ad=7.308 as=0 pd=85.2 ps=0
XM2 BL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=25.2 l=0.15 ad=7.308 as=0 pd=85.2 ps=0
XM3 BLB VSS VSS VSS sky130_fd_pr__nfet_01v8 w=25.2 l=0.15 ad=7.308 as=0 pd=85.2 ps=0
XM4 BLB VSS VSS VSS sky130_fd_pr__nfet_01v8 w=25.2 l=0.15 ad=7.308 as=0 pd=85.2 ps=0
* eight write-driver pull-downs a side, off
XM5 BL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=0 pd=36.64 ps=0
XM6 BLB VSS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=0 pd=36.64 ps=0
* eight write-driver hold-high pairs, source on the drain so no current flows
XM7 BL BLB BL VDD sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=0 pd=18.08 ps=0
XM8 BLB BL BLB VDD sky130_fd_pr__pfet_01v8 w=6.72 l=0.15 ad=1.9488 as=0 pd=18.08 ps=0
* eight sense-amplifier input gates a side, channel ends at VDD as before SAE
XM9 VDD BL VDD VSS sky130_fd_pr__nfet_01v8 w=19.2 l=0.5 ad=0 as=0 pd=0 ps=0
XM10 VDD BLB VDD VSS sky130_fd_pr__nfet_01v8 w=19.2 l=0.5 ad=0 as=0 pd=0 ps=0
* six columns' precharge pull-ups and equalisers, off
XM11 BL VDD VDD VDD sky130_fd_pr__pfet_01v8 w=3.3 l=0.15 ad=0.957 as=0 pd=10.08 ps=0
XM12 BLB VDD VDD VDD sky130_fd_pr__pfet_01v8 w=3.3 l=0.15 ad=0.957 as=0 pd=10.08 ps=0
XM13 BL VDD BLB VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=8.52 ps=8.52
* eight columns of bitline wire, 16 cells of 2.32 um each
Cwire_bl BL VSS 44.5f
Cwire_blb BLB VSS 44.5f
.ends test_load
