# sound-step build
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all deps netlist rtl layout flow test convert window reference reference-finer crossed mim-sensitivity clean

all: netlist rtl layout

deps: build/deps.stamp

build/deps.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

netlist: $(NETLISTS)

# One xschem at a time per cell; undo_type memory keeps parallel runs apart.
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/cells $<
	@grep -q '^\.subckt $* ' $@ && grep -q '^\.ends' $@ || { echo "netlist of $* is not a whole .subckt $*"; rm -f $@; exit 1; }

# Magic draws the OTA from its script; a script error leaves no GDS behind.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/ss_ota.gds

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1 || { tail -5 build/layout/$*.log; exit 1; }
	@test -s $@ || { grep -i error build/layout/$*.log; echo "no GDS for $*"; exit 1; }
	@tail -1 build/layout/$*.log

# stock OpenROAD flow of ss_control into build/flow, then its picture (about 7 minutes)
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
flow:
	rm -rf build/flow
	bash flow/run.sh build/flow
	$(KLAYOUT_PYTHON) doc/plots/ss_control_layout_plot.py

clean:
	rm -rf build

rtl: build/rtl/ss_control.vvp

build/rtl/ss_control.vvp: rtl/ss_control.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

test: deps all
	$(PYTHON) -m pytest -q tests

# one transistor conversion at each of +0.9 and -0.9 of full scale, typical corner
convert: deps all
	signoff sim signoff/sound_step.toml convert --corner tt

# the first 8 cycles at +0.9 of full scale with fast and with tight step control, at each corner
window: deps all
	for corner in tt slow_cold fast_hot; do signoff sim signoff/reference/sound_step_reference.toml window --corner $$corner || exit 1; done

# whole conversions at +-0.9 and +-0.6 of full scale with the fast and the tight step control,
# eight ngspice processes at a time, one corner after another (about two hours on 8 cores)
reference: deps all
	for corner in tt slow_cold fast_hot; do signoff sim signoff/reference/sound_step_reference.toml reference --corner $$corner --out build/reference/$$corner || exit 1; done

# the tight conversion at +0.9 of full scale against one with a 2 ns step ceiling, fast_hot
reference-finer: deps all
	signoff sim signoff/reference/sound_step_reference.toml finer --corner fast_hot --out build/reference/finer

# model_dnl and the seam at tt with the reference library's MIM mismatch card of 2.8 %·µm beside the kit's own,
# about 10 minutes on one core
MIM_OUT ?= build/mim-sensitivity
mim-sensitivity: deps all
	signoff sim signoff/reference/mim_sensitivity.toml mim_sensitivity --corner tt --out $(MIM_OUT)

# each block's short testbenches at the four crossed corners, outside CI
CROSSED_BENCHES := bias_startup ladder phase_gen switch_ron strongarm sar_comp ota_dc ota_loop ota_residue ota_cm ota_reset ota_cm_start ota_swap
CROSSED_CORNERS := ff_hot_low ss_cold_high ss_passive_low ff_passive_high
crossed: deps all
	status=0; for bench in $(CROSSED_BENCHES); do for corner in $(CROSSED_CORNERS); do \
	  signoff sim corners/crossed.toml $$bench --corner $$corner --out build/crossed/$$bench-$$corner || status=1; \
	done; done; exit $$status
