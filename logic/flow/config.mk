# ------------------------------------------------------------------------------
# bomvar: the sequencer's OpenROAD flow settings (ORFS, platform ihp-sg13g2)
# ------------------------------------------------------------------------------
# Read by the stock flow through DESIGN_CONFIG (logic/flow/run.sh); LOGIC_FLOW is this folder.
export DESIGN_NAME     = bomvar_seq
export DESIGN_NICKNAME = bomvar_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(LOGIC_FLOW)/../bomvar_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(LOGIC_FLOW)/bomvar_seq.sdc
# The SDC again after the tree (post_cts.tcl): ORFS unsets SDC_FILE by then.
export BOMVAR_SDC         = $(LOGIC_FLOW)/bomvar_seq.sdc

# Synthesis gives about 235 cells, 3,500 um2 (32 flip-flops, 45 % of it): a 95 um square core
# is 40 % full, leaves room for the repair's buffers, and takes a TopMetal1 stripe of the
# stock grid (75.6 um pitch, 13.6 um offset) inside its ring (17.5 um margin).
export DIE_AREA  = 0 0 130 130
export CORE_AREA = 17.5 17.5 112.5 112.5
export PLACE_DENSITY = 0.6

# Repair both library corners, the logic supply's extremes (1.08 V at 125 C, 1.32 V at -40 C),
# with some hold margin over the 5 % derate that the per-corner timing adds.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Port budgets count from the registers' mean clock arrival: the SDC is read again once the
# tree is built and the repair runs there (post_cts.tcl), not in the stock CTS step.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(LOGIC_FLOW)/post_cts.tcl

# Liberty's fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid (0.48 um in x, 0.42 um in y) and a 0.3 layer adjustment.
export MAKE_TRACKS   = $(LOGIC_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(LOGIC_FLOW)/fastroute.tcl

# Fillers only, no decaps.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
