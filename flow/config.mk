# sram_ctrl, the input latches of sram16x8, through the stock flow on sky130hd
export DESIGN_NAME = sram_ctrl
export PLATFORM    = sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export VERILOG_FILES = $(FLOW_DIR)/../rtl/sram_ctrl.sv
export SDC_FILE      = $(FLOW_DIR)/sram_ctrl.sdc

# The flow repairs one corner unless it is given both. The latches reach the
# ports about 0.1 ns later at ss and -40 C than at ss and 100 C, and the kit's
# libraries nearest the macro's 1.62 V floor are at 1.60 V.
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Keep the transparent-low latches out, as the macro's netlist does, because
# their OR2 gate closes them late against the inputs' 0.5 ns hold.
override export LATCH_MAP_FILE = $(FLOW_DIR)/latch_map.v
export DONT_USE_CELLS += \
    sky130_fd_sc_hd__dlxtn_1 sky130_fd_sc_hd__dlxtn_2 sky130_fd_sc_hd__dlxtn_4 \
    sky130_fd_sc_hd__dlxbn_1 sky130_fd_sc_hd__dlxbn_2 \
    sky130_fd_sc_hd__dlrtn_1 sky130_fd_sc_hd__dlrtn_2 sky130_fd_sc_hd__dlrtn_4 \
    sky130_fd_sc_hd__dlrbn_1 sky130_fd_sc_hd__dlrbn_2

# Fifteen cells, on a die that two met4 and two met5 power stripes cross
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.40
export PLACE_DENSITY = 0.35

export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100
export EQUIVALENCE_CHECK = 0

# The ports meet the macro's pins and neighbouring blocks within microns, and
# the macro's netlist has no buffers there.
export DONT_BUFFER_PORTS = 1

# No clock tree. CLK's two sinks are the NOR2 gates that open the latches,
# and they drive the latches' gates themselves, as in the macro's netlist. With
# the stock tree the latches closed 0.61 ns after CLK at ss and 100 C, against
# the inputs' hold of 0.5 ns, which the flow could not repair at unbuffered
# ports. A tree on CLK alone still cost 0.04 ns of hold at the slow corner. The
# flow has no switch to skip the step, and TritonCTS skips a net of one sink, so
# the step is pointed at write_closed, whose one sink is the data latches' NOR2.
export CTS_ARGS = -clk_nets write_closed -repair_clock_nets

# Slack at each corner and the unrouted and antenna nets, for the flow bench
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/figures.tcl
