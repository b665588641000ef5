# Timing repair after the clock tree

# Read the constraints again with propagated clocks
set ::clock_tree_built 1
source $::env(TIMESAR_SDC)

# Repair both corners and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
