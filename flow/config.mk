# ------------------------------------------------------------------------------
# config.mk    OpenROAD flow settings of the test sequencer
# ------------------------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = test_sequencer
export DESIGN_NICKNAME = test_sequencer
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/test_sequencer.sv
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Timing corners
# No Liberty view is given at 125 C, so the slow corner is ss at 100 C and the
# lowest supply of the modulator.
LIBERTY_DIR            = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES  = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and repair
export CORE_UTILIZATION  = 30
export PLACE_DENSITY     = 0.60
export HOLD_SLACK_MARGIN = 0.2
export TNS_END_PERCENT   = 100
