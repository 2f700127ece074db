SEQ_FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = descurve_seq
export PLATFORM = ihp-sg13g2

# SOURCES
export VERILOG_FILES = $(SEQ_FLOW_DIR)../rtl/descurve_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SEQ_FLOW_DIR)descurve_seq.sdc
# SDC_FILE is unset at clock tree synthesis, where post_cts.tcl reads the SDC again
export SEQ_SDC_FILE = $(SDC_FILE)

# CORNERS
export CORNERS = slow fast

# FLOORPLAN
# The core's corner sits on the 0.48 um site and 3.78 um row grid. The power ring needs 16.5 um
# outside the core, and the platform's TopMetal2 straps a core at least 53.6 um high.
export DIE_AREA = 0 0 105.6 102.06
export CORE_AREA = 24 22.68 81.6 79.38
export MAKE_TRACKS = $(SEQ_FLOW_DIR)tracks.tcl

# CLOCK TREE AND REPAIR
# Liberty's fanout limit of 8 binds the tree's leaves too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQ_FLOW_DIR)post_cts.tcl

# ROUTING
export FASTROUTE_TCL = $(SEQ_FLOW_DIR)fastroute.tcl
# decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
