export DESIGN_NAME = trim_sar
export PLATFORM    = ihp-sg13g2

export FLOW_SOURCES := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(FLOW_SOURCES)/../rtl/trim_sar.sv
export SDC_FILE      = $(FLOW_SOURCES)/trim_sar.sdc
export ABC_AREA      = 1

# Yosys's own reader stops at the return of a function, so the design is read with slang.
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export MAKE_TRACKS = $(FLOW_SOURCES)/tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 binds the clock nets too, so leaves are clustered by 8 at most.
export CTS_CLUSTER_SIZE = 8
export CTS_CLUSTER_DIAMETER = 50
export CTS_BUF_DISTANCE = 100

# ROUTING AND FILL
export FASTROUTE_TCL = $(FLOW_SOURCES)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2  # the platform's decaps left out
export PRE_DETAIL_ROUTE_TCL = $(FLOW_SOURCES)/fill.tcl
export USE_FILL = 1

export NUM_CORES = 2
