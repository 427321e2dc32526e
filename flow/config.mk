# tdc_engine on ihp-sg13g2

export DESIGN_NAME     = tdc_engine
export DESIGN_NICKNAME = tdc_engine
export PLATFORM        = ihp-sg13g2

TDC_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
TDC_RTL_DIR  := $(abspath $(TDC_FLOW_DIR)/../rtl)

# Sources without the d_cosim wrapper
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(TDC_RTL_DIR)/tdc_engine.sv $(TDC_RTL_DIR)/tdc_clock_gate.sv
export SDC_FILE           = $(TDC_FLOW_DIR)/tdc_engine.sdc
export TDC_ENGINE_SDC     = $(SDC_FILE)

# Repair at both corners
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Hold buffers from the plain buffers only
# The macro outputs hold 0.2 ns after close and settle 0.5 ns before it, which leaves
# their paths 0.25 to 0.32 ns of setup slack at slow. With the delay gates allowed the
# resizer picked sg13g2_dlygate4sd3_1 for hold, inserted none on those paths and left
# them 0.057 ns short of hold.
export DONT_USE_CELLS += sg13g2_dlygate4sd1_1 sg13g2_dlygate4sd2_1 sg13g2_dlygate4sd3_1

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.65

# Clock tree within the Liberty fanout of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair after the tree, with the SDC read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(TDC_FLOW_DIR)/post_cts.tcl

# Tracks on the cell grid
export MAKE_TRACKS   = $(TDC_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(TDC_FLOW_DIR)/fastroute.tcl

# Fill without decaps, before detailed routing
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(TDC_FLOW_DIR)/fill_before_route.tcl
