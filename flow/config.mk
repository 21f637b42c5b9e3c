# Sequencer on ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/sequencer.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# SDC_FILE is unset by the time the tree is built, so the hook reads its own copy of the path.
export SEQUENCER_SDC = $(FLOW_DIR)/constraint.sdc

# corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# The platform grid's TopMetal stripe pair needs 53.6 um of core in each
# direction, which sets the core size rather than the cell area. The margin
# holds the core rings.
export DIE_AREA = 0 0 91.20 94.50
export CORE_AREA = 17.76 18.90 73.44 75.60
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# clock tree
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Fill goes in after detailed routing, where the decaps' Metal1 bodies would
# land on routed wires unchecked. Only plain fillers are used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
