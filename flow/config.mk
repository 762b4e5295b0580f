# ---------------------------------------------------------------------------
# config.mk  stock-flow settings of the trim logic, sky130hd
# ---------------------------------------------------------------------------
export DESIGN_NAME     = trim
export DESIGN_NICKNAME = trim
export PLATFORM        = sky130hd

export VERILOG_FILES = $(TRIM_ROOT)/rtl/trim.sv
export SDC_FILE      = $(TRIM_ROOT)/flow/trim.sdc
export TRIM_SDC      = $(TRIM_ROOT)/flow/trim.sdc

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---------------------------------------------------------------------------
# Floorplan and repair
# ---------------------------------------------------------------------------
# A sparse core: met1 shorts otherwise take the detailed router many passes
export CORE_UTILIZATION       = 20
export PLACE_DENSITY          = 0.45
export HOLD_SLACK_MARGIN      = 0.10
export SETUP_SLACK_MARGIN     = 0.10
export TNS_END_PERCENT        = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(TRIM_ROOT)/flow/post_cts.tcl
