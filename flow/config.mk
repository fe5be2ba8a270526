# ------------------------------------------------------------------------------
# config.mk    Stock-flow settings for the calibration engine
# ------------------------------------------------------------------------------

export DESIGN_NAME     = calibration_engine
export DESIGN_NICKNAME = calibration_engine
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(sort $(wildcard $(FLOW_DIR)/rtl/*.sv))
export SDC_FILE           = $(FLOW_DIR)/calibration_engine.sdc
export ENGINE_SDC         = $(SDC_FILE)
export SYNTH_HDL_FRONTEND = slang

# Timing is loose at 16 MHz, so synthesis maps for area.
export ABC_AREA               = 1
export ABC_CLOCK_PERIOD_IN_PS = 62500

# floorplan
# The first routing pass left about 800 violations at 45 % and 0.65, so the
# cells are spread more to give the detailed router room to converge.
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.55

# Nothing is near critical at 62.5 ns, so placement is not timing driven.
export GPL_TIMING_DRIVEN = 0

# Repair both corners, not only the typical one.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# The SDC is read again once the tree is built, so port delays see its latency.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# Setup and hold are repaired once the tree is built, with the hold margin
# above, so the repair after global routing and its reroutes are skipped.
export SKIP_INCREMENTAL_REPAIR = 1

# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' own grid, which cuts routing time by about two thirds.
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Signals stay on Metal2 to Metal5, the platform's range. TopMetal1 and
# TopMetal2 carry the power grid.
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/global_route_pre.tcl

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
