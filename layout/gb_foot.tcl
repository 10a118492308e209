# gb_foot.tcl: the slice foot

# ---- placement and painting relative to the foot's origin ---------------------------------

# The kit's generator (guard 0, one finger, gate contact at one end) puts the two strips
# (l + 0.29)/2 either side of the gate, the gate pad w/2 + 0.275 (nfet) or w/2 + 0.32 (pfet)
# beyond the diffusion's centre, and the cell's origin 0.155 (nfet) or 0.18 (pfet) from it.

# Place a one-finger fet with its diffusion centred at (cx, cy) (foot coordinates) and its gate
# contact on side `side` (n, s, e, w). The instance is named `name`.
proc gbf_fet {kind name cx cy w l side} {
  set d [expr {$kind eq "nfet" ? 0.155 : 0.18}]
  switch $side {
    n {set o 0;   set dx 0;           set dy [expr {-$d}]}
    s {set o 180; set dx 0;           set dy $d}
    e {set o 90;  set dx [expr {-$d}]; set dy 0}
    w {set o 270; set dx $d;          set dy 0}
  }
  set ox [expr {$::gbf_ox + $cx - $dx}]
  set oy [expr {$::gbf_oy + $cy - $dy}]
  gbf_place $name $ox $oy $o sky130_fd_pr__${kind}_01v8 w $w l $l nf 1 guard 0 topc 1 botc 0
}

# Generate a device and place it with its own origin at (x, y) (absolute), in orientation o.
proc gbf_place {name x y o type args} {
  box ${x}um ${y}um ${x}um ${y}um
  magic::gencell sky130::$type $name {*}$args
  select cell $name
  set cd [instance list celldef]
  delete
  box ${x}um ${y}um ${x}um ${y}um
  set inst [getcell $cd $o child 0 0]
  select cell $inst
  identify $name
  select clear
}

proc gbf_r {layer xa ya xb yb} {
  gb_rect $layer [expr {$::gbf_ox + $xa}] [expr {$::gbf_oy + $ya}] \
                 [expr {$::gbf_ox + $xb}] [expr {$::gbf_oy + $yb}]
}
# vertical bar of width wd centred on x, from ya to yb; horizontal bar of height ht centred on y
proc gbf_vb {layer x ya yb {wd 0.23}} {
  gbf_r $layer [expr {$x - $wd/2.0}] $ya [expr {$x + $wd/2.0}] $yb
}
proc gbf_hb {layer y xa xb {ht 0.23}} {
  gbf_r $layer $xa [expr {$y - $ht/2.0}] $xb [expr {$y + $ht/2.0}]
}
proc gbf_v1 {x y {d1 v} {d2 v}} {gb_via1 [expr {$::gbf_ox + $x}] [expr {$::gbf_oy + $y}] $d1 $d2}
proc gbf_v2 {x y {d2 h}} {gb_via2 [expr {$::gbf_ox + $x}] [expr {$::gbf_oy + $y}] $d2}
proc gbf_v3 {x y {d3 h}} {gb_via3 [expr {$::gbf_ox + $x}] [expr {$::gbf_oy + $y}] $d3}
proc gbf_lab {name layer x y} {gb_label $name $layer [expr {$::gbf_ox + $x}] [expr {$::gbf_oy + $y}]}
proc gbf_tap {kind xa xb y {m1w 0.34}} {
  gb_tap $kind [expr {$::gbf_ox + $xa}] [expr {$::gbf_ox + $xb}] [expr {$::gbf_oy + $y}] $m1w
}

