# =============================================================================
# config.mk                ORFS configuration of the control logic, asap7
# =============================================================================
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

# -----------------------------------------------------------------------------
# Design
# -----------------------------------------------------------------------------
export PLATFORM           = asap7
export DESIGN_NAME        = jacamar_ctrl
export DESIGN_NICKNAME    = jacamar_ctrl
export VERILOG_FILES      = $(addprefix $(RTL_DIR)/, sync.sv freq_counter.sv lock_detect.sv \
                              sar_readout.sv registers.sv sequencer.sv jacamar_ctrl.sv)
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------
# Synthesis maps at the slow corner; the repair steps and the reports see both.
export CORNER             = WC
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES     = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN  = 20

# -----------------------------------------------------------------------------
# Floorplan and placement
# -----------------------------------------------------------------------------
export CORE_UTILIZATION   = 40
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 1
export PLACE_DENSITY      = 0.60

# -----------------------------------------------------------------------------
# Effort
# -----------------------------------------------------------------------------
# Four threads route the same wires as two (the same violations at every
# iteration and the same slack), and the planted route fault, which runs
# after the benches, ends a third sooner.
export NUM_CORES                    = 4
export DETAILED_ROUTE_END_ITERATION = 4
