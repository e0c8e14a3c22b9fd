# poise_rf build and test

BUILD := build
RTL_SO := $(BUILD)/rtl/rf_cal_cosim.so

.PHONY: all rtl cells benches layout pictures plots test test-scripts macro model late-trial wire-cap power-blocks clean

all: rtl cells benches layout

rtl: $(RTL_SO)

RTL_SOURCES := rtl/rf_cal_core.sv rtl/rf_cal_cosim.sv
NGSPICE_SHIM := $(dir $(shell command -v ngspice))../share/ngspice/scripts/src

# The stock shim shifts a plain int when it packs port bits, so any vector
# wider than 32 bits aliases onto its low bits. Build from a copy that shifts a
# 64-bit one. vlnggen takes the first shim on its sourcepath, and only an
# absolute path survives the Verilator make. vlnggen names the library after
# a .v source only, so a .sv build comes out as a bare .so.
$(RTL_SO): $(RTL_SOURCES)
	rm -rf $(@D)
	mkdir -p $(@D)/shim
	cp -r $(NGSPICE_SHIM)/ngspice $(NGSPICE_SHIM)/verilator_main.cpp $(@D)/shim/
	sed 's/(1 << /(1ULL << /g' $(NGSPICE_SHIM)/verilator_shim.cpp > $(@D)/shim/verilator_shim.cpp
	printf 'set num_threads=1\nset sourcepath = ( %s $$sourcepath )\n' $(abspath $(@D)/shim) > $(@D)/.spiceinit
	cd $(@D) && ngspice -- vlnggen --build-jobs 2 $(abspath $(RTL_SOURCES)) \
	  < /dev/null > vlnggen.log 2>&1; test -f .so || { cat vlnggen.log; exit 1; }
	mv $(@D)/.so $@

CELLS := rf_cell rf_precharge rf_sense_amp rf_out_latch rf_write_driver \
	rf_predecode rf_wordline rf_latch rf_dff rf_mux2 rf_sae_flag rf_write_ctl \
	rf_clock rf_buf rf_code_buf rf_delay_line rf_bias rf_wl_delay rf_done_stack

cells: $(CELLS:%=$(BUILD)/cells/%.spice)

