# ============================================================================
# post_cts.tcl  --  timing repair on the built clock tree
# ============================================================================

# The SDC switches to propagated clocks once it sees the tree.
set ::clock_tree_built 1
source $::env(LNA_WAKE_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
