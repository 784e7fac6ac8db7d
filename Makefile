# Soacol build and checks

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := soacol_pixel soacol_sink soacol_ota soacol_sc soacol_dac soacol_comp soacol_header
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONTROLLER := build/ctrl/soacol_ctrl.vvp build/ctrl/soacol_ctrl_cells.spice
CONFIG := signoff/soacol.toml

.PHONY: all netlists ctrl sim test pytest signoff pending clean

all: netlists ctrl

netlists: $(NETLISTS)

ctrl: $(CONTROLLER)

# Netlist a leaf cell; xschem needs its user folder even with an empty HOME
build/netlist/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o build/netlist $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist: $@ has no .subckt $*"; exit 1; }

# Compile the controller for d_cosim
build/ctrl/soacol_ctrl.vvp: rtl/soacol_ctrl.sv
	@mkdir -p build/ctrl
	iverilog -g2012 -o $@ $<

# Synthesise the controller to kit cells and write its transistor-level view
build/ctrl/soacol_ctrl_gates.json: rtl/soacol_ctrl.sv scripts/ctrl_synth.tcl
	@mkdir -p build/ctrl
	yosys -q -l build/ctrl/synth.log -c scripts/ctrl_synth.tcl

build/ctrl/soacol_ctrl_cells.spice: build/ctrl/soacol_ctrl_gates.json scripts/ctrl_spice.py
	$(PYTHON) scripts/ctrl_spice.py

# Run the column bench at the typical corner
sim: all
	signoff sim $(CONFIG) column --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"; cat signoff/pending

# The whole check: build, unit tests, sign-off, open items
test: all pytest
	@status=0; signoff run $(CONFIG) | tee build/signoff.log || status=$$?; \
	$(MAKE) --no-print-directory pending; \
	tail -n 1 build/signoff.log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	exit $$status

clean:
	rm -rf build