# Undo is kept in memory because parallel xschem runs share ~/.xschem, and
# top_is_subckt makes the top cell a real .subckt that can be included.
$(BUILD)/cells/%.spice: cells/%.sch cells/xschemrc $(wildcard cells/*.sch cells/*.sym)
	mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile cells/xschemrc \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(@D) --netlist_filename $(@F) $< > $(@D)/$*.log 2>&1
	grep -q '^\.subckt $* ' $@ || { cat $(@D)/$*.log; rm -f $@; exit 1; }

# Each case lists the deck parameters it changes. A tlong of 17 keeps every
# code inside the cycle, and t0=12,tlong=13 leaves the applied code late.
COSIM_CASES := t0=0 t0=1 t0=5 t0=13 t0=16 t0=10,tlong=12 t0=12,tlong=13 \
	t0=16,tlong_a=8 t0=16,tlong_b=8 \
	t0_a=0,t0_b=9,failing_read=1 t0_a=9,t0_b=0,failing_read=2 t0=5,restart=1

.PHONY: cosim-test
cosim-test: $(RTL_SO)
	rm -rf $(BUILD)/cosim
	mkdir -p $(BUILD)/cosim
	cp tests/cases/cosim_search.sp $(BUILD)/cosim/
	echo 'set num_threads=1' > $(BUILD)/cosim/.spiceinit
	@cd $(BUILD)/cosim && passed=0 failed=0; \
	for c in $(COSIM_CASES); do \
	  log=search_$$(echo $$c | tr ',=' '__').log; \
	  if ngspice -b $$(echo ",$$c" | sed 's/,/ -D /g') cosim_search.sp \
	      < /dev/null > $$log 2>&1 && grep -q '^PASS ' $$log; then \
	    passed=$$((passed + 1)); \
	  else \
	    failed=$$((failed + 1)); \
	  fi; \
	  echo "case $$c"; \
	  grep -E '^[a-z0-9_]+ = ' $$log | paste -sd ' '; \
	  grep -E '^(PASS|FAIL) ' $$log || echo "FAIL cosim_search, see $(BUILD)/cosim/$$log"; \
	done; \
	echo "cosim_search: $$passed passed, $$failed failed"; \
	test $$failed -eq 0

# LAYOUT
# The drawn timing core. Each script writes its GDS under build/layout, where
# the kit's device cells are shared by name, so the scripts run one at a time.
DRAWN := rf_delay_line rf_wl_delay rf_sense_amp rf_precharge rf_bias
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(DRAWN:%=$(BUILD)/layout/%.gds)

$(BUILD)/layout/%.gds: layout/%.tcl
	mkdir -p $(@D)
	$(MAGIC) $< < /dev/null > $(@D)/$*.log 2>&1
	test -s $@ || { cat $(@D)/$*.log; exit 1; }

# One picture of each drawn cell for the datasheet, committed
pictures: layout
	for cell in $(DRAWN); do tclsh scripts/layout_png.tcl $$cell || exit 1; done

# The datasheet's plots from the last signoff run of the macro, committed
plots:
	tclsh scripts/datasheet_plots.tcl $(BUILD)/signoff/poise_rf

benches: $(BUILD)/benches/array_ic.inc $(BUILD)/benches/power_array_ic.inc \
	$(BUILD)/benches/power_vectors.txt

$(BUILD)/benches/array_ic.inc: scripts/array_ic.tcl
	mkdir -p $(@D)
	tclsh $< $@

# The power bench's array starts from random words of a fixed seed.
$(BUILD)/benches/power_array_ic.inc: scripts/array_ic.tcl
	mkdir -p $(@D)
	tclsh $< $@ 7411

$(BUILD)/benches/power_vectors.txt: scripts/power_vectors.tcl
	mkdir -p $(@D)
	tclsh $< $@

# DESIGN RUNS
macro: all
	signoff sim signoff/poise_rf.toml macro --corner tt

# The model's block runs, training, pass map and pattern at one corner
MODEL_CORNER ?= tt
model: all
	signoff sim signoff/poise_rf.toml model --corner $(MODEL_CORNER) --at vdd=1.62 --out $(BUILD)/signoff/model

# Training with the high phase just above the access time at the applied code,
# so that the first trials come too late. Recorded outside CI.
LATE_HIGH ?= 1.6n
late-trial: all
	signoff sim signoff/poise_rf.toml macro --corner tt --at high=$(LATE_HIGH) --out $(BUILD)/signoff/late_trial

# The macro at ss_cold with every capacitor inside the macro raised by
# WIRE_CAP, against the same run as extracted. The corners move only the kit's
# capacitor devices, so this stands in for wiring at its slow corner. Recorded
# outside CI.
WIRE_CAP ?= 1.15
wire-cap: all
	signoff sim signoff/poise_rf.toml macro --corner ss_cold --samples 0 --out $(BUILD)/wire_cap/nominal
	tclsh scripts/wire_cap.tcl $(BUILD)/wire_cap/nominal/spec/macro/ss_cold $(BUILD)/wire_cap/raised $(WIRE_CAP)
	cd $(BUILD)/wire_cap/raised && echo 'set num_threads=1' > .spiceinit && ngspice -b run.sp > run.log 2>&1
	@for run in nominal/spec/macro/ss_cold raised; do \
	  echo "$$run:"; grep -E '^(train_done|cal_code|bit_errors|access_ns|split_mv) = ' $(BUILD)/wire_cap/$$run/run.log \
	    || { echo "wire-cap: no figures in $$run"; exit 1; }; \
	done

# The power bench at tt with each block of the macro on its own metered
# supply, for the power by block. Recorded outside CI.
power-blocks: all
	signoff sim signoff/poise_rf.toml power --corner tt --out $(BUILD)/power_blocks/nominal
	tclsh scripts/power_blocks.tcl $(BUILD)/power_blocks/nominal/spec/power/tt $(BUILD)/power_blocks/split
	cd $(BUILD)/power_blocks/split && echo 'set num_threads=1' > .spiceinit && ngspice -b run.sp > run.log 2>&1
	@grep -E '^(block |power_mw|power_idle_mw|power_stopped_uw)' $(BUILD)/power_blocks/split/run.log \
	  || { echo "power-blocks: no figures in the split run"; exit 1; }

# Benches that CI does not run go through a configuration that adds them to
# poise_rf's, so that they get the same corner headers and cells. Recorded in
# doc/datasheet.md and doc/notes/retraining.md.
.PHONY: pin-capacitance setup-hold retrain power-corners
comma := ,
FIVE_CORNERS := tt,fs_cold,ss_cold,ff_cold,sf_hot
OUTSIDE_CI := $(BUILD)/outside_ci/poise_rf.toml
$(OUTSIDE_CI): Makefile
	mkdir -p $(@D)
	printf '%s\n' 'include = "signoff/poise_rf.toml"' 'name = "poise_rf_outside_ci"' \
	  '[[bench]]' 'name = "pin_capacitance"' 'deck = "benches/pin_capacitance.sp"' \
	  '[[bench]]' 'name = "controller_paths"' 'deck = "benches/controller_paths.sp"' \
	  '[[bench]]' 'name = "read_path"' 'deck = "model/read_path.sp"' \
	  'may_fail = ["data_cross", "flag_rise"]' > $@

# Input capacitance of every pin, by charge, on the blocks that it drives
PIN_CORNERS ?= tt,ss_cold,ff_cold
pin-capacitance: cells layout $(OUTSIDE_CI)
	signoff sim $(OUTSIDE_CI) pin_capacitance --corner $(PIN_CORNERS) -j 2 --out $(BUILD)/pin_capacitance
	tclsh scripts/pin_capacitance.tcl \
	  $(foreach corner,$(subst $(comma), ,$(PIN_CORNERS)),$(BUILD)/pin_capacitance/spec/pin_capacitance/$(corner))

# The controller's paths into the macro at every corner, as the pins' setup and hold
setup-hold: cells layout $(OUTSIDE_CI)
	signoff sim $(OUTSIDE_CI) controller_paths --corner $(FIVE_CORNERS) -j 2 --out $(BUILD)/setup_hold
	tclsh scripts/setup_hold.tcl \
	  $(foreach corner,$(subst $(comma), ,$(FIVE_CORNERS)),$(BUILD)/setup_hold/spec/controller_paths/$(corner))

# The read path at both ends of the temperature range, at each corner's
# process and supply, for a code trained at one end and read at the other
retrain: cells layout $(OUTSIDE_CI)
	signoff sim $(OUTSIDE_CI) read_path --corner $(FIVE_CORNERS) --at temp=-40,125 -j 2 --out $(BUILD)/retrain
	tclsh scripts/retrain.tcl $(BUILD)/retrain/spec/read_path $(subst $(comma), ,$(FIVE_CORNERS))

# The power bench at the corners that the power row leaves out. Each run
# needs 5.5 GB, so they run one at a time.
POWER_CORNERS ?= fs_cold,ss_cold,ff_cold,sf_hot
power-corners: all
	signoff sim signoff/poise_rf.toml power --corner $(POWER_CORNERS) -j 1 --out $(BUILD)/power_corners
	@for corner in $(subst $(comma), ,$(POWER_CORNERS)); do \
	  echo "$$corner:"; grep -E '^(train_done|power_[a-z]+) = ' $(BUILD)/power_corners/spec/power/$$corner/run.log \
	    || { echo "power-corners: no figures at $$corner"; exit 1; }; \
	done

# TESTS
test-scripts:
	tclsh tests/test_count_transistors.tcl
	tclsh tests/test_model_figures.tcl
	tclsh tests/test_wire_cap.tcl
	tclsh tests/test_power_blocks.tcl
	tclsh tests/test_corner_keys.tcl
	tclsh tests/test_pin_capacitance.tcl
	tclsh tests/test_setup_hold.tcl
	tclsh tests/test_retrain.tcl

# The whole-circuit runs need about 5.65 GB each, so poise_rf runs three at
# once to keep the peak under 19 GB. timing_core runs beside it on one core,
# whose runs hold 0.6 GB at most (doc/notes/run_costs.md).
test: all test-scripts cosim-test
	mkdir -p $(BUILD)
	signoff run signoff/timing_core.toml -j 1 > $(BUILD)/timing_core.log 2>&1 & core=$$!; \
	signoff run signoff/poise_rf.toml -j 3 || status=1; \
	wait $$core || status=1; \
	cat $(BUILD)/timing_core.log; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $${status:-0}

clean:
	rm -rf $(BUILD)

# CROSSINGS
# Corners that the ranges allow and CI leaves out, run once outside CI: the
# short benches at every crossing, then the macro at the slowest and the
# fastest of them.
CROSSINGS := ss_cold_rc_low,ff_hot_low_supply,fs_hot,sf_cold,ff_cold_rc_high
CROSSING_BENCHES := delay_line sense_offset sense_regen bias_start write_margin weak_cell
# The slowest crossing sets the access, the fastest the least T0.
MACRO_CROSSINGS ?= ss_cold_rc_low,ff_hot_low_supply
.PHONY: crossings crossings-macro
crossings: all
	signoff sim crossings/poise_rf.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j 4 \
	  --out $(BUILD)/crossings/blocks
	$(MAKE) crossings-macro
crossings-macro: all
	signoff sim crossings/poise_rf.toml macro --corner $(MACRO_CROSSINGS) --samples 0 -j 2 \
	  --out $(BUILD)/crossings/macro
