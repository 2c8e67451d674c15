# ------------------------------------------------------------------------------
# config.mk  controller in the stock flow, ihp-sg13g2
# ------------------------------------------------------------------------------
# Read by $(FLOW_HOME)/Makefile through DESIGN_CONFIG (make flow, flow/Makefile.inc).

FLOW_SOURCE := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

# Design
export DESIGN_NAME        = burrid_ctrl
export DESIGN_NICKNAME    = burrid_ctrl
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(abspath $(FLOW_SOURCE)/../rtl/burrid_ctrl.sv)
export SDC_FILE           = $(FLOW_SOURCE)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The SDC sets its period through a variable, which the platform's guess cannot read.
export ABC_CLOCK_PERIOD_IN_PS = 100000

# Corners
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.65
export MAKE_TRACKS      = $(FLOW_SOURCE)/tracks.tcl

# Pins
export PRE_IO_PLACEMENT_TCL = $(FLOW_SOURCE)/pins.tcl

# Clock tree
# Liberty allows a fanout of 8, on the clock too: leaves of 8 sinks at most.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# Routing
export FASTROUTE_TCL = $(FLOW_SOURCE)/fastroute.tcl

# Decap cells are left out of the fill, so that no cell is placed after detailed routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
