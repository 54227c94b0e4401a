# Timing repair with the clock tree in place

set ::clock_tree_built 1
source $::env(PHASE_CONTROL_SDC)

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
