# Repair after the clock tree

# Time the ports against the built tree
set ::clock_tree_built 1
source $::env(NONIQ_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
