PROJECT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME = steer_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT)/rtl/steer_ctrl.sv
export SDC_FILE = $(PROJECT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# timing at both library corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.1

# the outputs see 6 fF, and a port buffer would take 0.13 ns of the half period that the
# new lines have before the falling edge
export DONT_BUFFER_PORTS = 1

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# the liberty fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cell grid, which the platform's own tracks miss
export MAKE_TRACKS = $(PROJECT)/flow/tracks.tcl
export FASTROUTE_TCL = $(PROJECT)/flow/fastroute.tcl

# decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# per-corner slack report on the final parasitics
export POST_FINAL_REPORT_TCL = $(PROJECT)/flow/corner_slack.tcl

export NUM_CORES = 2
