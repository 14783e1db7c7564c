* sram16x8 top level
.include array.spice
.include column.spice

.subckt sram16x8 CLK RST_N CS WE A3 A2 A1 A0 DIN7 DIN6 DIN5 DIN4 DIN3 DIN2 DIN1 DIN0
+ TRIM2 TRIM1 TRIM0 TEST DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 TRIM_OK VDD VSS

* input latches
Xctrl CLK HOLD RST_N CS WE A3 A2 A1 A0 DIN7 DIN6 DIN5 DIN4 DIN3 DIN2 DIN1 DIN0
+ CS_Q WE_Q A_Q3 A_Q2 A_Q1 A_Q0 DIN_Q7 DIN_Q6 DIN_Q5 DIN_Q4 DIN_Q3 DIN_Q2 DIN_Q1 DIN_Q0 VDD VSS sram_ctrl

* control
Xtiming CLK RST_N CS_Q WE_Q SAE DWL WLEN RWLEN WDEN PRE_N COLUMN_PRE_N HOLD READ PRE_INT VDD VSS timing_control

* address decode, A ungated and B gated by WLEN; each output runs 40 um past the 16 rows
Xpredecode_a A_Q1 A_Q0 PA3 PA2 PA1 PA0 VDD VSS static_predecoder
Xpredecode_b A_Q3 A_Q2 WLEN PB3 PB2 PB1 PB0 VDD VSS predecoder
Cwire_pa0 PA0 VSS 6f
Cwire_pa1 PA1 VSS 6f
Cwire_pa2 PA2 VSS 6f
Cwire_pa3 PA3 VSS 6f
Cwire_pb0 PB0 VSS 6f
Cwire_pb1 PB1 VSS 6f
Cwire_pb2 PB2 VSS 6f
Cwire_pb3 PB3 VSS 6f

* row drivers, row r = 4 * (A3 A2) + (A1 A0)
Xrow0 PA0 PB0 WL0 VDD VSS wordline_driver
Xrow1 PA1 PB0 WL1 VDD VSS wordline_driver
Xrow2 PA2 PB0 WL2 VDD VSS wordline_driver
Xrow3 PA3 PB0 WL3 VDD VSS wordline_driver
Xrow4 PA0 PB1 WL4 VDD VSS wordline_driver
Xrow5 PA1 PB1 WL5 VDD VSS wordline_driver
Xrow6 PA2 PB1 WL6 VDD VSS wordline_driver
Xrow7 PA3 PB1 WL7 VDD VSS wordline_driver
Xrow8 PA0 PB2 WL8 VDD VSS wordline_driver
Xrow9 PA1 PB2 WL9 VDD VSS wordline_driver
Xrow10 PA2 PB2 WL10 VDD VSS wordline_driver
Xrow11 PA3 PB2 WL11 VDD VSS wordline_driver
Xrow12 PA0 PB3 WL12 VDD VSS wordline_driver
Xrow13 PA1 PB3 WL13 VDD VSS wordline_driver
Xrow14 PA2 PB3 WL14 VDD VSS wordline_driver
Xrow15 PA3 PB3 WL15 VDD VSS wordline_driver

* array
Xarray BL0 BLB0 BL1 BLB1 BL2 BLB2 BL3 BLB3 BL4 BLB4 BL5 BLB5 BL6 BLB6 BL7 BLB7
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS array

* columns
Xcolumn0 BL0 BLB0 COLUMN_PRE_N DIN_Q0 WDEN SAE DOUT0 VDD VSS column
Xcolumn1 BL1 BLB1 COLUMN_PRE_N DIN_Q1 WDEN SAE DOUT1 VDD VSS column
Xcolumn2 BL2 BLB2 COLUMN_PRE_N DIN_Q2 WDEN SAE DOUT2 VDD VSS column
Xcolumn3 BL3 BLB3 COLUMN_PRE_N DIN_Q3 WDEN SAE DOUT3 VDD VSS column
Xcolumn4 BL4 BLB4 COLUMN_PRE_N DIN_Q4 WDEN SAE DOUT4 VDD VSS column
Xcolumn5 BL5 BLB5 COLUMN_PRE_N DIN_Q5 WDEN SAE DOUT5 VDD VSS column
Xcolumn6 BL6 BLB6 COLUMN_PRE_N DIN_Q6 WDEN SAE DOUT6 VDD VSS column
Xcolumn7 BL7 BLB7 COLUMN_PRE_N DIN_Q7 WDEN SAE DOUT7 VDD VSS column
Xtest_column BLT BLBT PRE_INT TEST READ WLEN SAE TRIM_OK VDD VSS test_column
* control and output wires, 27 um across the nine columns and 10 um to each pin
Cwire_pre PRE_N VSS 4.5f
* the precharge phase to the test column, 10 um
Cwire_pre_int PRE_INT VSS 1.5f
* the data columns' precharge, 24 um across eight columns
Cwire_column_pre COLUMN_PRE_N VSS 4f
Cwire_dout0 DOUT0 VSS 1.5f
Cwire_dout1 DOUT1 VSS 1.5f
Cwire_dout2 DOUT2 VSS 1.5f
Cwire_dout3 DOUT3 VSS 1.5f
Cwire_dout4 DOUT4 VSS 1.5f
Cwire_dout5 DOUT5 VSS 1.5f
Cwire_dout6 DOUT6 VSS 1.5f
Cwire_dout7 DOUT7 VSS 1.5f
Cwire_trim_ok TRIM_OK VSS 1.5f
Cwire_wden WDEN VSS 4f
Cwire_sae SAE VSS 6.75f

* replica wordline, one row driver for the 16 access gates of the replica column
* RWL skips the gated predecoder stage that the row wordline passes, so it leads
* the row by about the fixed delay of the replica path after RWL.
Xreplica_row VDD RWLEN RWL VDD VSS wordline_driver

* replica column and sense-enable timing
Xreplica RWL PRE_N TRIM2 TRIM1 TRIM0 SAE RBL VDD VSS replica_core

* dummy wordline, driven on writes only and loaded like a row
* On a read SAE closes the row long before CLK falls, so only a write needs the guard. WDEN
* rises and falls with WLEN on a write, so the copy of predecoder B's gated stage hangs on WDEN.
Xpredecode_dummy VSS VSS WDEN PD3 PD2 PD1 PD0 VDD VSS predecoder
Cwire_pd0 PD0 VSS 6f
Xdummy_row VDD PD0 DWL VDD VSS wordline_driver
Xdummy_load1 VSS PD0 DWL_SPARE1 VDD VSS wordline_driver
Xdummy_load2 VSS PD0 DWL_SPARE2 VDD VSS wordline_driver
Xdummy_load3 VSS PD0 DWL_SPARE3 VDD VSS wordline_driver
Cwire_dwl DWL VSS 3.6f
* storage tied to its bitlines as above
Xdwl_load0 VSS VDD DWL VSS VDD VDD VSS bitcell
Xdwl_load1 VSS VDD DWL VSS VDD VDD VSS bitcell
Xdwl_load2 VSS VDD DWL VSS VDD VDD VSS bitcell
Xdwl_load3 VSS VDD DWL VSS VDD VDD VSS bitcell
Xdwl_load4 VSS VDD DWL VSS VDD VDD VSS bitcell
Xdwl_load5 VSS VDD DWL VSS VDD VDD VSS bitcell
Xdwl_load6 VSS VDD DWL VSS VDD VDD VSS bitcell
Xdwl_load7 VSS VDD DWL VSS VDD VDD VSS bitcell
.ends sram16x8
