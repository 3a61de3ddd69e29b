export DESIGN_NAME     = khobridge_sequencer
export DESIGN_NICKNAME = khobridge_sequencer
export PLATFORM        = ihp-sg13g2

KHOBRIDGE_FLOW := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export VERILOG_FILES      = $(KHOBRIDGE_FLOW)/../../rtl/khobridge_sequencer.sv
export SDC_FILE           = $(KHOBRIDGE_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# CORNERS
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# IHP TRACKS AND ROUTING
export MAKE_TRACKS   = $(KHOBRIDGE_FLOW)/../make_tracks.tcl
export FASTROUTE_TCL = $(KHOBRIDGE_FLOW)/../fastroute.tcl

# CLOCK TREE
# The kit's Liberty limits fanout to 8, which binds the tree's leaves and root as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export FILL_CELLS = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1
