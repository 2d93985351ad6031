FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export DESIGN_NAME = sar_controller
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/sar_controller.sv)
export SDC_FILE      = $(FLOW_DIR)/sar_controller.sdc

# both corners are repaired, not only the typical one
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
# The stock power ring needs a core of about 100 um and 20 um between core and die.
export DIE_AREA  = 0 0 180 180
export CORE_AREA = 20 20 160 160
export PLACE_DENSITY = 0.6

# timing repair
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# clock tree
# Liberty limits every cell to a fanout of 8, the tree's buffers included. A buffer
# distance of 60 um gives the tree an inner level, so its root drives fewer than 8.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 60

# routing
# The platform's tracks are off the cells' pin grid, which slows the router.
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells break rule M1.b in the kit's DRC deck, so only fill cells are placed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
