sram16x8 read energy by block
.param vdd=1.8
.end
