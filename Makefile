# wasabi-pierce build
SHELL := /bin/bash
CELLS := xo_core gm_dac bias_gen peak_detector hyst_comparator clock_squarer
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

.PHONY: all cells schematics rtl test signoff whole rm-search clean

all: cells rtl

# Schematics are typed out from the device lists, then netlisted by xschem
schematics: $(CELLS:%=cells/%.sch)

cells/%.sch: cells/src/%.cell cells/draw_schematic.py
	$(PYTHON) cells/draw_schematic.py $<

cells: $(CELLS:%=build/cells/%.spice)

build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/build/cells -N $*.spice $< > build/cells/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; cat build/cells/$*.log; exit 1; }

rtl: build/rtl/xo_cal_fsm.vvp

build/rtl/xo_cal_fsm.vvp: rtl/xo_cal_fsm.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s xo_cal_fsm -o $@ $<

test: cells rtl
	$(PYTHON) -m pytest -q tests

signoff: cells rtl
	signoff run signoff/wasabi_pierce.toml

clean:
	rm -rf build
