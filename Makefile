# satcol build: schematics to SPICE, logic for d_cosim, tests and the main run

SHELL := /bin/bash
BUILD := build
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,$(BUILD)/xschem/%.spice,$(SCHEMATICS))
RTL := $(wildcard rtl/*.sv)
LAYOUTS := $(patsubst layout/%.tcl,$(BUILD)/layout/%.gds,$(wildcard layout/*.tcl))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEM_HOME := $(abspath $(BUILD)/home)

.PHONY: all netlists logic layout routed sim test crossings full-exposure drift miss-rates supply-routed clean

all: netlists logic layout

netlists: $(NETLISTS)

# LOGIC FOR D_COSIM
# The short build keeps the startup bench within its tick budget: 30 exposure ticks instead of 10,000.
logic: $(BUILD)/rtl/satcol_cosim $(BUILD)/rtl/satcol_short

$(BUILD)/rtl/satcol_cosim: $(RTL)
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $@ rtl/satcol_cosim.sv rtl/satcol_ctrl.sv

$(BUILD)/rtl/satcol_short: $(RTL)
	@mkdir -p $(BUILD)/rtl
	iverilog -g2012 -P satcol_cosim.EXPOSURE=30 -o $@ rtl/satcol_cosim.sv rtl/satcol_ctrl.sv

# LAYOUT
# Each script draws one block and writes its .mag and GDS into the folder it is run from.
layout: $(LAYOUTS)

$(BUILD)/layout/%.gds: layout/%.tcl
	@mkdir -p $(BUILD)/layout
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) </dev/null >$*.log 2>&1 \
	  || { tail -n 20 $*.log; exit 1; }
	@test -s $@ || { echo "layout of $* wrote no GDS"; tail -n 20 $(BUILD)/layout/$*.log; exit 1; }

# ROUTED LOGIC
# The logic through the kit's OpenROAD flow, and its routed netlist as kit cells for the supply bench.
FLOW_WORK := $(BUILD)/flow/work

routed: $(BUILD)/flow/satcol_ctrl.spice

$(BUILD)/flow/satcol_ctrl.spice: rtl/satcol_ctrl.sv $(wildcard flow/*)
	rm -rf $(FLOW_WORK)
	tclsh flow/run.tcl $(FLOW_WORK)
	tclsh flow/spice.tcl $(FLOW_WORK) $@

# TESTS
test: all
	tclsh tests/all.tcl

# MAIN RUN
# The startup bench at tt, with its figures and a plot of the calibration.
sim: all
	signoff sim signoff/satcol.toml startup --corner tt
	tclsh scripts/plot_calibration.tcl build/signoff/satcol.sim.startup/spec/startup/tt build/plots/calibration.png
	cp build/plots/calibration.png doc/calibration.png

# CROSSINGS
# Each block's shortest bench and one startup run at the range crossings that the corners miss,
# recorded in doc/crossings.rst. Too long for CI.
CROSSINGS := ss_cold,ff_low,ss_cold_rc_low,ff_hot_rc_high
CROSSING_BENCHES := pixel pixel_release pixel_switch pixel_hold amp_cmfb logic_phase stability comparator trim_dac

crossings: all
	signoff sim signoff/crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 \
	  --out build/crossings/blocks
	signoff sim signoff/crossings/crossings.toml startup --corner $(CROSSINGS) --samples 0 \
	  --out build/crossings/startup

# FULL EXPOSURE
# The whole column with the default 1 ms exposure at tt, ss_cold and ff_hot: the calibration's dark
# read held over a whole line, then one read, lit at 1 nA (dark at ff_hot). Each run covers about
# 10,240 ticks, about 1.5 hours of one core, too long for CI.
full-exposure: all
	signoff sim signoff/full_exposure/full_exposure.toml full_exposure --corner tt,ss_cold,ff_hot \
	  --samples 0 -j 3 --out build/full_exposure

# TRIM DRIFT
# Eight samples calibrated on the model at -40 C and read at each temperature on that
# temperature's transistor transfer (tt, 1.8 V). Results in the datasheet.
DRIFT_TEMPERATURES := -40,-10,27,65,105

drift: all
	signoff sim signoff/satcol.toml trim --corner tt --at temp=$(DRIFT_TEMPERATURES) --samples 8 -j 4 \
	  --out build/drift
	tclsh scripts/drift.tcl build/drift/spec/trim | tee build/drift/drift.txt

# MISS RATES
# The trim bench with 1000 calibrations a sample on the model at every corner, for the datasheet's
# miss rates. CI's trim bench takes each sample's first calibration only.
miss-rates: all
	signoff sim signoff/miss_rates/miss_rates.toml miss_rates --corner tt,ss_cold,ss_hot,ff_hot \
	  --samples 30 -j 4 --out build/miss_rates
	tclsh scripts/miss_rates.tcl build/miss_rates/spec/miss_rates | tee build/miss_rates/miss_rates.txt

# SUPPLY WITH THE ROUTED LOGIC
# The whole column at tt with the routed logic in kit cells at chgtol 1e-15, about two hours of one
# core a run, too long for CI.
supply-routed: all routed
	signoff sim signoff/supply_routed/supply_routed.toml supply_routed --corner tt --out build/supply_routed

# xschem needs its own folder under HOME, and an empty HOME has none
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(BUILD)/xschem $(XSCHEM_HOME)/.xschem
	cd xschem && HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschemrc \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o ../$(BUILD)/xschem $*.sch >/dev/null
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

clean:
	rm -rf $(BUILD)
