export DESIGN_NAME     = ctrl
export DESIGN_NICKNAME = ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(CTRL_RTL)
export SDC_FILE           = $(FLOW_DIR)/ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# the flow's repair and the final report see both Liberty corners
export CORNERS = slow fast

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair after the tree runs with the SDC sourced again, so that the
# clock is propagated when hold is mended
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export CTRL_SDC               = $(FLOW_DIR)/ctrl.sdc
export SETUP_SLACK_MARGIN     = 0.1
export HOLD_SLACK_MARGIN      = 0.1

# tracks on the cells' own grid route in a third of the time
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# decap cells placed after routing are not clean
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export DETAILED_ROUTE_END_ITERATION = 32
export MAX_REPAIR_ANTENNAS_ITER_DRT = 3
