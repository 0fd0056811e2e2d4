# mayro_logic on sky130hd, for the stock OpenROAD flow

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
MAYRO_ROOT := $(abspath $(FLOW_DIR)/..)
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = mayro_logic
export DESIGN_NICKNAME = mayro_logic
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(MAYRO_ROOT)/rtl/*.sv))
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# ORFS unsets SDC_FILE before the clock tree, so the post-tree script reads this one
export MAYRO_SDC = $(FLOW_DIR)/constraint.sdc

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and placement
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# Timing repair
# A little hold margin covers the difference between the flow's two-corner
# repair and a check of each corner alone.
export HOLD_SLACK_MARGIN = 0.1

# Port delays count from the built tree, so timing is repaired after the
# SDC has been read again with the tree in place.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Routing
# The repair after global routing gained nothing here and costs minutes.
export SKIP_INCREMENTAL_REPAIR = 1

export NUM_CORES = 1
