# ------------------------------------------------------------------------------
# config.mk     OpenROAD flow settings of sar_control
# ------------------------------------------------------------------------------

CONTROL_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(CONTROL_DIR)/..)

export DESIGN_NAME     = sar_control
export DESIGN_NICKNAME = sar_control
export PLATFORM        = ihp-sg13g2

# One thread, because the flow runs beside simulations in CI
export NUM_CORES = 1

# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------

# The behavioural clock gate of the RTL is replaced by the kit's cell
export VERILOG_FILES      = $(PROJECT_DIR)/rtl/sar_control.sv $(CONTROL_DIR)/clock_gate.v
export SDC_FILE           = $(CONTROL_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA           = 1

# SDC_FILE is no longer set when the post-CTS step runs
export CONTROL_SDC = $(SDC_FILE)

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6
export MAKE_TRACKS      = $(CONTROL_DIR)/tracks.tcl

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------

# The kit's fanout limit of 8 holds for the clock tree as well
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(CONTROL_DIR)/post_cts.tcl

# ------------------------------------------------------------------------------
# Routing and finish
# ------------------------------------------------------------------------------

export FASTROUTE_TCL = $(CONTROL_DIR)/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
