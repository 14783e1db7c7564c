# sram16x8 build

STDCELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIBERTY := $(STDCELLS)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
CELL_SPICE := $(STDCELLS)/spice/sky130_fd_sc_hd.spice
BUILD := build/rtl

# Yosys's abc hangs under a long TMPDIR.
YOSYS := TMPDIR=/tmp yosys

.PHONY: all deps netlist generated layout pattern test plots clean-netlist

all: netlist generated layout

# What the build and tests use beyond the machine's EDA tools, once a machine
deps: build/deps.stamp

build/deps.stamp:
	apt-get update -qq
	DEBIAN_FRONTEND=noninteractive apt-get install -y -qq patch coreutils >/dev/null
	python3 -m pip install --quiet --disable-pip-version-check numpy scipy pytest
	mkdir -p build && touch $@

netlist: $(BUILD)/sram_ctrl.spice

# Read with read_verilog -sv, since read_slang infers no $$adlatch and folds
# the reset of CS and WE into the latch enable. Keep out the transparent-low
# latches, because their OR2 gate took 0.26 ns at tt to close them against an
# input hold time of 0.5 ns. One NOR2 closes the transparent-high latches in
# 0.08 ns. The data latches' NOR2 is placed in the RTL, since ABC folded their
# write select into a nor4bb_1 that opened them too late at ss_cold. Keep out
# the lpflow isolation cells, which dfflibmap otherwise takes for a plain latch.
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

# Typed-out netlist and decks, rebuilt here so that signoff can hold the
# committed copies equal to them.
GENERATED := build/generated
DECKS := pattern reset write energy energy_split trim_step

generated: $(GENERATED)/array.spice $(DECKS:%=$(GENERATED)/%.sp)

$(GENERATED)/array.spice: netlist/make_array.py
	mkdir -p $(GENERATED)
	python3 netlist/make_array.py $@

# The energy split and trim step decks copy the bench's macro, and the energy split deck
# the column and top levels too.
$(DECKS:%=$(GENERATED)/%.sp) &: benches/make_decks.py benches/macro.spice netlist/column.spice netlist/sram16x8.spice
	mkdir -p $(GENERATED)
	python3 benches/make_decks.py $(GENERATED)

# Drawn replica core, from its Magic script
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/replica_core.gds

build/layout/replica_core.gds: layout/replica_core.tcl
	mkdir -p build/layout && rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@test -f $@ || { echo "Magic wrote no $@; see build/layout/magic.log"; exit 1; }

# The checkerboard on the whole macro at tt
pattern: deps all
	signoff sim signoff/sram16x8.toml pattern --corner tt

# Unit tests, then every configuration in signoff/ whole
test: deps all
	python3 -m pytest -q tests
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  signoff run $$config || exit 1; \
	done

# Datasheet plots from a sweep of the trim code at tt and the model bench at tt; needs matplotlib
plots: deps all
	python3 -m pip install --quiet --disable-pip-version-check matplotlib
	signoff sim signoff/sram16x8.toml sweep model --corner tt -j 2 --out build/sweep
	python3 doc/make_plots.py build/sweep/spec/sweep/tt build/sweep/spec/model/tt

# Shortest benches at the crossings of the specification's ranges, run once
# outside CI before the corners count as closed. Writes doc/crossings.md.
# The script takes at most 4 jobs, since a whole-macro run holds about 1.8 GB.
CROSSINGS_JOBS ?= 4

.PHONY: crossings
crossings: deps all
	python3 benches/crossings.py --jobs $(CROSSINGS_JOBS)

# TRIM_OK's flip and the reference step in the whole macro at 1.8 V and 27 C on each process, written to doc/
.PHONY: threshold repeat-read flow all-rows

# Every cell of CI's five ff_hot dies, all 16 rows read at each die's TRIM_OK code
all-rows: deps all
	signoff sim signoff/sram16x8.toml trim_all_rows --corner ff_hot --samples 5 -j 6 --out build/all_rows
	python3 benches/record.py --title "All 16 rows of the ff_hot dies" --command "make all-rows" \
	  --figures code,trim_failed,rows_read,split_mv,access_ns,least_window_ps build/all_rows/spec/trim_all_rows doc/all_rows.md

THRESHOLD_JOBS ?= 5

threshold: deps all
	signoff sim signoff/sram16x8.toml threshold --corner tt,ss_cold,ff_hot,fs_cold,sf_hot --at vdd=1.8 --at temp=27 -j $(THRESHOLD_JOBS) --out build/threshold
	python3 benches/record.py --title "TRIM_OK flip at 1.8 V and 27 C" --command "make threshold" \
	  --figures scan_code,reference_mv,threshold_mv,threshold_resolution_mv build/threshold/spec/threshold doc/threshold_flip.md

