# Timing repair after the clock tree

# Read the constraints again so that they see the built tree
set ::clock_tree_built 1
source $::env(PLL_CTRL_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
