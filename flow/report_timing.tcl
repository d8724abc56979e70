# ------------------------------------------------------------------------------------------------
# report_timing.tcl  routed slack of antler_ctrl at each corner
# ------------------------------------------------------------------------------------------------

# Run through the flow's own "run" target, which exports CORNERS, the Liberty lists, RESULTS_DIR
# and ANTLER_SDC of the design configuration.
set results $::env(RESULTS_DIR)
set corners $::env(CORNERS)

# ------------------------------------------------------------------------------------------------
# Routed design with extracted parasitics
# ------------------------------------------------------------------------------------------------

define_corners {*}$corners
foreach corner $corners {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}

read_db $results/6_final.odb
foreach corner $corners {
  read_spef -corner $corner $results/6_final.spef
}

# The SDC is read after the parasitics, so that its port budgets count from the routed tree
set ::clock_tree_built 1
read_sdc $::env(ANTLER_SDC)
set_propagated_clock [all_clocks]

# ------------------------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------------------------

puts "== check_setup"
check_setup -verbose

foreach corner $corners {
  puts "== $corner setup"
  report_checks -path_delay max -scenes $corner -format slack_only -digits 4
  puts "== $corner hold"
  report_checks -path_delay min -scenes $corner -format slack_only -digits 4
}

# ------------------------------------------------------------------------------------------------
# Worst paths
# ------------------------------------------------------------------------------------------------

foreach corner $corners {
  puts "== $corner paths"
  report_checks -path_delay min_max -scenes $corner -fields {slew cap fanout} -digits 3
}

puts "== end"
