# Emmlox control logic in the stock ihp-sg13g2 flow

CTRL_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
CTRL_ROOT := $(abspath $(CTRL_DIR)/../..)

export DESIGN_NAME = emmlox_ctrl
export DESIGN_NICKNAME = emmlox_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(CTRL_ROOT)/rtl/emmlox_ctrl.sv
export SDC_FILE = $(CTRL_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# small die
export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.60

# repair both library corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cell grid and a lighter layer adjustment
export MAKE_TRACKS = $(CTRL_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(CTRL_DIR)/fastroute.tcl

# decap cells left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
