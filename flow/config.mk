# PopHit sequencer on sg13g2_stdcell, through the stock flow

export DESIGN_NAME = pophit_sequencer
export PLATFORM = ihp-sg13g2

PROJECT_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_FLOW)/../rtl/sequencer.sv
export SDC_FILE = $(PROJECT_FLOW)/constraint.sdc

# Corners
# Repair against both library corners, as the block is timed at both.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
# The platform's tracks miss the cell grid, which slows the router badly.
export MAKE_TRACKS = $(PROJECT_FLOW)/make_tracks.tcl

# Clock tree
# Liberty's fanout limit of 8 binds the tree too. The arguments are given in
# full to leave out dummy loads, which only add clock power and break the
# final report's worst-path image with a pin on no net.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load \
  -sink_clustering_size $(CTS_CLUSTER_SIZE) -distance_between_buffers $(CTS_BUF_DISTANCE)

# Route
export FASTROUTE_TCL = $(PROJECT_FLOW)/fastroute.tcl
# Plain fill only, because decap cells break M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
