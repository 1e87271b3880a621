# ------------------------------------------------------------------------------
# post_cts.tcl  Constraints again on the built tree, then repair
# ------------------------------------------------------------------------------

set ::clock_tree_built 1
source $::env(CONTROL_SDC_FILE)

# Parasitics again after the SDC's loads
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
