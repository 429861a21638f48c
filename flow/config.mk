export DESIGN_NAME = sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SEQUENCER_ROOT)/rtl/sequencer.sv
export SDC_FILE = $(SEQUENCER_ROOT)/flow/sequencer.sdc

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60

# CORNERS
# The stock flow repairs one corner unless it is given both.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# The margin covers the 5% early derate, which the flow does not apply.
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.5

# CLOCK TREE
# Liberty limits fanout to 8, clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Repair runs after the tree in post_cts.tcl, once the SDC has propagated clocks.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQUENCER_ROOT)/flow/post_cts.tcl
export SEQUENCER_SDC = $(SEQUENCER_ROOT)/flow/sequencer.sdc

# ROUTING
# Tracks on the cells' own grid; the platform's miss it and slow the router.
export MAKE_TRACKS = $(SEQUENCER_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(SEQUENCER_ROOT)/flow/fastroute.tcl

# Decap cells placed before detailed routing leave violations.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
