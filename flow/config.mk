# Wake-up sequencer on the stock ihp-sg13g2 flow
SEQUENCER_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
SEQUENCER_ROOT := $(patsubst %/,%,$(dir $(SEQUENCER_FLOW)))
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = wake_sequencer
export DESIGN_NICKNAME = wake_sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SEQUENCER_ROOT)/rtl/wake_sequencer.sv
export SDC_FILE = $(SEQUENCER_FLOW)/constraint.sdc

# the hand-placed clock gate must survive every repair step
export PRE_FLOORPLAN_TCL = $(SEQUENCER_FLOW)/keep_clock_gate.tcl

# The power ring needs a core of 100 um or more, 20 um inside the die.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120

# repair and sign-off timing read the same kit Liberty, one corner at each end
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Liberty's fanout limit of 8 binds the clock tree too. CTS balances an odd cluster
# with a dummy inverter whose output is left open, a driver that no parasitics can
# annotate, so dummy loads are turned off. CTS_ARGS replaces the stock CTS arguments.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers 100 \
  -sink_clustering_size 8 -dont_use_dummy_load

# The platform's tracks miss the cells' grid, so they are laid on it here.
export MAKE_TRACKS = $(SEQUENCER_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(SEQUENCER_FLOW)/fastroute.tcl

# fillers only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
