# ------------------------------------------------------------------------------------------------------------
# config.mk   ORFS design configuration of cuydel_logic
# ------------------------------------------------------------------------------------------------------------
FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)
LIB_DIR  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ---------------------------------------------------------------- design
export DESIGN_NAME     = cuydel_logic
export DESIGN_NICKNAME = cuydel_logic
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(addprefix $(ROOT_DIR)/rtl/,position_map.sv code_stage.sv vote_filter.sv clock_gate.sv \
                         clock_control.sv sequencer.sv registers.sv cuydel_logic.sv)
export SDC_FILE      = $(FLOW_DIR)/cuydel_logic.sdc

# Yosys's own reader stops at a return in a function, so the flow reads the RTL through slang
export SYNTH_HDL_FRONTEND = slang

# ---------------------------------------------------------------- corners and cores
export NUM_CORES ?= 1

# the flow repairs at both timing corners of the kit
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib

# ---------------------------------------------------------------- floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# The platform's routing tracks miss the cells' grid, so they are laid on the cells' pitches
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# ---------------------------------------------------------------- clock tree and repair
# Liberty limits every output to a fanout of 8, the tree's leaves too
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 50
export HOLD_SLACK_MARGIN = 0.05

# ---------------------------------------------------------------- fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
