# ORFS design configuration of the DQ slice logic

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export PLATFORM         = asap7
export DESIGN_NAME      = dq_ctrl_top
export DESIGN_NICKNAME  = dq_ctrl

# synthesise the logic, testbenches left out, with the built-in slang front end
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES    = $(sort $(wildcard $(FLOW_DIR)/../logic/*.sv))
export SDC_FILE         = $(FLOW_DIR)/dq_ctrl_top.sdc
# the flow unsets SDC_FILE before the post-tree script, which reads the file by this name
export DQ_CTRL_SDC      = $(FLOW_DIR)/dq_ctrl_top.sdc

# synthesise at the slow corner, then time and repair at both
export CORNER           = WC
export CORNERS          = slow fast
export SLOW_LIB_FILES   = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES   = $(BC_NLDM_LIB_FILES)

# floorplan
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.60

# Keep a free site each side of every cell. No cell then abuts another, and the routers'
# pin access takes seconds rather than minutes.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# repair hold with some room, and re-read the constraints once the tree is built
export HOLD_SLACK_MARGIN = 10
export SETUP_SLACK_MARGIN = 10
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL     = $(FLOW_DIR)/post_cts.tcl
export SKIP_LAST_GASP   = 1

# the detailed router's seed, the only one in the flow
export OR_SEED          = 1
