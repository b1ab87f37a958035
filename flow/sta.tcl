# ==============================================================================
# sta.tcl: routed ctrl timed at one corner with RC
# ==============================================================================

# Each corner is timed in a session of its own, with only its Liberty, so
# that no clock latency mixes the slow and fast corners.
set results $::env(CTRL_RESULTS)

read_db     $results/6_final.odb
read_liberty $::env(CTRL_LIBERTY)
set ::clock_tree_built 1
read_sdc    $::env(CTRL_SDC)
read_spef   $results/6_final.spef

# worst paths
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

# figures
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
