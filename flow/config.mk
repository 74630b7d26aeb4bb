flow_dir := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME     = soplar_dec
export DESIGN_NICKNAME = soplar_dec
export PLATFORM        = ihp-sg13g2

# sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(flow_dir)/../rtl/soplar_dec.sv
export SDC_FILE           = $(flow_dir)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 6250

# timing corners
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# The flow times estimated parasitics at nominal capacitance, while the check
# after it extracts with a 12% spread, so repair keeps 100 ps in hand.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.65
export MAKE_TRACKS      = $(flow_dir)/tracks.tcl

# clock tree
# Liberty caps every output at a fanout of 8, clock buffers included, so the
# leaf clusters must stay at 8 sinks and the root needs buffers along its wire.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export FASTROUTE_TCL = $(flow_dir)/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
