# ==============================================================================
# config.mk    ORFS design configuration of the SAR controller
# ==============================================================================

CTRL_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
CTRL_ROOT := $(abspath $(CTRL_FLOW)/..)
PDK_ROOT  ?= /opt/pdk
HD_LIB    := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME            = sar_ctrl
export PLATFORM               = sky130hd
export SYNTH_HDL_FRONTEND     = slang
export VERILOG_FILES          = $(CTRL_ROOT)/rtl/sar_ctrl.sv
export SDC_FILE               = $(CTRL_FLOW)/sar_ctrl.sdc

# ORFS unsets SDC_FILE before clock tree synthesis; post_cts.tcl reads this one.
export CTRL_SDC_FILE          = $(CTRL_FLOW)/sar_ctrl.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES         = $(HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Two stripes of the stock grid (27 um pitch) cross the core.
export DIE_AREA               = 0 0 90 90
export CORE_AREA              = 10 10 80 80
export PLACE_DENSITY          = 0.50

# Synthesis maps for area; the only tight paths are the outputs' 5 ns.
export ABC_CLOCK_PERIOD_IN_PS = 100000

# ------------------------------------------------------------------------------
# Timing repair
# ------------------------------------------------------------------------------

# Outputs are timed through the built tree, so the stock repair after CTS
# is replaced by one that reads the SDC again with propagated clocks.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(CTRL_FLOW)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1
export TNS_END_PERCENT        = 100

# ------------------------------------------------------------------------------
# Hooks
# ------------------------------------------------------------------------------

export POST_GLOBAL_ROUTE_TCL  = $(CTRL_FLOW)/post_route.tcl
export POST_FINAL_REPORT_TCL  = $(CTRL_FLOW)/figures.tcl
