# Port budgets against the built clock tree, then the repair that the CTS step skipped

set ::clock_tree_built 1
source $::env(NAVE_TALLY_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