# ---- read and write passes, write driver, precharge ------------------------------------------
# Bitline tracks (met2) at xbl, xblb, xbl1, xblb1 run from the foot's top edge down to the read
# row. Rows, bottom up: read passes (PMOS, in the amplifier's n-well), VSS rail, write passes
# and the write driver's NMOS, VDDP rail, precharge and the driver's PMOS. In each pass row a
# device sits with one strip under its bitline track, the other (ST, SB, D or DB) inward.
proc gbf_mux {X xbl xblb xbl1 xblb1} {
  global gbf_w
  gbf_r nwell 0 10.0 $gbf_w 13.0

  # Read passes (w 2): xm0's xrt (BL-ST) and xrb (BLB-SB), xm1's on BL1/BLB1; gate contacts on
  # top, joined in pairs (RSEL_B0, RSEL_B1). Their ST and SB strips are joined below the row
  # by gbf_nodes; the bitline tracks end on their strips higher up.
  set yr 11.3
  set yp 12.62
  foreach {nm xb s} [list xrt0 $xbl 1 xrb0 $xblb -1 xrt1 $xbl1 1 xrb1 $xblb1 -1] {
    gbf_fet pfet $nm [expr {$xb + $s*0.22}] $yr 2 0.15 n
    gbf_v1 $xb 11.8
  }
  # RSEL_B0: bar over xm0's gate contacts, stacked vias up to its met3 line at the contacts' height
  gbf_hb metal1 $yp [expr {$xbl+0.075}] [expr {$xblb-0.075}]
  set xr0 [expr {($xbl+$xblb)/2.0}]
  gbf_v1 $xr0 $yp
  gbf_v2 $xr0 $yp v
  gbf_hb metal3 $yp 0 $xr0 0.33
  gbf_lab RSEL_B0 metal3 0.15 $yp
  # RSEL_B1: its met3 line lower, a met2 stub up to xm1's bar
  gbf_hb metal1 $yp [expr {$xbl1+0.075}] [expr {$xblb1-0.075}]
  set xr1 [expr {($xbl1+$xblb1)/2.0}]
  gbf_v1 $xr1 $yp
  gbf_v2 $xr1 11.9 v
  gbf_vb metal2 $xr1 11.9 $yp 0.28
  gbf_hb metal3 11.9 0 $xr1 0.33
  gbf_lab RSEL_B1 metal3 0.15 11.9

  # VSS rail between the read and the write rows, with the substrate tap of the write row
  gbf_r metal1 0 13.3 $gbf_w 13.9
  gbf_tap psub 0.2 [expr {$gbf_w - 0.2}] 13.6 0.6
  gbf_lab VSS metal1 0.15 13.6

  # Write passes (w 1) in the same pattern, gate contacts on top (WSEL0, WSEL1); D strips fall
  # into the D bar (met1) under the row, DB strips rise through stacked vias to the DB line
  # (met3) across the row's middle. The write driver's NMOS sit at the left end, where QD comes
  # in and clear of the bitline tracks: xn1 (QD -> DB), xn2 (DB -> D), sources down to the
  # rail, xn2's drain into the D bar.
  set yw 15.0
  set ywp 15.775
  foreach {nm xb s} [list xwt0 $xbl 1 xwb0 $xblb -1 xwt1 $xbl1 1 xwb1 $xblb1 -1] {
    gbf_fet nfet $nm [expr {$xb + $s*0.22}] $yw 1 0.15 n
    gbf_v1 $xb $yw
  }
  gbf_fet nfet xn1 0.55 $yw 1 0.15 n
  gbf_fet nfet xn2 1.6 $yw 1 0.15 n
  gbf_vb metal1 0.33 13.9 14.5
  gbf_vb metal1 1.38 13.9 14.5
  gbf_hb metal1 14.2 1.705 [expr {$xbl1+0.555}]
  foreach xs [list 1.82 [expr {$xbl+0.44}] [expr {$xbl1+0.44}]] { gbf_vb metal1 $xs 14.2 14.5 }
  gbf_lab D metal1 [expr {$xbl+1.0}] 14.2
  foreach xs [list 0.77 [expr {$xblb-0.44}] [expr {$xblb1-0.44}]] {
    gbf_v1 $xs $yw
    gbf_v2 $xs $yw v
  }
  gbf_hb metal3 $yw 0.77 [expr {$xblb1-0.44}] 0.33
  gbf_lab DB metal3 [expr {$xbl+1.0}] $yw
  # WSEL0: bar over xm0's write gates, stacked vias up to its met3 line at the contacts' height
  gbf_hb metal1 $ywp [expr {$xbl+0.075}] [expr {$xblb-0.075}]
  gbf_v1 $xr0 $ywp
  gbf_v2 $xr0 $ywp v
  gbf_hb metal3 $ywp 0 $xr0 0.33
  gbf_lab WSEL0 metal3 0.15 $ywp
  # WSEL1: met3 line under the DB line, a met2 stub up to xm1's bar
  gbf_hb metal1 $ywp [expr {$xbl1+0.075}] [expr {$xblb1-0.075}]
  gbf_v1 $xr1 $ywp
  gbf_v2 $xr1 14.35 v
  gbf_vb metal2 $xr1 14.35 $ywp 0.28
  gbf_hb metal3 14.35 0 $xr1 0.33
  gbf_lab WSEL1 metal3 0.15 14.35

  # Write driver wiring: QD (met1 from the left edge to both gate contacts of inverter 1,
  # joined in met2 at x 0.2), DB (met2 at x 0.77 from xn1's drain to xp1's, with met1 jogs over
  # to inverter 2's gates), D (met2 at x 1.82 from xn2's drain to xp2's).
  set ypp 18.72
  foreach y [list $ywp $ypp] {
    gbf_hb metal1 $y 0 0.695
    gbf_v1 0.2 $y h v
    set yj [expr {$y + 0.45}]
    gbf_v1 0.77 $yj h v
    gbf_hb metal1 $yj 0.61 1.745
    gbf_vb metal1 1.6 $y $yj 0.29
  }
  gbf_lab QD metal1 0.15 $ywp
  gbf_vb metal2 0.2 $ywp $ypp 0.26
  gbf_vb metal2 0.77 $yw [expr {$ypp+0.45}] 0.26
  gbf_v1 0.77 17.9
  gbf_v1 1.82 $yw
  gbf_v1 1.82 17.9
  gbf_vb metal2 1.82 $yw 17.9 0.26

  # VDDP rail under the precharge row, with its n-well tap
  gbf_r nwell 0 16.3 $gbf_w 19.0
  gbf_r metal1 0 16.5 $gbf_w 17.1
  gbf_tap nsub 0.2 [expr {$gbf_w - 0.2}] 16.8 0.6
  gbf_lab VDDP metal1 0.15 16.8

  # Write driver PMOS xp1, xp2 over their NMOS; sources down to the rail
  gbf_fet pfet xp1 0.55 17.9 1 0.15 n
  gbf_fet pfet xp2 1.6 17.9 1 0.15 n
  gbf_vb metal1 0.33 17.1 17.4
  gbf_vb metal1 1.38 17.1 17.4

  # Precharge xpre at the top, next to the array: xpt (VDDP | BL) and xpb (BLB | VDDP) with
  # their sources outward, the equaliser xeq between the tracks, its strips joined to them in
  # met2; gate contacts joined by the PRE_B bar, stacked vias up to its met3 line.
  set ypr 18.56
  gbf_fet pfet xpt [expr {$xbl-0.22}] 17.82 0.84 0.15 n
  gbf_fet pfet xpb [expr {$xblb+0.22}] 17.82 0.84 0.15 n
  set xq [expr {($xbl+$xblb)/2.0}]
  gbf_fet pfet xeq $xq 18.03 0.42 0.15 n
  gbf_vb metal1 [expr {$xbl-0.44}] 17.1 17.4
  gbf_vb metal1 [expr {$xblb+0.44}] 17.1 17.4
  gbf_v1 $xbl 17.7
  gbf_v1 $xblb 17.7
  gbf_v1 [expr {$xq-0.22}] 18.03
  gbf_v1 [expr {$xq+0.22}] 18.03
  gbf_hb metal2 18.03 $xbl [expr {$xq-0.22}] 0.26
  gbf_hb metal2 18.03 [expr {$xq+0.22}] $xblb 0.26
  gbf_hb metal1 $ypr [expr {$xbl-0.365}] [expr {$xblb+0.365}]
  gbf_v1 $xq $ypr
  gbf_v2 $xq $ypr v
  gbf_hb metal3 $ypr 0 $xq 0.33
  gbf_lab PRE_B metal3 0.15 $ypr

  # Rails joined in met2 at the right end (VDDP) and along the caps' VSS columns (VSS)
  gbf_vb metal2 [expr {$gbf_w - 0.6}] 5.2 16.8 0.28
  gbf_v1 [expr {$gbf_w - 0.6}] 5.2
  gbf_v1 [expr {$gbf_w - 0.6}] 16.8
  foreach s {-1 1} {
    gbf_vb metal2 [expr {$X+$s*4.37}] 4.0 13.6 0.28
    gbf_v1 [expr {$X+$s*4.37}] 13.6
  }

  # Bitline tracks from the read row to the top edge, labelled there
  set h [expr {$::gb_foot_h - $::gb_sa_dy}]
  foreach xb [list $xbl $xblb $xbl1 $xblb1] nm {BL BLB BL1 BLB1} {
    gbf_vb metal2 $xb 11.8 $h 0.26
    gbf_lab $nm metal2 $xb [expr {$h - 0.1}]
  }
}

