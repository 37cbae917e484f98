# legpll logic pin places

source $::env(SCRIPTS_DIR)/load.tcl
load_design 3_2_place_iop.odb 2_floorplan.sdc

# die box and every pin's box, in database units
set block [ord::get_db_block]
set die [$block getDieArea]
puts "legpll die = [$die xMin] [$die yMin] [$die xMax] [$die yMax]"
foreach term [$block getBTerms] {
  if {[$term getSigType] in {POWER GROUND}} {
    continue
  }
  foreach pin [$term getBPins] {
    set box [$pin getBBox]
    puts "legpll pin [$term getName] = [$box xMin] [$box yMin] [$box xMax] [$box yMax]"
  }
}
