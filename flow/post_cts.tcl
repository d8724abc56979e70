# ------------------------------------------------------------------------------------------------
# post_cts.tcl  port budgets on the built tree, then timing repair
# ------------------------------------------------------------------------------------------------

# The flow's own repair after the tree is skipped (SKIP_CTS_REPAIR_TIMING), because it would
# still time the ports from CLK. The SDC is read again here so that the budgets follow the tree.
set ::clock_tree_built 1
read_sdc $::env(ANTLER_SDC)

# The gate ahead of WLE drives the row decoder's inputs from the port on a half-phase path. The
# platform lets the repair swap only cells of one outline, which left it at drive 2, so it is set
# to drive 4 before the repair.
set drivers [get_pins -of_objects [get_nets WLE] -filter "direction == output"]
if {[llength $drivers] != 1} {
  error "post_cts: WLE has [llength $drivers] drivers, expected one"
}
set instance [get_cells -of_objects $drivers]
set master   [get_property $instance ref_name]
regsub {_[0-9]+$} $master _4 stronger
if {$stronger ne $master && [llength [get_lib_cells */$stronger]] > 0} {
  replace_cell [get_property $instance full_name] $stronger
}

estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
