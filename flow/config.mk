# ocadelta_decimator through the stock ORFS flow on ihp-sg13g2
FLOW_SETUP := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = ocadelta_decimator
export DESIGN_NICKNAME = ocadelta_decimator
export PLATFORM = ihp-sg13g2

# sources
ifeq ($(DECIMATOR_RTL),)
  $(error DECIMATOR_RTL must name the decimator's RTL by an absolute path)
endif
export VERILOG_FILES = $(DECIMATOR_RTL)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_SETUP)constraint.sdc
export DECIMATOR_SDC = $(SDC_FILE)

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_SETUP)tracks.tcl

# clock tree
# The Liberty's fanout limit of 8 holds on the clock nets too, so leaf clusters stay at 8 sinks and the
# root net is buffered every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair
# Hold is repaired to 0.1 ns of slack, which leaves room for the routed parasitics and the corners'
# scaled capacitance in the final timing.
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_SETUP)post_cts.tcl

# routing
export FASTROUTE_TCL = $(FLOW_SETUP)fastroute.tcl

# The flow fills after detailed routing, so decap cells, whose Metal1 reaches into the cell, are left out
# to keep them off the routed wires.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
