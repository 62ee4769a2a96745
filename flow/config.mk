export DESIGN_NAME = sequencer
export PLATFORM    = ihp-sg13g2

export PROJECT_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export VERILOG_FILES = $(PROJECT_FLOW_DIR)/../rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_FLOW_DIR)/constraint.sdc

# the flow drops SDC_FILE before the clock tree step, so the Tcl there reads this one
export SEQUENCER_SDC = $(SDC_FILE)

# corners from the kit
STDCELL_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES = $(STDCELL_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES = $(TYP_LIB_FILES)

# floorplan
# The stock grid's TopMetal straps need a core at least 54 um wide, which sets the utilisation;
# at 30% the grid step stops with PDN-0185.
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(PROJECT_FLOW_DIR)/make_tracks.tcl

# clock tree; the Liberty fanout limit of 8 binds the tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair after the tree, with the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# routing
export FASTROUTE_TCL = $(PROJECT_FLOW_DIR)/fastroute.tcl
# fillers without the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
