export DESIGN_NAME = sequencer
export PLATFORM    = sky130hd

FLOW_DIR     := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PROJECT_ROOT := $(patsubst %/,%,$(dir $(FLOW_DIR)))
KIT_LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sequencer.sv
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The RTL clock gate becomes the kit's integrated clock-gating cell.
export SYNTH_CANONICALIZE_TCL = $(FLOW_DIR)/clock_gate.tcl

# TIMING CORNERS
# The kit's slowest library over -40 to 85 C and 1.62 to 1.98 V, and both fast ones at 1.95 V.
# Flops and clock buffers are about 5 % faster at -40 C than at 100 C, so ff_n40C_1v95 is
# the fastest library for hold, and ff_100C_1v95 is kept beside it.
export CORNERS = slow fast_cold fast_hot
export SLOW_LIB_FILES      = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_COLD_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export FAST_HOT_LIB_FILES  = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6

# REPORTS
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
