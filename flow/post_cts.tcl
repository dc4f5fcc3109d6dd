# ==============================================================================
# post_cts.tcl             Timing repair on the built clock tree
# ==============================================================================

# The stock step would repair before the SDC sees the tree, so repair runs
# here once the SDC is read again with propagated clocks.
set ::clock_tree_built 1
source $::env(CALRING_SDC)

estimate_parasitics -placement
repair_timing_helper

detailed_placement
check_placement -verbose
