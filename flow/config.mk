# lr_control on ihp-sg13g2

export PROJECT_ROOT
export DESIGN_NAME = lr_control
export DESIGN_NICKNAME = lr_control
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/lr_control.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/lr_control.sdc

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export PRE_CTS_TCL = $(PROJECT_ROOT)/flow/lr_control_derate.tcl
export PRE_GLOBAL_ROUTE_TCL = $(PROJECT_ROOT)/flow/lr_control_derate.tcl
export PRE_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/lr_control_derate.tcl

# floorplan
export CORE_UTILIZATION = 60
export PLACE_DENSITY = 0.72
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/make_tracks.tcl

# clock tree
# The kit's fanout limit of 8 binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# fill
# Fillers go in before detailed routing, so the router sees them, and decap cells are left out.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(PROJECT_ROOT)/flow/fillers.tcl
export USE_FILL = 1
