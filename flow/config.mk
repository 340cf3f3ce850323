# Sequencer flow configuration

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

# Design
export DESIGN_NAME = tidbuf_seq
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(PROJECT_DIR)/rtl/tidbuf_seq.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Two cores, because the flow takes every core otherwise
export NUM_CORES ?= 2

# Floorplan and placement
export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.5

# Slow and fast timing corners
# The flow repairs hold without the 5% derate of sign-off timing, and with the
# platform's older Liberty, so it is given a quarter of a nanosecond to spare.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.25

# Clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
