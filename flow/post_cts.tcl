# ============================================================================
# post_cts.tcl         Timing repair on the built clock tree
# ============================================================================

# The flow's own repair after the tree runs on the constraints as written
# before it. Read them again with the tree in place, so that the clock is
# propagated, and repair on that.
set ::clock_tree_built 1
source $::env(LOGIC_SDC)
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose
