# sram16x8 build

STDCELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY := $(STDCELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELL_SPICE := $(STDCELLS)/spice/sky130_fd_sc_hd.spice
BUILD := build/rtl

# Yosys's abc hangs under a long TMPDIR.
YOSYS := TMPDIR=/tmp yosys

.PHONY: netlist clean-netlist

netlist: $(BUILD)/sram_ctrl.spice

# Read with read_verilog -sv, since read_slang infers no $$adlatch and folds
# the reset of CS and WE into the latch enable. Map to the transparent-high
# latches, so that one NOR2 closes all 14 on the CLK edge through its NMOS
# (the OR2 that the GATE_N latches take adds about 0.26 ns at tt, which eats
# the input hold time at ss_cold). Keep the lpflow isolation cells out,
# because dfflibmap otherwise takes one for a plain latch.
$(BUILD)/sram_ctrl.json: rtl/sram_ctrl.sv
	@test -f $(LIBERTY) || { echo "no Liberty at $(LIBERTY)"; exit 1; }
	mkdir -p $(BUILD)
	$(YOSYS) -q -w "Latch inferred" -l $(BUILD)/yosys.log -p "\
	  read_liberty -lib $(LIBERTY); \
	  read_verilog -sv $<; \
	  synth -top sram_ctrl -flatten; \
	  dfflibmap -liberty $(LIBERTY) -dont_use *lpflow* -dont_use *__dl??n_*; \
	  opt; \
	  abc -liberty $(LIBERTY) -dont_use *lpflow*; \
	  opt_clean -purge; \
	  check -assert; \
	  tee -q -o $(BUILD)/sram_ctrl.stat stat -liberty $(LIBERTY); \
	  write_json $@"

$(BUILD)/sram_ctrl.spice: $(BUILD)/sram_ctrl.json rtl/write_spice.py
	python3 rtl/write_spice.py --top sram_ctrl $< $(CELL_SPICE) $@

clean-netlist:
	rm -f $(BUILD)/sram_ctrl.json $(BUILD)/sram_ctrl.spice $(BUILD)/sram_ctrl.stat $(BUILD)/yosys.log
