export DESIGN_NAME = trim_engine
export DESIGN_NICKNAME = trim_engine
export PLATFORM = ihp-sg13g2
export PROJECT_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))..)

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/trim_engine.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 75
export PLACE_DENSITY = 0.82

# CLOCK TREE
# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1
