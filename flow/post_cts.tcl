# ==============================================================================
# post_cts.tcl: timing repair on the built clock tree
# ==============================================================================

# The flow has unset SDC_FILE by this step, so the constraints come under
# their own name and are read again with propagated clocks.
set ::clock_tree_built 1
read_sdc $::env(CTRL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
