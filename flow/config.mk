export DESIGN_NAME = ctrl
export PLATFORM    = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/ctrl.sdc

# FLOORPLAN
# Smaller dies stop in the platform's power grid (PDN-0351 at 40 um, PDN-0185 at 100 um).
export DIE_AREA  = 0 0 160 160
export CORE_AREA = 30 30 130 130

# PORTS
# Only the inputs are buffered. The outputs drive switch gates beside the block, and buffers on them
# would double the power-down leakage of ctrl (70 nA against 36 nA at ff_hot).
export BUFFER_PORTS_ARGS = -inputs

# CORNERS
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# ROUTING
# The platform's tracks miss the cell grid. These pitches follow the 0.48 um site and the 0.42 um row grid.
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# FILL, NO DECAP CELLS
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# REPORTS
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
