* One column's periphery below the array
.subckt column BL BLB PRE_N D WDEN SAE DOUT VDD VSS
Xprecharge BL BLB PRE_N VDD precharge
Xwrite BL BLB D WDEN VDD VSS write_driver
Xsense BL BLB SAE OUT OUTB VDD VSS sense_amp
Xlatch OUT OUTB DOUT VDD VSS output_latch
.ends column

* Test column: eight test cells on a wordline of their own, loaded like eight data columns,
* against a reference step on BLB. TRIM_OK is high when the cells' split beat the step.
.subckt test_column BL BLB PRE_INT TEST READ WLEN SAE TRIM_OK VDD VSS
Xcontrol PRE_INT TEST READ WLEN PRE_N_TEST SHARE_N SELECT SELECT_LATE VDD VSS test_control
* select loaded like a predecoder B output, a driver's input in the delay, three more and the wire
Xdriver VDD SELECT_LATE TWL VDD VSS wordline_driver
Xselect_load1 VSS SELECT TWL_SPARE1 VDD VSS wordline_driver
Xselect_load2 VSS SELECT TWL_SPARE2 VDD VSS wordline_driver
Xselect_load3 VSS SELECT TWL_SPARE3 VDD VSS wordline_driver
Cwire_select SELECT VSS 6f
* a row's wordline wire
Cwire_twl TWL VSS 5.8f
* test cells, QB tied high so Q stays 0 on its own pull-down
Xcell0 BL BLB TWL Q0 VDD VDD VSS bitcell
Xcell1 BL BLB TWL Q1 VDD VDD VSS bitcell
Xcell2 BL BLB TWL Q2 VDD VDD VSS bitcell
Xcell3 BL BLB TWL Q3 VDD VDD VSS bitcell
Xcell4 BL BLB TWL Q4 VDD VDD VSS bitcell
Xcell5 BL BLB TWL Q5 VDD VDD VSS bitcell
Xcell6 BL BLB TWL Q6 VDD VDD VSS bitcell
Xcell7 BL BLB TWL Q7 VDD VDD VSS bitcell
* two columns' precharge, ample for the test read's full swing, the other six in the load
* Keep PRE_N_TEST's load small, because its edge must turn the pull-ups off before the
* reference switch turns on, within about 200 ps of the test wordline.
Xprecharge0 BL BLB PRE_N_TEST VDD precharge
Xprecharge1 BL BLB PRE_N_TEST VDD precharge
Xload BL BLB VDD VSS test_load
Xreference BL BLB PRE_INT TEST SHARE_N VDD VSS test_reference
Xsense BL BLB SAE TEST OUT OUTB VDD VSS test_sense_amp
* OUT falls when BL is held below BLB, and it sets TRIM_OK through the latch's set input
Xlatch OUTB OUT TRIM_OK VDD VSS output_latch
.ends test_column
