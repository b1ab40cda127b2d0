FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = picklock_ctrl
export DESIGN_NICKNAME = picklock_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SDC_FILE = $(FLOW_DIR)/picklock_ctrl.sdc

# CORNERS
# The kit's nearest views to the specification's ss (1.71 V, 125 C) and ff (1.89 V, -40 C).
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# SYNTHESIS
export ABC_AREA = 1

# FLOORPLAN AND PLACEMENT
# A free site on each side of every cell eases pin access on met1, which takes about a third
# off the flow's CPU time, most of it in the router.
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# REPAIR
# Timing is repaired once the tree is built, from the SDC sourced again so that the port budgets
# follow the tree. The flow has unset SDC_FILE by then, so the hook finds it under its own name.
export SKIP_CTS_REPAIR_TIMING = 1
export HOLD_SLACK_MARGIN = 0.1
export PICKLOCK_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(FLOW_DIR)/picklock_ctrl.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/picklock_ctrl.tcl

# ROUTING
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/picklock_ctrl.tcl
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/picklock_ctrl.tcl
