# wasabi-pierce build
SHELL := /bin/bash
CELLS := xo_core gm_dac bias_gen peak_detector hyst_comparator clock_squarer
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

.PHONY: all cells rtl layout deps test signoff whole wiring rm-search crossings esr-sweep pushing plots clean logic flow layout-plots

all: cells rtl layout

# Leaves are drawn in xschem and netlisted here, and the top gets a probe on the DAC's output for plain decks
cells: $(CELLS:%=build/cells/%.spice) build/cells/xo_analog.spice build/spice/xo_analog_probed.spice

build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(CURDIR)/build/cells -N $*.spice $< > build/cells/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit for $*"; cat build/cells/$*.log; exit 1; }

# The top cell's LVS netlist: the level above without its wires, with the leaves it places
build/cells/xo_analog.spice: spice/xo_analog.spice $(CELLS:%=build/cells/%.spice)
	@mkdir -p build/cells
	cat $(CELLS:%=build/cells/%.spice) > $@
	sed -e '/^\*/d' -e '/^Xwiring /,/^+ xo_analog_wiring/d' $< >> $@
	@grep -q '^\.subckt xo_analog ' $@ && ! grep -q xo_analog_wiring $@ || { echo "xo_analog's LVS netlist kept its wiring"; exit 1; }

build/spice/xo_analog_probed.spice: spice/xo_analog.spice benches/noise.py
	@mkdir -p build/spice
	$(PYTHON) -m benches.noise $< $@

rtl: build/rtl/xo_cal_fsm.vvp

build/rtl/xo_cal_fsm.vvp: rtl/xo_cal_fsm.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s xo_cal_fsm -o $@ $<

# Drawn leaves: Magic places the kit's devices and draws the wires
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

DRAWN := $(filter-out draw,$(basename $(notdir $(wildcard layout/*.tcl))))

layout: $(DRAWN:%=build/layout/%.gds)

# The top cell reads every leaf's GDS
build/layout/xo_analog.gds: $(CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1
	@test -s $@ || { echo "Magic wrote no GDS for $*"; cat build/layout/$*.log; exit 1; }

# The top cell's wires between the leaves, rewritten into spice/ from the extracted top cell and leaves
wiring: cells layout
	signoff extract signoff/wasabi_pierce.toml $(CELLS)
	signoff extract signoff/xo_analog.toml xo_analog
	$(PYTHON) layout/wiring.py

# Python packages that the benches and tests import
deps: build/.deps

build/.deps:
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check pytest numpy matplotlib cocotb
	@touch $@

test: deps cells rtl layout
	$(PYTHON) -m pytest -q tests

signoff: deps cells rtl layout
	signoff run signoff/wasabi_pierce.toml

# Main job: the whole circuit on transistors at typical, FSM holding the settled code
whole: deps cells rtl layout
	signoff sim signoff/wasabi_pierce.toml whole --corner tt --samples 0
	cp build/signoff/wasabi_pierce.sim.whole/spec/whole/tt/whole.png doc/whole_tt.png

# FSM bench against its reference model, and the reset test
logic: deps
	$(PYTHON) -m benches.logic

# FSM through the stock OpenROAD flow: routing violations and slack at slow and fast
flow:
	$(PYTHON) -m benches.flow

clean:
	rm -rf build

# Series-loss search at typical, outside CI: Rm at which the envelope stops growing
rm-search: deps cells layout
	signoff extract signoff/wasabi_pierce.toml xo_core gm_dac
	$(PYTHON) -m benches.rm_search

# Calibration at the crossings that no corner covers, outside CI
crossings: deps cells rtl layout
	signoff extract signoff/wasabi_pierce.toml xo_core gm_dac
	set -o pipefail; $(PYTHON) -m benches.crossing | tee build/crossings.txt

# Calibration on the model at every corner for R1 = 5, 10 and 20 ohm, outside CI
esr-sweep: deps cells rtl layout
	signoff extract signoff/wasabi_pierce.toml xo_core gm_dac
	set -o pipefail; $(PYTHON) -m benches.esr_sweep | tee build/esr_sweep.txt

# The whole circuit at tt and 27 C at 1.62, 1.8 and 1.98 V, and with IBIAS 2% either side of 1 uA, outside CI
pushing: deps cells rtl layout
	signoff extract signoff/wasabi_pierce.toml xo_core gm_dac
	$(PYTHON) -m benches.pushing

# The datasheet's plots, drawn from a finished sign-off run of the macro
RUN ?= build/signoff/wasabi_pierce
plots: deps
	$(PYTHON) -m benches.plots $(RUN)

# The datasheet's layout pictures (doc/*_layout.png), drawn by KLayout with the kit's layer colours
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
layout-plots: layout
	for cell in $(DRAWN); do \
	  $(KLAYOUT_PYTHON) layout/snapshot.py build/layout/$$cell.gds doc/$${cell}_layout.png $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp || exit 1; \
	done
