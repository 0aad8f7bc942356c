# hipramp controller in the OpenROAD flow

export DESIGN_NAME = hipramp_ctrl
export PLATFORM = ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

# sources
export VERILOG_FILES = $(PROJECT_DIR)/rtl/hipramp_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_HIERARCHICAL = 0

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# cells
# The kit has no flip-flop with a set input, so a preset register is a reset
# flip-flop with its data inverted. Leave out the flip-flops without Q_N, so
# that such a register drives its output from Q_N and not through an inverter.
export DONT_USE_CELLS = sg13g2_dfrbpq_1 sg13g2_dfrbpq_2

# floorplan
# The core is sized from the synthesised area, so the die follows the RTL.
# The stock ring on TopMetal1 and TopMetal2 needs the 17.5 um margin.
export CORE_UTILIZATION = 60
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.70
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# clock tree
# Liberty's fanout limit of 8 binds the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Leave the decap cells out of the fill, because they are placed after
# detailed routing and their shapes are not routed around.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
