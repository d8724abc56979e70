# ------------------------------------------------------------------------------------------------
# post_cts.tcl  port budgets on the built tree, then timing repair
# ------------------------------------------------------------------------------------------------

# The flow's own repair after the tree is skipped (SKIP_CTS_REPAIR_TIMING), because it would
# still time the ports from CLK. The SDC is read again here so that the budgets follow the tree.
set ::clock_tree_built 1
read_sdc $::env(ANTLER_SDC)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
