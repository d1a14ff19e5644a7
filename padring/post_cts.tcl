# the port budgets follow the clock tree, so the SDC is read again once the tree exists and timing repaired on it
set ::clock_tree_built 1
source $::env(PADRING_SDC)
repair_timing_helper
detailed_placement
