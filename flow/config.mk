# ORFS configuration of the GRISA sequencer on ihp-sg13g2

GRISA_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
PDK_ROOT ?= /opt/pdk
GRISA_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = grisa_sequencer
export DESIGN_NICKNAME = grisa_sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(GRISA_ROOT)/rtl/grisa_sequencer.sv $(GRISA_ROOT)/rtl/grisa_sequencer_core.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(GRISA_ROOT)/flow/grisa_sequencer.sdc
# SDC_FILE is unset by the time POST_CTS_TCL runs
export GRISA_SDC = $(SDC_FILE)

# Liberty corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(GRISA_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(GRISA_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
# Synthesis maps at typical, as synth/synth.tcl does
export LIB_FILES = $(GRISA_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
# Hold is repaired with 50 ps to spare for the step from the flow's parasitics to extraction.
export HOLD_SLACK_MARGIN = 0.05

# Floorplan
# The platform's power ring needs a core of at least 100 um with 20 um of die around it.
# Die and core corners sit on the 0.48 um by 0.42 um track grid.
export DIE_AREA = 0 0 141.12 142.38
export CORE_AREA = 20.16 20.16 120.96 122.22
export MAKE_TRACKS = $(GRISA_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(GRISA_ROOT)/flow/fastroute.tcl
export PLACE_DENSITY = 0.55
# The analog top rebuffers every line next to its block, and port buffers would only delay
# the comparator decisions.
export DONT_BUFFER_PORTS = 1

# Clock tree
# Liberty's fanout limit of 8 holds on the clock net too, so leaves take 8 sinks at most.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 60
# Small clock buffers: the leaves drive six or seven flip-flops each, and the tree's own power
# counts in the channel's budget.
export CTS_BUF_LIST = sg13g2_buf_2
# No dummy loads: the flow's final report hangs drawing the worst path past one, whose output
# has no net.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size $(CTS_CLUSTER_SIZE) \
	-distance_between_buffers $(CTS_BUF_DISTANCE) -buf_list $(CTS_BUF_LIST) -dont_use_dummy_load
# Port delays count from the built tree, so the SDC is read again before repair.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(GRISA_ROOT)/flow/post_cts.tcl

# Route and fill
# Filler cells only, without the decap cells of the platform's list
export FILL_CELLS = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1
export PRE_DETAIL_ROUTE_TCL = $(GRISA_ROOT)/flow/fill.tcl
export OR_SEED = 7
