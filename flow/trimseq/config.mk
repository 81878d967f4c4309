# trimseq on the stock ORFS flow for ihp-sg13g2
export DESIGN_NAME     = trimseq
export DESIGN_NICKNAME = trimseq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(SYLTRIMREF_ROOT)/rtl/trimseq.sv
export SDC_FILE           = $(SYLTRIMREF_ROOT)/flow/trimseq/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# repair both corners that the slack rows read
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# a few dozen cells: a small die and a short run
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.6
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export USE_FILL         = 1

# tracks on the cells' grid and a lighter layer adjustment cut the routing time to a third
export MAKE_TRACKS   = $(SYLTRIMREF_ROOT)/flow/trimseq/make_tracks.tcl
export FASTROUTE_TCL = $(SYLTRIMREF_ROOT)/flow/trimseq/fastroute.tcl
