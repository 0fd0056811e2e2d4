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

# Synthesis
# The platform's adder map turns every sum into a ripple of full-adder cells,
# which misses the half-cycle paths, so the adders are left to ABC. ABC maps
# against the typical library, so its target (in ps) is set well below the
# half cycle.
export ADDER_MAP_FILE =
export ABC_CLOCK_PERIOD_IN_PS = 2000

# ABC only sees its longest path, and relaxes every shorter one toward it,
# which turns adders into ripples. The half-cycle datapaths are therefore
# kept as blocks of their own, each mapped against its own longest path.
# The slang front end names each module after its instance.
export SYNTH_KEEP_MODULES = mayro_error$$mayro_logic.decode.error_datapath \
  mayro_range_check$$mayro_logic.decode.range_check \
  mayro_fine_sum$$mayro_logic.filter.fine_sum

# These cells are slow for their size at the slow corner, where the
# half-cycle paths are timed, and synthesis picks them from the typical
# library.
export DONT_USE_CELLS += sky130_fd_sc_hd__mux4_1 sky130_fd_sc_hd__mux4_2 \
  sky130_fd_sc_hd__mux4_4 sky130_fd_sc_hd__or4_1 sky130_fd_sc_hd__or4_2 \
  sky130_fd_sc_hd__or4_4 sky130_fd_sc_hd__or4b_1 sky130_fd_sc_hd__or4b_2 \
  sky130_fd_sc_hd__or4b_4 sky130_fd_sc_hd__or4bb_1 sky130_fd_sc_hd__or4bb_2 \
  sky130_fd_sc_hd__or4bb_4 sky130_fd_sc_hd__a2111oi_0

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
# Routed wires cost the half-cycle paths up to 0.8 ns against the placement
# estimate that the post-tree repair sees, so that repair aims well above zero.
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.6

# Port delays count from the built tree, so timing is repaired after the
# SDC has been read again with the tree in place.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Routing
# The repair after global routing gained nothing here and costs minutes.
export SKIP_INCREMENTAL_REPAIR = 1

export NUM_CORES = 1
