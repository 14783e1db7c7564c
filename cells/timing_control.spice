* Self-timed control: wordline, replica and write enables, precharge and latch hold
.subckt timing_control CLK RST_N CS_Q WE_Q SAE DWL_FAR WLEN RWLEN WDEN PRE_N COLUMN_PRE_N HOLD READ PRE_INT VDD VSS

* clock buffer, small input so the bench edge stays sharp
XM1 CLKB CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM2 CLKB CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* delayed clock, drives three NAND4 inputs and the hold gate
XM3 CLKD CLKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM4 CLKD CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* sense enable inverted, one NAND4 input each and the column precharge NAND2
XM5 SAEB SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM6 SAEB SAE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* read select, settled before the edge, also gates the test wordline
XM7 CSB CS_Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM8 CSB CS_Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM9 READ CSB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM10 READ WE_Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM11 READ CSB READ_P VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1827 pd=3.1 ps=1.55
XM12 READ_P WE_Q VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.1827 as=0.3654 pd=1.55 ps=3.1

* wordline enable, NAND4 of the delayed clock, select, reset and not-sensed, small for energy
XM13 WLEN_N CLKD WLEN_S1 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.2436 pd=3.94 ps=1.97
XM14 WLEN_S1 CS_Q WLEN_S2 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.2436 as=0.2436 pd=1.97 ps=1.97
XM15 WLEN_S2 RST_N WLEN_S3 VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.2436 as=0.2436 pd=1.97 ps=1.97
XM16 WLEN_S3 SAEB VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.2436 as=0.4872 pd=1.97 ps=3.94
XM17 WLEN_N CLKD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM18 WLEN_N CS_Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM19 WLEN_N RST_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM20 WLEN_N SAEB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* drives predecoder B, the test wordline's NAND3 and the hold gate, about 20 fF
XM21 WLEN WLEN_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
XM22 WLEN WLEN_N VDD VDD sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78

* replica wordline enable, same depth as the wordline enable
* Narrow the stack, so RWLEN falls behind WLEN by a stacked pull-down's delay. That delay grows
* with low supply and heat as the gated predecoder stage that RWL skips does, and the lead
* then keeps its size over the range.
XM23 RWLEN_N CLKD RWLEN_S1 VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.1015 pd=1.98 ps=0.99
XM24 RWLEN_S1 READ RWLEN_S2 VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.1015 as=0.1015 pd=0.99 ps=0.99
XM25 RWLEN_S2 RST_N RWLEN_S3 VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.1015 as=0.1015 pd=0.99 ps=0.99
XM26 RWLEN_S3 SAEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.1015 as=0.203 pd=0.99 ps=1.98
XM27 RWLEN_N CLKD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM28 RWLEN_N READ VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM29 RWLEN_N RST_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM30 RWLEN_N SAEB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* drives the two replica wordline drivers alone, sized to set the lead
XM31 RWLEN RWLEN_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XM32 RWLEN RWLEN_N VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* write enable, gated by the closed latches so old data never reaches the drivers
* smaller stack than the read enables, since only CLKD's gate toggles on a read
XM33 WDEN_N CLKD WDEN_S1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1827 pd=3.1 ps=1.55
XM34 WDEN_S1 CS_Q WDEN_S2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1827 as=0.1827 pd=1.55 ps=1.55
XM35 WDEN_S2 WE_Q WDEN_S3 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1827 as=0.1827 pd=1.55 ps=1.55
XM36 WDEN_S3 RST_N VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1827 as=0.3654 pd=1.55 ps=3.1
XM37 WDEN_N CLKD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM38 WDEN_N CS_Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM39 WDEN_N WE_Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM40 WDEN_N RST_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* eight write drivers, the dummy wordline's predecoder copy and 24 um of wire
XM41 WDEN WDEN_N VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM42 WDEN WDEN_N VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* dummy wordline detector, switches near mid-supply
XM43 DWLB DWL_FAR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM44 DWLB DWL_FAR VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* precharge delay, long channels so it covers the row wordline's fall to 10% at fs_cold
XM45 DWL_D1 DWLB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM46 DWL_D1 DWLB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM47 DWL_OFF DWL_D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM48 DWL_OFF DWL_D1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* precharge on only while CLK is low and the dummy wordline has been off for the delay
XM49 PRE_NAND CLKB PRE_S VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
XM50 PRE_S DWL_OFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XM51 PRE_NAND CLKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM52 PRE_NAND DWL_OFF VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* also drives the test column's precharge NAND2 and reference clear
XM53 PRE_INT PRE_NAND VSS VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XM54 PRE_INT PRE_NAND VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* precharge gates of the replica, about 9 fF with the wire
XM55 PRE_N PRE_INT VSS VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
XM56 PRE_N PRE_INT VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* data column precharge, NAND2 of the precharge phase and not-sensed, about 17 fF with the wire
* Hold the data columns' precharge off until SAE has fallen, because an amplifier let go on
* precharged bitlines couples its input pair's channel onto them and lifts them above VDD.
* stack, half the old buffer's pull-down, since precharge may start a little later
XM67 COLUMN_PRE_N SAEB COLUMN_PRE_S VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.1827 pd=3.1 ps=1.55
XM68 COLUMN_PRE_S PRE_INT VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.1827 as=0.3654 pd=1.55 ps=3.1
* ends precharge at the edge about as soon as PRE_N did when it drove the columns
XM69 COLUMN_PRE_N PRE_INT VDD VDD sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
* minimum, since PRE_INT is already low whenever SAEB falls
XM70 COLUMN_PRE_N SAEB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* latch hold, high until the delayed clock, enables and dummy wordline are all low
* Narrow pull-ups load CLKD and WLEN little, and a slower HOLD fall only widens the hold margin.
XM57 HOLD_N CLKD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM58 HOLD_N WLEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM59 HOLD_N WDEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM60 HOLD_N DWL_FAR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM61 HOLD_N CLKD HOLD_P1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
XM62 HOLD_P1 WLEN HOLD_P2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XM63 HOLD_P2 WDEN HOLD_P3 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
XM64 HOLD_P3 DWL_FAR VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
XM65 HOLD HOLD_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM66 HOLD HOLD_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends timing_control
