# ============================================================================
# post_cts.tcl    timing repair on the built clock tree
# ============================================================================

# The stock step has dropped SDC_FILE by now, so the path comes by its own name.
set ::clock_tree_built 1
source $::env(RX_LOGIC_SDC)

repair_timing_helper
detailed_placement
