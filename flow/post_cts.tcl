# tfb_testreg repair after the clock tree

# Time the ports from the built tree
set ::clock_tree_built 1
source $::env(TESTREG_SDC)
estimate_parasitics -placement

# Repair setup and hold at both corners
repair_timing_helper

# Legalise the repair
detailed_placement
check_placement -verbose
