# =============================================================================
# config.mk : stock OpenROAD flow settings for the sinc3 decimator
# =============================================================================

HUED_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME     = hued_sinc3
export DESIGN_NICKNAME = hued_sinc3
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(HUED_FLOW)/../rtl/hued_sinc3.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(HUED_FLOW)/constraint.sdc

# Without -noabc the adders become slow ripple chains on sky130hd.
export SYNTH_ARGS = -noabc

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------
# The slowest and fastest Liberty of the kit within Hued's range of supply
# and temperature, so that repair sees both. At 1.60 V the cold ss view is
# slower than the hot one in this kit.
LIB_DIR               = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.2
export SETUP_SLACK_MARGIN = 0.5

# -----------------------------------------------------------------------------
# Floorplan and routing
# -----------------------------------------------------------------------------
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.6
export OR_SEED          = 1
