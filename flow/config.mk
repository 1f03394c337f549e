export DESIGN_NAME = search
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/search.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# liberty corners
# the slow view is the lowest supply given (1.28 V, 30 mV above the rail's floor) at
# -40 C, because at 1.4 V these cells are already slower cold than hot. the fast view
# is the fastest given (1.65 V, 100 C), beyond the rail's 1.5 V and 85 C, so it bounds hold.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_100C_1v65.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45
export PLACE_DENSITY = 0.5

export NUM_CORES = 2
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/slack.tcl