# The trim bench's die read again at 1.8 V and 27 C after its corner read, which must
# repeat the search's split within 1 mV, written to doc/
repeat-read: deps all
	signoff sim signoff/sram16x8.toml repeat --corner ff_hot,ss_cold --samples 2 -j 4 --out build/repeat
	python3 benches/record.py --title "Repeated trim read" --command "make repeat-read" \
	  --figures code,split_mv,search_split_mv,repeat_split_mv,repeat_difference_mv,repeat_within_tolerance \
	  --require repeat_within_tolerance=1 build/repeat/spec/repeat doc/repeat_read.md

# Split and code of 1,000 dies from the real-number model, its spreads fitted to five
# trim dies at tt, written to doc/
.PHONY: model-sweep
model-sweep: deps all
	signoff sim signoff/sram16x8.toml model --corner tt --out build/model_sweep/model
	signoff sim signoff/sram16x8.toml trim --corner tt --samples 5 -j 5 --out build/model_sweep/trim
	python3 benches/model_sweep.py --model-log build/model_sweep/model/spec/model/tt/command.log \
	  --trim-runs build/model_sweep/trim/spec/trim --work build/model_sweep/dies --out doc/model_sweep.md

# Spread of each data column's split and of the test column's at every code, from the trim
# searches of CI's dies at the five corners, written to doc/. signoff sim exits non-zero when
# a die misses a row or its search is rejected, so the script judges the runs and fails on a
# crashed run or a missing figure. SPREAD_RUNS=build/signoff/sram16x8/spec/trim reads the
# trim runs of the last signoff run instead, which are the same dies.
SPREAD_CORNERS = tt,ss_cold,ff_hot,fs_cold,sf_hot
SPREAD_SIM = signoff sim signoff/sram16x8.toml trim --corner $(SPREAD_CORNERS) --samples 5 -j 6 --out build/spread
SPREAD_RUNS ?=

.PHONY: spread
spread: deps all
ifeq ($(SPREAD_RUNS),)
	-$(SPREAD_SIM)
	python3 benches/spread.py --corner $(SPREAD_CORNERS) --samples 5 --command "$(SPREAD_SIM)" \
	  build/spread/spec/trim doc/spread.md
else
	python3 benches/spread.py --corner $(SPREAD_CORNERS) --samples 5 \
	  --command "make spread SPREAD_RUNS=$(SPREAD_RUNS)" $(SPREAD_RUNS) doc/spread.md
endif

# Ten dies at ff_hot, all 16 rows read, and ten at fs_cold, on a draw of samples other than
# CI's, written to doc/ with the cause of each trim failure. A die that misses is recorded,
# and the script fails only on a crashed run or a missing figure.
SECOND_SEED_JOBS ?= 6
SECOND_SEED_FF = signoff sim signoff/sram16x8.toml trim_all_rows --corner ff_hot --samples 10 --seed 2 -j $(SECOND_SEED_JOBS) --out build/second_seed/ff_hot
SECOND_SEED_FS = signoff sim signoff/sram16x8.toml trim --corner fs_cold --samples 10 --seed 2 -j $(SECOND_SEED_JOBS) --out build/second_seed/fs_cold

.PHONY: second-seed
second-seed: deps all
	-$(SECOND_SEED_FF)
	-$(SECOND_SEED_FS)
	python3 benches/second_seed.py --samples 10 --all-rows ff_hot --command "$(SECOND_SEED_FF)" --command "$(SECOND_SEED_FS)" \
	  doc/second_seed.md build/second_seed/ff_hot/spec/trim_all_rows build/second_seed/fs_cold/spec/trim

# The same record for ten dies of seed 2 at tt and ten at ff, each read on all 16 rows at
# 1.62 V and 105 C, where the trim bench reads every row of both processes.
SECOND_SEED_CROSSING = signoff sim signoff/sram16x8.toml trim --corner tt,ff_hot --at vdd=1.62 --at temp=105 --samples 10 --seed 2 -j $(SECOND_SEED_JOBS) --out build/second_seed/crossing

.PHONY: second-seed-crossing
second-seed-crossing: deps all
	-$(SECOND_SEED_CROSSING)
	python3 benches/second_seed.py --samples 10 --corner tt,ff_hot --all-rows tt,ff_hot --at vdd=1.62 --at temp=105 \
	  --command "$(SECOND_SEED_CROSSING)" doc/second_seed_crossing.md build/second_seed/crossing/spec/trim

# Read energy by block at tt, at the typical die's code, written to doc/
.PHONY: energy-split
energy-split: deps all
	signoff sim signoff/sram16x8.toml energy_split --corner tt --out build/energy_split
	python3 benches/energy_table.py --section "Current design" --command "make energy-split" \
	  build/energy_split/spec/energy_split/tt doc/energy_by_block.md

# Stock OpenROAD flow of sram_ctrl alone
flow:
	flow/run.sh build/flow

# Simulation time by bench of the last signoff run of sram16x8, from ngspice's accounting
.PHONY: cost
cost:
	python3 benches/cost.py build/signoff/sram16x8/spec
