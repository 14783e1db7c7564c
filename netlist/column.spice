* One column's periphery below the array
.subckt column BL BLB PRE_N D WDEN SAE DOUT VDD VSS
Xprecharge BL BLB PRE_N VDD precharge
Xwrite BL BLB D WDEN VDD VSS write_driver
Xsense BL BLB SAE OUT OUTB VDD VSS sense_amp
Xlatch OUT OUTB DOUT VDD VSS output_latch
.ends column
