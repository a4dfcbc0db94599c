# ----------------------------------------------------------------------------
# post_cts.tcl        Timing repair on the built clock tree
# ----------------------------------------------------------------------------
# SDC_FILE is unset in this stage, so the constraints come in as SEQUENCER_SDC.

set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
