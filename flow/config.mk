export DESIGN_NAME = decimator
export DESIGN_NICKNAME = decimator
export PLATFORM = ihp-sg13g2

DECIMATOR_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
DECIMATOR_ROOT := $(abspath $(DECIMATOR_FLOW)/..)

export VERILOG_FILES = $(DECIMATOR_ROOT)/rtl/decimator.sv
export SDC_FILE = $(DECIMATOR_FLOW)/constraint.sdc
export DECIMATOR_SDC = $(DECIMATOR_FLOW)/constraint.sdc

# CORNERS
# The stock flow repairs only one corner unless both are listed.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.65
export MAKE_TRACKS = $(DECIMATOR_FLOW)/make_tracks.tcl

# CLOCK TREE
# Liberty limits every net to a fanout of 8, the clock included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# REPAIR
# Timing repair after the tree is run from POST_CTS_TCL, once the SDC has been read
# again with the tree built, so the port delays count from the mean clock arrival.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DECIMATOR_FLOW)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# ROUTING
export FASTROUTE_TCL = $(DECIMATOR_FLOW)/fastroute.tcl

# FILL
# Decap cells are left out of the fill list.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
