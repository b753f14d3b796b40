# Routed result figures

source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# Worst setup and hold slack at each corner
set worst 1e30
foreach corner $::env(CORNERS) {
  set setup [worst_slack -corner $corner -max]
  set hold [worst_slack -corner $corner -min]
  puts [format "flow: %s setup slack %.3f ns, hold slack %.3f ns" $corner $setup $hold]
  set worst [expr {min($worst, $setup, $hold)}]
}

# Detailed-routing violations after the last router pass
set metrics [file join $::env(LOG_DIR) 5_2_route.json]
set handle [open $metrics]
set text [read $handle]
close $handle
if {![regexp {"detailedroute__route__drc_errors":\s*([0-9]+)} $text -> violations]} {
  error "no routing violation count in $metrics"
}
set antennas [check_antennas]

puts [format "figure worst_slack_ns = %.3f" $worst]
puts "figure route_violations = $violations"
puts "figure antenna_violations = $antennas"
