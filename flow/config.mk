# ------------------------------------------------------------------------------
# config.mk  ORFS settings of the test-mode sequencer
# ------------------------------------------------------------------------------
flow_dir    := $(abspath $(dir $(DESIGN_CONFIG)))
project_dir := $(abspath $(flow_dir)/..)
hd_lib_dir  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---- Design ------------------------------------------------------------------
export DESIGN_NAME        = sequencer
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(project_dir)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(flow_dir)/sequencer.sdc

# ABC takes the period in picoseconds, and the flow would misread the SDC's
export ABC_CLOCK_PERIOD_IN_PS = 20000

# The SDC is sourced again once the clock tree is built, when SDC_FILE is no
# longer set, so its path is also passed under a name of its own.
export SEQUENCER_SDC      = $(SDC_FILE)

# ---- Corners -----------------------------------------------------------------
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(hd_lib_dir)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(hd_lib_dir)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---- Floorplan and placement -------------------------------------------------
export CORE_UTILIZATION   = 35
export PLACE_DENSITY      = 0.55

# ---- Timing repair -----------------------------------------------------------
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1
export TNS_END_PERCENT    = 100

# Timing is repaired in POST_CTS_TCL instead, after the SDC has put the port
# budgets on the built tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(flow_dir)/post_cts.tcl
export POST_FINAL_REPORT_TCL  = $(flow_dir)/figures.tcl
