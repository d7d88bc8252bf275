# mode controller through the stock flow on ihp-sg13g2
export DESIGN_NAME = mode_controller
export DESIGN_NICKNAME = mode_controller
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/mode_controller.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# both corners repaired, timed at each
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.6

# The cells' fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing tracks on the cells' grid
export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
