FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME = sinc2_decimator
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/sinc2_decimator.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/sinc2_decimator.sdc

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.65
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# CLOCK TREE
# Liberty caps fanout at 8, clock nets included. Clusters of 8 keep the leaves within it, and a
# buffer every 50 um splits the root: at 100 um it drove all 16 leaf buffers on this small die.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# The kit's decap cells, put in as filler after detailed routing, are not clean; fill with plain cells only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 1
