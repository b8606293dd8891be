# ============================================================================
# config.mk            ORFS configuration of dt_logic on ihp-sg13g2
# ============================================================================

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

# Design ---------------------------------------------------------------------

export DESIGN_NAME        = dt_logic
export DESIGN_NICKNAME    = dt_logic
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(RTL_DIR)/dt_modulator.sv \
                            $(RTL_DIR)/dt_thermometer.sv \
                            $(RTL_DIR)/dt_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# The flow drops SDC_FILE after synthesis, and the repair after the clock
# tree sources the constraints again under this name.
export LOGIC_SDC          = $(FLOW_DIR)/constraint.sdc

# Corners --------------------------------------------------------------------

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# Repair runs to 0.1 ns past zero, because its estimated parasitics differ
# from the final extraction.
export SETUP_SLACK_MARGIN = 0.10
export HOLD_SLACK_MARGIN  = 0.10

# Floorplan ------------------------------------------------------------------

# The logic sits in a corner of the macro. Its pins go on the top and right
# edges, which face the core and the array, and the two outer edges stay free.
# The cells fill about 60% of the core after repair, and the margin holds
# the power ring.
export DIE_AREA           = 0 0 180.48 181.44
export CORE_AREA          = 17.76 18.90 162.72 162.54
export PLACE_DENSITY      = 0.60
export PLACE_PINS_ARGS    = -exclude left:* -exclude bottom:*
export MAKE_TRACKS        = $(FLOW_DIR)/tracks.tcl

# Clock tree -----------------------------------------------------------------

# Liberty's fanout limit of 8 binds the clock nets too. The leaves take 8
# registers at most, and a buffer every 50 um splits the root, which drove 16
# leaf buffers at 100 um.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 50
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# Routing --------------------------------------------------------------------

export FASTROUTE_TCL      = $(FLOW_DIR)/fastroute.tcl

# The decap cells carry Metal1 that the routes, laid before the fill, can
# cross. Fill with the bare cells alone.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
