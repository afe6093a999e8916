# Antenna check, cell area and the sign-off netlist of the routed logic (openroad)

read_db $::env(ROUTED_ODB)

puts "antenna_violations = [check_antennas]"

# Logic cells
# Fill, taps and antenna diodes carry no logic, so they stay out of the area and count.
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set area 0.0
set count 0
set physical {}
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  set name [$master getName]
  if {[regexp {__(fill|tapvpwrvgnd)_} $name]} {
    dict set physical $name 1
    continue
  }
  if {[regexp {__(decap|diode)_} $name]} continue
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
  incr count
}
puts "area_um2 = [format %.1f $area]"
puts "cell_count = $count"

# Sign-off netlist
# The flow's own netlist leaves out the antenna diodes that its parasitics name, so we
# write one without fill and taps only, which have no Liberty view.
write_verilog -remove_cells [dict keys $physical] $::env(SIGNOFF_NETLIST)
