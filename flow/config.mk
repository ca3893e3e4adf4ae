# ------------------------------------------------------------------------------
# config.mk   OpenROAD flow settings of the logic on ihp-sg13g2
# ------------------------------------------------------------------------------
FLOW_SOURCES := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# ==============================================================================
# Design
# ==============================================================================
export DESIGN_NAME        = munsspll_logic
export DESIGN_NICKNAME    = munsspll_logic
export PLATFORM           = ihp-sg13g2
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(FLOW_SOURCES)/../rtl/*.sv))
export SDC_FILE           = $(FLOW_SOURCES)/munsspll_logic.sdc

# ==============================================================================
# Corners
# ==============================================================================
# The stock flow repairs one corner unless both are loaded.
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.10

# ==============================================================================
# Floorplan and placement
# ==============================================================================
export CORE_UTILIZATION   = 50
export PLACE_DENSITY      = 0.65
export MAKE_TRACKS        = $(FLOW_SOURCES)/tracks.tcl

# ==============================================================================
# Clock tree
# ==============================================================================
# The Liberty fanout limit of 8 binds the clock nets too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ==============================================================================
# Routing and finish
# ==============================================================================
export FASTROUTE_TCL      = $(FLOW_SOURCES)/fastroute.tcl
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
export PRE_FINAL_REPORT_TCL  = $(FLOW_SOURCES)/activity.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_SOURCES)/corners.tcl
