flow_dir := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
rtl_dir  := $(abspath $(flow_dir)/../rtl)

# variant, set by run.sh
SOPLAR_DESIGN ?= soplar_dec
SOPLAR_RATE   ?= 20

export DESIGN_NAME     = $(SOPLAR_DESIGN)
export DESIGN_NICKNAME = $(SOPLAR_DESIGN)$(SOPLAR_RATE)
export PLATFORM        = ihp-sg13g2

# sources
# The CRC package is read first, ahead of the modules that import it.
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(rtl_dir)/soplar_crc.sv $(rtl_dir)/$(SOPLAR_DESIGN).sv
# slang passes over an override that the top does not declare, without a
# warning, so a top without CRC takes this list as well.
export VERILOG_TOP_PARAMS = RATE $(SOPLAR_RATE) CRC 1
export SDC_FILE           = $(flow_dir)/$(patsubst soplar_%,%,$(SOPLAR_DESIGN)).sdc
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
# At 100 um the encoder's root drove all 16 of its leaf buffers directly.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# routing
export FASTROUTE_TCL = $(flow_dir)/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
