# ==============================================================================
# config.mk                ORFS design configuration of calring_ctrl
# ==============================================================================

FLOW_DIR := $(patsubst %/,%,$(dir $(realpath $(DESIGN_CONFIG))))
ROOT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = calring_ctrl
export DESIGN_NICKNAME    = calring_ctrl
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(ROOT_DIR)/rtl/calring_ctrl.sv
export SDC_FILE           = $(FLOW_DIR)/calring_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

export CORE_UTILIZATION   = 40

# ------------------------------------------------------------------------------
# Timing repair
# ------------------------------------------------------------------------------

# ORFS reads abc's target from the first -period of the SDC, which is a Tcl
# variable there, so the fastest period is given here in ps.
export ABC_CLOCK_PERIOD_IN_PS = 10000

export SETUP_SLACK_MARGIN     = 0.2
export HOLD_SLACK_MARGIN      = 0.15

# The CTS step has no SDC_FILE, so post_cts.tcl reads it as CALRING_SDC.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export CALRING_SDC            = $(SDC_FILE)

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

export NUM_CORES          = 2
export OR_SEED            = 7
