export DESIGN_NAME = wk_seq
export DESIGN_NICKNAME = wk_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SEQ_ROOT)/rtl/wk_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SEQ_ROOT)/flow/wk_seq/constraint.sdc
export SEQ_SDC = $(SDC_FILE)

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# repair at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# liberty allows a fanout of 8, clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# port budgets count from the built tree, so timing is repaired after the sdc is read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQ_ROOT)/flow/wk_seq/post_cts.tcl

# tracks on the cell grid
export MAKE_TRACKS = $(SEQ_ROOT)/flow/wk_seq/tracks.tcl
export FASTROUTE_TCL = $(SEQ_ROOT)/flow/wk_seq/fastroute.tcl

# Fillers go in before detailed routing so that its DRC count covers them. Decap cells are
# left out because they break the kit's rule M1.b.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(SEQ_ROOT)/flow/wk_seq/fillers.tcl
