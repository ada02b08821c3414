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

# xschem needs its own folder under HOME, and an empty HOME has none
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p $(BUILD)/xschem $(XSCHEM_HOME)/.xschem
	cd xschem && HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschemrc \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o ../$(BUILD)/xschem $*.sch >/dev/null
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

clean:
	rm -rf $(BUILD)