# ---- ST and SB from gb_sa's cross-coupling bars up to the read row ---------------------------
# gb_sa (layout/gb_sa.tcl) ends each node in met1 bars: the outer bar at y 8.82 (ST on the
# left of the axis X, SB on the right) and the inner bar across the axis (ST at 9.3, SB at
# 9.9). The read strips drop onto them here, mirror images: ST's outer strip (xrt0, X-2.56)
# onto its outer bar, its inner strip (xrt1, X+1.44) onto its inner bar; SB's the same about
# the axis. ST and SB are labelled on their outer drops.
proc gbf_nodes {X xbl xblb xbl1 xblb1} {
  set yo 8.82
  set ytop 10.3
  foreach s {-1 1} ya {9.3 9.9} nm {ST SB} {
    gbf_vb metal1 [expr {$X+$s*2.56}] $yo $ytop
    gbf_vb metal1 [expr {$X-$s*1.44}] $ya $ytop
    gbf_lab $nm metal1 [expr {$X+$s*2.56}] [expr {$yo+0.5}]
  }
}

# ---- the whole foot -----------------------------------------------------------------------
# gb_sa (its own cell, layout/gb_sa.tcl) is placed by gb_slice.tcl at the foot's origin; the
# parts drawn here stand gb_sa_dy higher than in the one-row foot they were drawn for, so
# their coordinates above are those of that foot and gbf_oy carries the shift.
# Sets gb_foot_w, gb_foot_h, the bitline stubs' x and the VSS drop's top end.
proc gb_foot_draw {x0 y0} {
  global gbf_ox gbf_oy gbf_w gb_foot_w gb_foot_h gb_sa_dy
  global gb_foot_bl_x gb_foot_blb_x gb_foot_bl1_x gb_foot_blb1_x gb_foot_vss_x gb_foot_vss_y
  set dy $gb_sa_dy
  set gbf_ox $x0
  set gbf_oy [expr {$y0 + $dy}]
  set gbf_w 12.0
  set gb_foot_w $gbf_w
  set gb_foot_h [expr {19.6 + $dy}]
  set gb_foot_bl_x 3.0
  set gb_foot_blb_x 5.0
  set gb_foot_bl1_x 7.0
  set gb_foot_blb1_x 9.0
  set X 6.0
  # the right-hand VSS drop (met2, up from the caps' VSS column to the upper VSS rail): the
  # slice joins the column's VSS line to it, carried on up from (gb_foot_vss_x, gb_foot_vss_y)
  set gb_foot_vss_x [expr {$X + 4.37}]
  set gb_foot_vss_y [expr {13.6 + $dy}]
  gbf_mux $X $gb_foot_bl_x $gb_foot_blb_x $gb_foot_bl1_x $gb_foot_blb1_x
  gbf_nodes $X $gb_foot_bl_x $gb_foot_blb_x $gb_foot_bl1_x $gb_foot_blb1_x
  set gbf_oy $y0
}
