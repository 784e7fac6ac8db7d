# Soacol build and checks

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON ?= python3
PYTHON_EXE ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := soacol_pixel soacol_sink soacol_ota soacol_sc soacol_dac soacol_comp soacol_header
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONTROLLER := build/ctrl/soacol_ctrl.vvp build/ctrl/soacol_ctrl_cells.spice
CONFIGS := signoff/soacol.toml signoff/soacol_core.toml
DRAWN := soacol_ota soacol_sc soacol_dac
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all netlists layouts ctrl sim test pytest check-layout signoff pending crossings clean model-transfer model-trim flow datasheet-plots

all: netlists layouts ctrl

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

build/ctrl/soacol_ctrl_cells.spice: build/ctrl/soacol_ctrl_gates.json scripts/ctrl_spice.py
	$(PYTHON) scripts/ctrl_spice.py

# Run the column bench at the typical corner
sim: all
	signoff sim signoff/soacol.toml column --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

# Measure LU.b and the wide-metal spacing on the drawn cells
check-layout: layouts
	$(PYTHON_EXE) scripts/check_rules.py $(LAYOUTS)

signoff: all
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

pending:
	@echo "signoff/pending:"; cat signoff/pending

# The whole check: build, unit tests, layout rules, sign-off of each configuration, open items
test: all pytest check-layout
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config | tee build/signoff_$$name.log || status=$$?; \
	  tail -n 1 build/signoff_$$name.log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

clean:
	rm -rf build

# Run each block's shortest bench at the crossings of the ranges, outside CI
crossings: all
	$(PYTHON) scripts/crossings.py

# Place and route the controller with the stock flow, then time it at slow and fast
flow:
	$(PYTHON) flow/run.py

# Record the model's transfer and its trim over 1,000 columns, from a model bench run at tt, outside CI
model-transfer: all
	$(PYTHON) scripts/model_records.py transfer

model-trim: all
	$(PYTHON) scripts/model_records.py trim

# Simulate afresh and draw the datasheet's plots into doc/, outside CI
datasheet-plots: all
	$(PYTHON) scripts/datasheet_plots.py
