# Controller flow settings for ihp-sg13g2

SOACOL_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
SOACOL_ROOT := $(patsubst %/,%,$(dir $(SOACOL_FLOW)))
PDK_ROOT ?= /opt/pdk
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# Design
export DESIGN_NAME = soacol_ctrl
export DESIGN_NICKNAME = soacol_ctrl
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(SOACOL_ROOT)/rtl/soacol_ctrl.sv
export SDC_FILE = $(SOACOL_FLOW)/soacol_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# Keep the hand-written state encoding, as scripts/ctrl_synth.tcl does, so the unused
# state pattern still decodes the way the RTL intends.
export SYNTH_ARGS = -nofsm

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# Match the register cell of the project's own gate netlist
export DONT_USE_CELLS += sg13g2_dfrbpq_1 sg13g2_dfrbpq_2

# Floorplan
# Widen the platform's 17.5 um margin so that the supply ring's via stacks keep clear of
# the Metal3 pins on the die edge, which the detailed router otherwise has to fix slowly.
export CORE_MARGIN = 20
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(SOACOL_FLOW)/make_tracks.tcl

# Clock tree
# Liberty limits fanout to 8, which binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair
export HOLD_SLACK_MARGIN = 0.1

# Routing
export FASTROUTE_TCL = $(SOACOL_FLOW)/fastroute.tcl
export DETAILED_ROUTE_END_ITERATION = 64

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
