export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = ihp-sg13g2

# SEQUENCER_ROOT is the project's root, set by flow/sequencer_flow.tcl
export VERILOG_FILES = $(SEQUENCER_ROOT)/rtl/sequencer.sv
export SDC_FILE = $(SEQUENCER_ROOT)/flow/sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
export DIE_AREA = 0 0 100 100
export CORE_AREA = 18 18 82 82
export PLACE_DENSITY = 0.5
export MAKE_TRACKS = $(SEQUENCER_ROOT)/flow/tracks.tcl

# CORNERS
# The stock flow repairs a single corner unless both are named.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.5

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export FASTROUTE_TCL = $(SEQUENCER_ROOT)/flow/fastroute.tcl

# FILL
# Decap cells leak in power-down, so the rows are filled with plain fill cells only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(SEQUENCER_ROOT)/flow/fill.tcl
# USE_FILL adds the stock floating metal fill for density, which has no devices.
export USE_FILL = 1
