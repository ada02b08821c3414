# satcol build: schematics to SPICE, logic for d_cosim, tests and the main run

SHELL := /bin/bash
BUILD := build
SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,$(BUILD)/xschem/%.spice,$(SCHEMATICS))
RTL := $(wildcard rtl/*.sv)
XSCHEM_HOME := $(abspath $(BUILD)/home)

.PHONY: all netlists logic sim test clean

all: netlists logic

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

# TESTS
test: all
	tclsh tests/all.tcl

# MAIN RUN
# The startup bench at tt, with its figures and a plot of the calibration.
sim: all
	signoff sim signoff/satcol.toml startup --corner tt
	tclsh scripts/plot_calibration.tcl build/signoff/satcol.sim.startup/spec/startup/tt build/plots/calibration.png
	cp build/plots/calibration.png doc/calibration.png

# xschem needs its own folder under HOME, and an empty HOME has none
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(BUILD)/xschem $(XSCHEM_HOME)/.xschem
	cd xschem && HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschemrc \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o ../$(BUILD)/xschem $*.sch >/dev/null
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

clean:
	rm -rf $(BUILD)
