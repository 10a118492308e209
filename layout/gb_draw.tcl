# gb_draw.tcl: the few drawing procedures that gurnard-bank's layout scripts share.
# Magic Tcl (sky130A tech); all coordinates in um, in the cell being edited. Devices come
# from the kit's generators (magic::gencell sky130::...); these procedures only place them
# and paint the wiring between them.

snap internal

# Place a generated device centred at (cx, cy). The generator puts the new cell's lower-left
# corner at the box, so it is moved back by half its size. Extra args go to the generator
# (w, l, nf, guard, topc, botc, ...). Returns the instance name.
proc gb_dev {type name cx cy args} {
  box ${cx}um ${cy}um ${cx}um ${cy}um
  magic::gencell sky130::$type $name {*}$args
  select cell $name
  set b [box values]
  set hw [expr {([lindex $b 2] - [lindex $b 0]) / 2}]
  set hh [expr {([lindex $b 3] - [lindex $b 1]) / 2}]
  move [expr {-$hw}]i [expr {-$hh}]i
  select clear
  return $name
}

# Paint a rectangle of a layer, corners in um (in any order).
proc gb_rect {layer x0 y0 x1 y1} {
  set xa [expr {min($x0, $x1)}]; set xb [expr {max($x0, $x1)}]
  set ya [expr {min($y0, $y1)}]; set yb [expr {max($y0, $y1)}]
  box ${xa}um ${ya}um ${xb}um ${yb}um
  paint $layer
}

# A label on a layer at a point (the layer's paint must lie under it). signoff's LVS takes a
# top-cell label on metal that names a schematic port as that port.
proc gb_label {name layer x y} {
  box ${x}um ${y}um ${x}um ${y}um
  label $name c $layer
}
