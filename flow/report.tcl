# legpll logic figures from the routed layout

source $::env(SCRIPTS_DIR)/load.tcl
set_thread_count $::env(NUM_CORES)
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

# check the final layout again, on request, because the standalone checker costs about 40 CPU seconds
if {[info exists ::env(LEGPLL_RECHECK)] && $::env(LEGPLL_RECHECK)} {
  drt::check_drc -output_file $::env(REPORTS_DIR)/6_final_drc.rpt
}
puts "legpll antenna_violations = [check_antennas]"
puts "legpll routed = [design_is_routed]"

# time and power at each corner, power in watts
puts "legpll time_unit = [sta::unit_scale_abbreviation time][sta::unit_suffix time]"
foreach corner $::env(CORNERS) {
  puts "legpll $corner setup_slack = [sta::worst_slack -max -corner $corner]"
  puts "legpll $corner hold_slack = [sta::worst_slack -min -corner $corner]"
  array set keys [list -corner $corner]
  puts "legpll $corner power = [lindex [sta::design_power [sta::parse_scene keys]] 3]"
}

# area in square microns
set block [ord::get_db_block]
set micron [expr {double([[ord::get_db_tech] getDbUnitsPerMicron])}]
set die [$block getDieArea]
puts "legpll die_area = [expr {[$die dx] / $micron * [$die dy] / $micron}]"
puts "legpll cell_area = [expr {[rsz::design_area] * 1e12}]"
