FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export PLATFORM = asap7
export DESIGN_NAME = tx16_logic
export DESIGN_NICKNAME = tx16_logic

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# slow corner for synthesis, both corners for repair
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# floorplan
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# word_clk is ck500 passed straight through, and a port buffer on it makes the
# tree builder skip the whole ck500 net, so only the inputs get port buffers
export BUFFER_PORTS_ARGS = -inputs

# timing repair
export HOLD_SLACK_MARGIN = 20
export SETUP_SLACK_MARGIN = 20

# port budgets count from the built tree, so the constraints are read again
# after clock tree synthesis and repair runs there instead of inside cts
export SKIP_CTS_REPAIR_TIMING = 1
export TX16_SDC = $(SDC_FILE)
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

export SKIP_LAST_GASP = 1
