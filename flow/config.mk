# ==============================================================================
# config.mk    OpenROAD flow settings of the gain decoder
# ==============================================================================

FLOW_DIR     := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME     = pga_ctrl
export DESIGN_NICKNAME = pga_ctrl
export PLATFORM        = ihp-sg13g2

# The flow places the Yosys netlist that tools/vlog2spice.py converts for the
# analog benches, so the routed gates are the simulated ones
export VERILOG_FILES       = $(PROJECT_ROOT)/rtl/pga_ctrl.sv
export SYNTH_NETLIST_FILES = $(PROJECT_ROOT)/build/netlist/pga_ctrl.v
export SDC_FILE            = $(FLOW_DIR)pga_ctrl.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Timing-driven placement starts with remove_buffers, which takes out the six
# trim buffers and leaves each trim pin wired straight to its legsel output,
# so the routed block would differ from the simulated gates
export GPL_TIMING_DRIVEN = 0

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# The stock grid puts TopMetal1 and TopMetal2 straps at a 75.6 um pitch, and
# a smaller core leaves no room for them (PDN-0185)
export DIE_AREA      = 0 0 100 100
export CORE_AREA     = 17.5 17.5 82.5 82.5
export PLACE_DENSITY = 0.3
