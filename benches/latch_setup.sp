sram_ctrl alone: a write whose select and data arrive at the setup edge after a read
.include ../build/rtl/sram_ctrl.spice

Xctrl CLK HOLD RST_N CS WE A3 A2 A1 A0 DIN7 DIN6 DIN5 DIN4 DIN3 DIN2 DIN1 DIN0
+ CS_Q WE_Q A_Q3 A_Q2 A_Q1 A_Q0 DIN_Q7 DIN_Q6 DIN_Q5 DIN_Q4 DIN_Q3 DIN_Q2 DIN_Q1 DIN_Q0 VDD VSS sram_ctrl

Vdd VDD 0 {vdd}
Vss VSS 0 0

* Edges at 10, 20 and 30 ns. Cycle 1 writes DIN = 1, cycle 2 reads while DIN
* falls to 0, and in cycle 3 WE rises 1.0 ns before the edge, so the data
* latches open at the setup edge and must pass the 0 before the edge.
Rclk CLK_SRC CLK 100
Vclk CLK_SRC 0 pulse(0 {vdd} 9.95n 0.1n 0.1n 4.9n 10n)
Vrst RST_N 0 pwl(0 0 1n 0 1.1n {vdd})
Rcs CS_SRC CS 1k
Vcs CS_SRC 0 {vdd}
Rwe WE_SRC WE 1k
Vwe WE_SRC 0 pwl(0 {vdd} 10.5n {vdd} 10.6n 0 28.95n 0 29.05n {vdd} 30.5n {vdd} 30.6n 0)
Vdin DIN_SRC 0 pwl(0 {vdd} 10.5n {vdd} 10.6n 0 30.5n 0 30.6n {vdd})
Rdin0 DIN_SRC DIN0 1k
Rdin1 DIN_SRC DIN1 1k
Rdin2 DIN_SRC DIN2 1k
Rdin3 DIN_SRC DIN3 1k
Rdin4 DIN_SRC DIN4 1k
Rdin5 DIN_SRC DIN5 1k
Rdin6 DIN_SRC DIN6 1k
Rdin7 DIN_SRC DIN7 1k
Va0 A0 0 0
Va1 A1 0 0
Va2 A2 0 0
Va3 A3 0 0

* HOLD as timing_control drives it, high 0.15 ns after each rising edge until
* 0.3 ns after a write's falling edge and 0.15 ns after a read's
Vhold HOLD 0 pwl(0 0 10.15n 0 10.25n {vdd} 15.3n {vdd} 15.4n 0 20.15n 0 20.25n {vdd} 25.15n {vdd} 25.25n 0
+ 30.15n 0 30.25n {vdd} 35.3n {vdd} 35.4n 0)

* Each DIN_Q drives one write driver's data inverter, held off, and 24 um of
* wire. The other outputs get estimated gate and wire loads.
Xload0 VDD VDD DIN_Q0 VSS VDD VSS write_driver
Xload1 VDD VDD DIN_Q1 VSS VDD VSS write_driver
Xload2 VDD VDD DIN_Q2 VSS VDD VSS write_driver
Xload3 VDD VDD DIN_Q3 VSS VDD VSS write_driver
Xload4 VDD VDD DIN_Q4 VSS VDD VSS write_driver
Xload5 VDD VDD DIN_Q5 VSS VDD VSS write_driver
Xload6 VDD VDD DIN_Q6 VSS VDD VSS write_driver
Xload7 VDD VDD DIN_Q7 VSS VDD VSS write_driver
Cwire0 DIN_Q0 VSS 3.6f
Cwire1 DIN_Q1 VSS 3.6f
Cwire2 DIN_Q2 VSS 3.6f
Cwire3 DIN_Q3 VSS 3.6f
Cwire4 DIN_Q4 VSS 3.6f
Cwire5 DIN_Q5 VSS 3.6f
Cwire6 DIN_Q6 VSS 3.6f
Cwire7 DIN_Q7 VSS 3.6f
Ccs CS_Q VSS 4f
Cwe WE_Q VSS 4f
Ca0 A_Q0 VSS 6f
Ca1 A_Q1 VSS 6f
Ca2 A_Q2 VSS 6f
Ca3 A_Q3 VSS 6f

.tran 10p 40n 0 10p

* the read must leave DIN_Q at the written 1
.meas tran read_din_q_v find v(DIN_Q0) at=28.9n
* the new 0 reaches DIN_Q before the rising edge; positive is early
.meas tran t_din_q when v(DIN_Q0)={vdd/2} fall=1 td=28.9n
.meas tran din_q_margin_ns param='(30n-t_din_q)*1e9'
* the data latches close within one gate of CLK, and hold the 0 after DIN returns to 1
.meas tran t_close when v(xctrl.write_open)={vdd/2} fall=1 td=29.5n
.meas tran data_close_ns param='(t_close-30n)*1e9'
.meas tran write_din_q_v find v(DIN_Q0) at=34n
.end
