# gb_array.tcl: the 16-cell column

set gb_array_rows 16

# Paint the column at (x0, y0), row 0 at the bottom, odd rows mirrored in y so that row pairs
# share their n-well and their substrate. Sets the gb_array_* globals (size, met2 line
# centres, wordline y).
proc gb_array_draw {x0 y0} {
  global gb_array_rows gb_array_w gb_array_h gb_array_cell_h gb_array_bl_x gb_array_blb_x \
         gb_array_m2_w gb_array_vdd_x gb_array_vss_x gb_array_sh_w gb_array_wl_y \
         gb_bitcell_w gb_bitcell_h gb_bitcell_bl_x gb_bitcell_vss_x gb_bitcell_vdd_x \
         gb_bitcell_m2_w gb_bitcell_sh_w gb_bitcell_wl_y0 gb_bitcell_wl_y1
  set W $gb_bitcell_w
  set H $gb_bitcell_h
  set gb_array_wl_y {}
  for {set r 0} {$r < $gb_array_rows} {incr r} {
    set flip [expr {$r % 2}]
    gb_bitcell_draw $x0 [expr {$y0 + $r * $H}] $r $flip
    set wl [expr {($gb_bitcell_wl_y0 + $gb_bitcell_wl_y1) / 2.0}]
    if {$flip} { set wl [expr {$H - $wl}] }
    lappend gb_array_wl_y [expr {round(($r * $H + $wl) * 1000) / 1000.0}]
  }

  # VSS tie strip above row 15: met1 across the column, via1 to both shields and to VSS met2.
  # It starts 0.15 um above the last row so that its pads clear the ends of BL and BLB.
  set T  [expr {$y0 + $gb_array_rows * $H}]
  set s0 [expr {$T + 0.15}]
  set s1 [expr {$T + 0.47}]
  set x1 [expr {$x0 + $W}]
  gb_rect metal1 $x0 $s0 $x1 $s1
  set vss [expr {$x0 + $gb_bitcell_vss_x}]
  # the shield vias stand 0.085 um in from the edges: half of via.2 (0.17 um) to those of an
  # abutting column
  foreach {xa xb} [list [expr {$x0 + 0.085}] [expr {$x0 + 0.345}] \
                        [expr {$x1 - 0.345}] [expr {$x1 - 0.085}] \
                        [expr {$vss - 0.13}] [expr {$vss + 0.13}]] {
    gb_rect metal2 $xa $s0 $xb $s1
    gb_rect via1 $xa [expr {$s0 + 0.03}] $xb [expr {$s1 - 0.03}]
  }
  gb_rect metal2 $x0 $T [expr {$x0 + $gb_bitcell_sh_w}] $s1
  gb_rect metal2 [expr {$x1 - $gb_bitcell_sh_w}] $T $x1 $s1
  gb_rect metal2 [expr {$vss - 0.13}] $T [expr {$vss + 0.13}] $s1

  # Port labels, once, on met2 near the bottom edge.
  set yl [expr {$y0 + 0.3}]
  gb_label BL  metal2 [expr {$x0 + $gb_bitcell_bl_x}] $yl
  gb_label BLB metal2 [expr {$x1 - $gb_bitcell_bl_x}] $yl
  gb_label VSS metal2 $vss $yl
  gb_label VDD metal2 [expr {$x0 + $gb_bitcell_vdd_x}] $yl

  set gb_array_w      $W
  set gb_array_h      [expr {$s1 - $y0}]
  set gb_array_cell_h $H
  set gb_array_bl_x   $gb_bitcell_bl_x
  set gb_array_blb_x  [expr {$W - $gb_bitcell_bl_x}]
  set gb_array_m2_w   $gb_bitcell_m2_w
  set gb_array_vdd_x  $gb_bitcell_vdd_x
  set gb_array_vss_x  $gb_bitcell_vss_x
  set gb_array_sh_w   $gb_bitcell_sh_w
}
