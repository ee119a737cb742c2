# After the clock tree: timing repair with the SDC read again on propagated clocks

set ::clock_tree_built 1
source $::env(ODILC_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
