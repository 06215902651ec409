export DESIGN_NAME     = cal_ctrl
export DESIGN_NICKNAME = cal_ctrl
export PLATFORM        = ihp-sg13g2

CAL_CTRL_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export VERILOG_FILES      = $(CAL_CTRL_FLOW)/../rtl/cal_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(CAL_CTRL_FLOW)/cal_ctrl.sdc
export CAL_CTRL_SDC       = $(CAL_CTRL_FLOW)/cal_ctrl.sdc

# One thread: eight took 2.7 times the CPU time for the same figures.
export NUM_CORES = 1

# CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(CAL_CTRL_FLOW)/tracks.tcl

# CLOCK TREE
# Liberty limits every fanout to 8, the tree's leaves and root too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Port budgets count from the tree's mean arrival, which exists only once the tree is built,
# so timing is repaired after the SDC is read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(CAL_CTRL_FLOW)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1

# ROUTE
export FASTROUTE_TCL = $(CAL_CTRL_FLOW)/fastroute.tcl

# Decap cells put in after routing break its rules, so the last fill holds none.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
