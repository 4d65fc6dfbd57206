# DESIGN_CONFIG is given as an absolute path, so the sources are found from any WORK_HOME
SEQUENCER_FLOW := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SEQUENCER_FLOW)/../sequencer.sv
export SDC_FILE = $(SEQUENCER_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# floorplan
# The platform's power ring needs a core of at least 100 um, 20 um inside the die.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.4

# clock tree, within the library's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing tracks on the cell grid
export MAKE_TRACKS = $(SEQUENCER_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(SEQUENCER_FLOW)/fastroute.tcl

# no decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# per-corner slack beside the stock reports
export POST_FINAL_REPORT_TCL = $(SEQUENCER_FLOW)/corner_slack.tcl
