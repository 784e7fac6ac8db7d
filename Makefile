# Soacol build and checks

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
# Keep the Python packages in an environment of the checkout, because a stock machine's system
# Python has none of them and refuses pip. Every recipe, and every post step and script that signoff
# starts, finds its python3 first on PATH.
VENV := build/venv
HOST_PYTHON := $(or $(shell command -v python3),python3)
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PYTHON := $(CURDIR)/$(VENV)/bin/python3
export PYTHON_EXE := $(CURDIR)/$(VENV)/bin/python3
PYTHON_PACKAGES := pytest numpy klayout pyyaml
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := soacol_pixel soacol_sink soacol_ota soacol_sc soacol_dac soacol_comp soacol_header
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONTROLLER := build/ctrl/soacol_ctrl.vvp build/ctrl/soacol_ctrl_cells.spice
CONFIGS := signoff/soacol.toml signoff/soacol_core.toml
DRAWN := soacol_ota soacol_sc soacol_dac
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all netlists layouts ctrl sim test pytest check-layout signoff pending crossings clean model-transfer model-trim flow datasheet-plots

all: $(VENV)/.installed netlists layouts ctrl

# Make the environment once; the stamp is written only after every package is in
$(VENV)/.installed:
	$(HOST_PYTHON) -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install -q $(PYTHON_PACKAGES)
	touch $@

# The plots alone need matplotlib, so CI does not install it
$(VENV)/.plots: $(VENV)/.installed
	$(VENV)/bin/python3 -m pip install -q matplotlib
	touch $@

netlists: $(NETLISTS)

layouts: $(LAYOUTS)

ctrl: $(CONTROLLER)

# Netlist a leaf cell; xschem needs its user folder even with an empty HOME
build/netlist/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist: $@ has no .subckt $*"; exit 1; }

# Draw a core cell with Magic's device generators; the script writes CELL.gds into build/layout
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) > $*.magic.log 2>&1 < /dev/null
	@test -s $@ || { echo "layout: $@ was not written, see build/layout/$*.magic.log"; exit 1; }

# Compile the controller for d_cosim
build/ctrl/soacol_ctrl.vvp: rtl/soacol_ctrl.sv rtl/soacol_ctrl_cosim.sv
	@mkdir -p build/ctrl
	iverilog -g2012 -s soacol_ctrl_cosim -o $@ $^

# Synthesise the controller to kit cells and write its transistor-level view
build/ctrl/soacol_ctrl_gates.json: rtl/soacol_ctrl.sv scripts/ctrl_synth.tcl
	@mkdir -p build/ctrl
	yosys -q -l build/ctrl/synth.log -c scripts/ctrl_synth.tcl

build/ctrl/soacol_ctrl_cells.spice: build/ctrl/soacol_ctrl_gates.json scripts/ctrl_spice.py | $(VENV)/.installed
	$(PYTHON) scripts/ctrl_spice.py

# Run the column bench at the typical corner
sim: all
	signoff sim signoff/soacol.toml column --corner tt

pytest: $(VENV)/.installed
	$(PYTHON) -m pytest -q tests

# Measure LU.b and the wide-metal spacing on the drawn cells
check-layout: layouts $(VENV)/.installed
	$(PYTHON_EXE) scripts/check_rules.py $(LAYOUTS)

signoff: all
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

pending:
	@echo "signoff/pending:"; cat signoff/pending

# The whole check: build, unit tests, layout rules, sign-off of each configuration, open items
# Run the drawn core's configuration beside the column's, whose mismatch benches take most of the
# time, and print its log once both have ended. Each keeps its own folder under build/signoff.
test: all pytest check-layout
	@echo "signoff: signoff/soacol_core.toml runs beside signoff/soacol.toml, its log follows at the end"; \
	signoff run signoff/soacol_core.toml > build/signoff_soacol_core.log 2>&1 & core=$$!; \
	signoff run signoff/soacol.toml | tee build/signoff_soacol.log; \
	wait $$core; \
	cat build/signoff_soacol_core.log; \
	status=0; for name in soacol soacol_core; do \
	  tail -n 1 build/signoff_$$name.log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || { echo "signoff: $$name did not pass"; status=1; }; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

clean:
	rm -rf build

# Run each block's shortest bench at the crossings of the ranges, outside CI
crossings: all
	$(PYTHON) scripts/crossings.py

# Place and route the controller with the stock flow, then time it at slow and fast
flow: $(VENV)/.installed
	$(PYTHON) flow/run.py

# Record the model's transfer and its trim over 1,000 columns, from a model bench run at tt, outside CI
model-transfer: all
	$(PYTHON) scripts/model_records.py transfer

model-trim: all
	$(PYTHON) scripts/model_records.py trim

# Simulate afresh and draw the datasheet's plots into doc/, outside CI
datasheet-plots: all $(VENV)/.plots
	$(PYTHON) scripts/datasheet_plots.py
