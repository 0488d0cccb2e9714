# Wake-up sequencer in the stock ORFS flow for ihp-sg13g2 (sg13g2_stdcell)

SEQUENCER_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
SEQUENCER_ROOT := $(abspath $(SEQUENCER_FLOW)/..)

export DESIGN_NAME = wake_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SEQUENCER_ROOT)/rtl/wake_seq.sv
export SDC_FILE = $(SEQUENCER_FLOW)/wake_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# The stock power grid puts its TopMetal1 and TopMetal2 straps 13.6 um into the core and
# needs 40 um beyond that, so the core is 60 um square. The 37 cells of the sequencer
# (748 um2) then fill about a fifth of it.
export DIE_AREA = 0 0 95 95
export CORE_AREA = 17.5 17.5 77.5 77.5
export PLACE_DENSITY = 0.60

# The Liberty fanout limit of 8 holds for the clock tree too, so the leaf clusters
# stay at 8 sinks and the root gets buffers along its way.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's tracks miss the cells' grid, which slows detailed routing.
export MAKE_TRACKS = $(SEQUENCER_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(SEQUENCER_FLOW)/fastroute.tcl

# clock tree names that survive the SPEF
export POST_CTS_TCL = $(SEQUENCER_FLOW)/clock_names.tcl

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# two threads on a shared machine
export NUM_CORES = 2
