# ----------------------------------------------------------------------------
# config.mk           ORFS design settings of the sequencer
# ----------------------------------------------------------------------------

export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = ihp-sg13g2

# ---- netlist and constraints ----------------------------------------------------
# The flow starts from the netlist of scripts/synth.tcl, which the whole-macro
# decks simulate too, so its own synthesis is skipped.

export VERILOG_FILES       = $(SEQUENCER_ROOT)/rtl/sequencer.sv
export SYNTH_NETLIST_FILES = $(SEQUENCER_ROOT)/build/sequencer/sequencer.v
export SDC_FILE            = $(SEQUENCER_ROOT)/flow/constraint.sdc
export SEQUENCER_SDC       = $(SDC_FILE)

# ---- corners ----------------------------------------------------------------------

export CORNERS            = slow fast
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1

# ---- floorplan ----------------------------------------------------------------------
# The stock ring and straps need the kit's 17.5 um core margin.

export DIE_AREA          = 0 0 120 120
export CORE_AREA         = 17.5 17.5 102.5 102.5
export PLACE_DENSITY     = 0.5
export DONT_BUFFER_PORTS = 1
export MAKE_TRACKS       = $(SEQUENCER_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL     = $(SEQUENCER_ROOT)/flow/fastroute.tcl

# ---- clock tree ---------------------------------------------------------------------
# Liberty's fanout limit of 8 binds the tree too. Timing repair runs after the
# tree is marked built, so that it sees propagated clocks.

export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SEQUENCER_ROOT)/flow/post_cts.tcl

# ---- finish -------------------------------------------------------------------------

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
