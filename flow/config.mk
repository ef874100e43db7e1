flow_dir := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
project_dir := $(abspath $(flow_dir)/..)

export DESIGN_NAME = agr_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(project_dir)/rtl/agr_logic.sv
export SDC_FILE = $(flow_dir)/agr_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# repair and report at both Liberty corners (the platform's lists)
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# The platform's TopMetal stripes, not the few cells, set the core size.
export DIE_AREA = 0 0 120 120
export CORE_AREA = 17.76 18.9 102.24 102.06
export PLACE_DENSITY = 0.6

# The platform's tracks miss the cell grid. These follow the site width
# and the Metal1 pitch, and routing ran faster with them and a layer
# adjustment of 0.3 in place of the platform's 0.05.
export MAKE_TRACKS = $(flow_dir)/make_tracks.tcl
export FASTROUTE_TCL = $(flow_dir)/fastroute.tcl

# Liberty's fanout limit of 8 applies to the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# router bound by iterations
export DETAILED_ROUTE_END_ITERATION = 20
