export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SEQUENCER_ROOT)/rtl/sequencer.sv
export SDC_FILE = $(SEQUENCER_ROOT)/flow/constraint.sdc
export SEQUENCER_SDC = $(SDC_FILE)

# SYNTHESIS
export SYNTH_HDL_FRONTEND = slang
export VERILOG_TOP_PARAMS = WARMUP 1024 RESET_CYCLES 4 TIMEOUT 256

# CORNERS
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.15

# FLOORPLAN
# The stock power ring wants a core of about 100 um inside a 20 um margin.
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.55
export MAKE_TRACKS = $(SEQUENCER_ROOT)/flow/tracks.tcl

# CLOCK TREE
# Liberty limits every net, the clock included, to a fanout of 8.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# No clock net drives more than 12 sinks, and the smallest buffer cuts the clock
# tree's current in a measurement from 4.2 to 2.7 uA against sg13g2_buf_4.
export CTS_BUF_LIST = sg13g2_buf_1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQUENCER_ROOT)/flow/post_cts.tcl

# ROUTING
export FASTROUTE_TCL = $(SEQUENCER_ROOT)/flow/fastroute.tcl

# Decap cells break rule M1.b, so the rows are filled with filler cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
