# alsring calibration logic on sky130hd
FLOW_DIR     := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)
CELL_LIB     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = alsring_logic
export DESIGN_NICKNAME = alsring_logic
export PLATFORM        = sky130hd

# sources
export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SDC_FILE           = $(FLOW_DIR)/alsring_logic.sdc

# The flow unsets SDC_FILE before its hooks run, so they read the constraints under our own name.
export ALSRING_SDC = $(FLOW_DIR)/alsring_logic.sdc

# synthesis
export SYNTH_ARGS = -noabc

# The kit has no slow view at 1.71 V and 105 C. We time against ss at 1.60 V and 100 C, whose
# 110 mV below the supply's floor outweighs the missing 5 C. The fast view at 1.95 V and -40 C
# lies beyond the 1.89 V and -20 C corner.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(CELL_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55

# timing repair after the tree, with the port budgets taken again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1
export TNS_END_PERCENT        = 100

# routing
export OR_SEED = 7
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/pre_grt.tcl
