# gb_draw.tcl: shared drawing procedures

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

# Vias, each centred at (x, y), with the least metal around them that the rules ask:
# the cut area of Magic's contact type and, on each metal, the one-direction overlap
# ("h": left and right, "v": above and below).
proc gb_via1 {x y {d1 v} {d2 v}} {
  gb_pad metal1 $x $y 0.26 0.03 $d1
  gb_pad metal2 $x $y 0.26 0.03 $d2
  gb_rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc gb_via2 {x y {d2 h}} {
  gb_pad metal2 $x $y 0.28 0.045 $d2
  gb_pad metal3 $x $y 0.33 0 h
  gb_rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
proc gb_via3 {x y {d3 h}} {
  gb_pad metal3 $x $y 0.32 0.03 $d3
  gb_pad metal4 $x $y 0.33 0 h
  gb_rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}
# a square of side s centred at (x, y), grown by e on both ends of direction d
proc gb_pad {layer x y s e d} {
  set hx [expr {$s/2.0 + ($d eq "h" ? $e : 0)}]
  set hy [expr {$s/2.0 + ($d eq "v" ? $e : 0)}]
  gb_rect $layer [expr {$x-$hx}] [expr {$y-$hy}] [expr {$x+$hx}] [expr {$y+$hy}]
}

# A substrate (psub) or n-well (nsub) tap: a horizontal strip from x0 to x1 centred on y,
# contacted along its length through local interconnect to a metal1 strip of width m1w.
# Local interconnect overlaps the contact strip by 0.08 at both ends (li.5). The n-well
# around an n-tap is the caller's.
proc gb_tap {kind x0 x1 y {m1w 0.34}} {
  if {$kind eq "psub"} {set d psd; set c psc} else {set d nsd; set c nsc}
  gb_rect $d $x0 [expr {$y-0.205}] $x1 [expr {$y+0.205}]
  gb_rect $c [expr {$x0+0.12}] [expr {$y-0.085}] [expr {$x1-0.12}] [expr {$y+0.085}]
  gb_rect locali [expr {$x0+0.04}] [expr {$y-0.085}] [expr {$x1-0.04}] [expr {$y+0.085}]
  gb_rect metal1 [expr {$x0+0.06}] [expr {$y-$m1w/2.0}] [expr {$x1-0.06}] [expr {$y+$m1w/2.0}]
  gb_rect mcon [expr {$x0+0.12}] [expr {$y-0.085}] [expr {$x1-0.12}] [expr {$y+0.085}]
}
