# ldo_seq on IHP SG13G2

export FLOW_PROJECT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
FLOW_INPUTS := $(FLOW_PROJECT)/flow
PDK_ROOT ?= /opt/pdk
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = ldo_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_PROJECT)/rtl/ldo_seq.sv
export SDC_FILE = $(FLOW_INPUTS)/ldo_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# Time with the kit's Liberty, the same views that the final corner timing reads
export LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS = slow fast

# Floorplan
# The power ring needs a core of 100 um and 20 um around it.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.65
export MAKE_TRACKS = $(FLOW_INPUTS)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_INPUTS)/fastroute.tcl

# Clock tree
# Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Route and finish
# Leave decap cells out of the fill, which goes in after detailed routing:
# their Metal1 inside the cell could meet routed wires.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export DETAILED_ROUTE_END_ITERATION = 20
