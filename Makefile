# sound-step build
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all netlist rtl test clean

all: netlist rtl

netlist: $(NETLISTS)

# One xschem at a time per cell; undo_type memory keeps parallel runs apart.
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/cells $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt $*"; rm -f $@; exit 1; }

clean:
	rm -rf build

rtl: build/rtl/ss_control.vvp

build/rtl/ss_control.vvp: rtl/ss_control.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

test: all
	$(PYTHON) -m pytest -q tests
