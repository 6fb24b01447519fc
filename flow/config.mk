# Kalvar test sequencer on ihp-sg13g2

SEQUENCER_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME     = kalvar_seq
export DESIGN_NICKNAME = kalvar_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(SEQUENCER_FLOW)/../rtl/kalvar_seq.sv
export SDC_FILE           = $(SEQUENCER_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# time and repair both corners
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# size the core for a quarter utilisation
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.6

# keep the clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Put the routing tracks on the cells' grid and ease the layer adjustment, because with
# the platform's own tracks global and detailed routing take four times the CPU time.
export MAKE_TRACKS   = $(SEQUENCER_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(SEQUENCER_FLOW)/fastroute.tcl

# Leave out the decap cells, because they break the rules when placed after routing.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
