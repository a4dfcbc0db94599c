# ----------------------------------------------------------------------------
# timing.tcl          Routed sequencer timed at one corner
# ----------------------------------------------------------------------------
# One Liberty corner is loaded at a time, so no clock latency mixes corners.

set results $::env(FLOW_RESULTS)

read_liberty $::env(FLOW_LIBERTY)
read_db   $results/6_final.odb
read_sdc  $::env(FLOW_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# ---- paths --------------------------------------------------------------------------

report_checks -path_delay max -group_path_count 4 -format full_clock_expanded -fields {slew cap}
report_checks -path_delay min -group_path_count 4 -format full_clock_expanded -fields {slew cap}
report_checks -unconstrained -path_delay min_max
check_setup -verbose

# ---- figures ------------------------------------------------------------------------

puts "corner = $::env(FLOW_CORNER)"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
