# Timing of sram_ctrl as the sram16x8 datasheet states it
current_design sram_ctrl

set period 10.0
create_clock -name CLK -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports CLK]

# HOLD held low. The macro raises HOLD only after CLK has risen and closed the
# latches, and drops it after CLK falls, once the write has shut down, well
# before the next rising edge. CLK alone therefore closes the latches, and
# HOLD only delays their opening. Opening at CLK's fall, as here, makes no
# check easier: the inputs arrive after either opening, and the outputs move
# earliest. HOLD against the wordline and write enable is the transistor
# benches' check (latch_hold_margin).
set_case_analysis 0 [get_ports HOLD]

# Inputs stable from 1.0 ns before to 0.5 ns after the rising edge of CLK;
# RST_N is released under the same setup and hold.
set inputs [get_ports {RST_N CS WE A[*] DIN[*]}]
set_input_delay -clock CLK -max [expr {$period - 1.0}] $inputs
set_input_delay -clock CLK -min 0.5 $inputs

# The data latches open while CLK and write_closed are both low, and the
# write select may arrive at any time in the low phase, 1.0 ns before the edge
# at the latest. The gating check that STA infers on write_gate asks for it
# before CLK falls, which the datasheet never promised, so its setup side is
# false. Its hold side stays: the select must hold until CLK has closed the
# latches. The select's path to DIN_Q is the transistor bench's check
# (latch_setup).
set_false_path -setup -to [get_pins write_gate/B]

# The latched copies settle by the rising edge that closes the latches. The
# decode that follows, up to WLEN, is the transistor benches' check.
set outputs [all_outputs]
set_output_delay -clock CLK -max 0.0 $outputs
set_output_delay -clock CLK -min 0.0 $outputs

# The benches' 100 ps input edges; predecoder and timing-control gates with wire
set_input_transition 0.1 [all_inputs]
set_load 0.010 $outputs

set_timing_derate -early 0.95
set_timing_derate -late 1.05
