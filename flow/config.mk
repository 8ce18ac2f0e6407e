# ============================================================================
# config.mk    ORFS settings for rx_logic on sky130hd
# ============================================================================

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME        = rx_logic
export DESIGN_NICKNAME    = rx_logic
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_ROOT)/flow/rx_logic.sdc
export RX_LOGIC_SDC       = $(PROJECT_ROOT)/flow/rx_logic.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# The product runs from 1.71 to 1.89 V and -40 to 125 C. The kit has no
# 125 C view, so ss at 100 C and 1.60 V and ff at -40 C and 1.95 V bound it.
LIBERTY                   = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.05

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION   = 35
export PLACE_DENSITY      = 0.55

# ----------------------------------------------------------------------------
# Repair after the clock tree
# ----------------------------------------------------------------------------

# Timing repair runs in the hook once the SDC is read again with the tree in
# place, since the stock step repairs before the port budgets follow it.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_ROOT)/flow/post_cts.tcl

# ----------------------------------------------------------------------------
# Legalisation and reports
# ----------------------------------------------------------------------------

export PRE_DETAIL_PLACE_TCL   = $(PROJECT_ROOT)/flow/padding.tcl
export PRE_CTS_TCL            = $(PROJECT_ROOT)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL   = $(PROJECT_ROOT)/flow/padding.tcl
export POST_FINAL_REPORT_TCL  = $(PROJECT_ROOT)/flow/corner_slack.tcl
