# ----------------------------------------------------------------------------
# config.mk   ORFS design settings of the calibration logic
# ----------------------------------------------------------------------------
FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

# ---- design ----------------------------------------------------------------
export DESIGN_NAME     = dhv_cal
export DESIGN_NICKNAME = dhv_cal
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(abspath $(FLOW_DIR)../rtl/dhv_cal.sv)
export SDC_FILE           = $(FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ---- corners ---------------------------------------------------------------
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1

# ---- floorplan -------------------------------------------------------------
# The core ring on TopMetal1 and TopMetal2 takes the platform's 17.5 um margin.
export DIE_AREA      = 0 0 110 110
export CORE_AREA     = 17.5 17.5 92.5 92.5
export PLACE_DENSITY = 0.55

# The platform's tracks miss the cells' grid, so these put them on it.
export MAKE_TRACKS   = $(FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# ---- clock tree ------------------------------------------------------------
# Liberty caps every fanout at 8, the tree's leaves and root included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ---- fill ------------------------------------------------------------------
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ---- reports ---------------------------------------------------------------
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)corner_report.tcl
