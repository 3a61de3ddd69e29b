export DESIGN_NAME     = khobridge_power_control
export DESIGN_NICKNAME = khobridge_power_control
export PLATFORM        = ihp-sg13g2

KHOBRIDGE_FLOW := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export VERILOG_FILES      = $(KHOBRIDGE_FLOW)/../../rtl/khobridge_power_control.sv
export SDC_FILE           = $(KHOBRIDGE_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
export PDN_TCL          = $(KHOBRIDGE_FLOW)/pdn.tcl

# CORNERS
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# IHP TRACKS AND ROUTING
export MAKE_TRACKS   = $(KHOBRIDGE_FLOW)/../make_tracks.tcl
export FASTROUTE_TCL = $(KHOBRIDGE_FLOW)/../fastroute.tcl

# CLOCK TREE
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export PRE_CTS_TCL      = $(KHOBRIDGE_FLOW)/cts.tcl

# LEAKAGE
# Every cell here stays powered in SLEEP and leaks, so the ports get no buffers of their own and
# the rows get fill cells without decap.
export DONT_BUFFER_PORTS = 1
export FILL_CELLS        = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1
