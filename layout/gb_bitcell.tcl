# gb_bitcell.tcl: the 6T bitcell

set gb_bitcell_w 4.87   ;# 2 x (edge to access 0.63 + access to inverter 1.0 + to centre 0.805)
set gb_bitcell_h 2.785  ;# pull-down 0.96 + gap 0.935 + pull-up 0.42 + 2 x edge 0.235
# x of features, left half (the right half mirrors them about the centre)
set gb_bitcell_ax_x  0.63   ;# access device origin
set gb_bitcell_inv_x 1.63   ;# pull-down / pull-up origin (shared gate)
set gb_bitcell_bl_x  0.41   ;# BL met2 centre (over the access device's outer terminal)
set gb_bitcell_vss_x 2.235  ;# VSS met2 centre
set gb_bitcell_vdd_x 2.635  ;# VDD met2 centre
set gb_bitcell_m2_w  0.26   ;# BL, BLB, VSS, VDD met2 width
set gb_bitcell_sh_w  0.14   ;# edge shield met2 width
# y of features, unflipped
set gb_bitcell_pd_y  0.715  ;# pull-down origin
set gb_bitcell_ax_y  1.12   ;# access origin (diffusion 0.755..1.175, gate pad met1 1.335..1.565)
set gb_bitcell_pu_y  2.34   ;# pull-up origin
set gb_bitcell_wl_y0 1.335  ;# wordline strap met1, bottom
set gb_bitcell_wl_y1 1.565  ;# wordline strap met1, top

# Drawing state of the cell being painted: origin, mirror in y.
array set gb_bc {x0 0 y0 0 flip 0}

# Local (unflipped, left-half) x and y to global; mx = 1 mirrors x about the cell's centre.
proc gb_bc_x {lx {mx 0}} {
  global gb_bc gb_bitcell_w
  if {$mx} { set lx [expr {$gb_bitcell_w - $lx}] }
  return [expr {$gb_bc(x0) + $lx}]
}
proc gb_bc_y {ly} {
  global gb_bc gb_bitcell_h
  if {$gb_bc(flip)} { set ly [expr {$gb_bitcell_h - $ly}] }
  return [expr {$gb_bc(y0) + $ly}]
}
proc gb_bc_rect {layer lx0 ly0 lx1 ly1 {mx 0}} {
  gb_rect $layer [gb_bc_x $lx0 $mx] [gb_bc_y $ly0] [gb_bc_x $lx1 $mx] [gb_bc_y $ly1]
}
# A via1 centred at local (lx, ly): Magic draws via1 as its 0.26 um met1/met2 overlap; the pads
# add the further 0.03 um that via.5a and met2.5 ask for in one direction (here y).
proc gb_bc_via1 {lx ly {mx 0}} {
  gb_bc_rect via1   [expr {$lx - 0.13}] [expr {$ly - 0.13}] [expr {$lx + 0.13}] [expr {$ly + 0.13}] $mx
  gb_bc_rect metal1 [expr {$lx - 0.13}] [expr {$ly - 0.16}] [expr {$lx + 0.13}] [expr {$ly + 0.16}] $mx
  gb_bc_rect metal2 [expr {$lx - 0.13}] [expr {$ly - 0.16}] [expr {$lx + 0.13}] [expr {$ly + 0.16}] $mx
}

# One half (gb_half): pull-down, pull-up and access device, with the wiring that is the mirror
# image of the other half's. mx = 0: left half (drives Q onto BL); mx = 1: right half (QB, BLB).
proc gb_bc_half {r mx} {
  global gb_bc gb_bitcell_ax_x gb_bitcell_inv_x gb_bitcell_pd_y gb_bitcell_ax_y gb_bitcell_pu_y \
         gb_bitcell_bl_x
  set s [expr {$mx ? "r" : "l"}]
  set a $gb_bitcell_ax_x
  set p $gb_bitcell_inv_x
  # gate contact of the access device toward the wordline strap in the gap
  set up [expr {$gb_bc(flip) ? 0 : 1}]
  set dn [expr {1 - $up}]
  # access: w 0.42 l 0.15 (gb_half: read current vs cell ratio); at the outer side so its outer
  # terminal sits under the bitline and its inner one next to the pull-down drain
  gb_dev sky130_fd_pr__nfet_01v8 xc${r}ax$s [gb_bc_x $a $mx] [gb_bc_y $gb_bitcell_ax_y] \
    w 0.42 l 0.15 nf 1 guard 0 topc $up botc $dn
  # pull-down: w 0.96 l 0.15 (cell ratio 2.3 for read stability); bottom of the cell, drain
  # outward to the storage node, source inward to the VSS bar and p-tap
  gb_dev sky130_fd_pr__nfet_01v8 xc${r}pd$s [gb_bc_x $p $mx] [gb_bc_y $gb_bitcell_pd_y] \
    w 0.96 l 0.15 nf 1 guard 0 topc 0 botc 0
  # pull-up: w 0.42 l 0.2 (weaker than the access device for write; long for leakage); top of
  # the cell on the same gate line, so the two rows of a pair share its n-well
  gb_dev sky130_fd_pr__pfet_01v8 xc${r}pu$s [gb_bc_x $p $mx] [gb_bc_y $gb_bitcell_pu_y] \
    w 0.42 l 0.2 nf 1 guard 0 topc 0 botc 0

  # inverter gate: poly from the pull-down's endcap to the pull-up's
  gb_bc_rect poly [expr {$p - 0.075}] 1.265 [expr {$p + 0.075}] 2.06 $mx
  gb_bc_rect poly [expr {$p - 0.1}] 1.6 [expr {$p + 0.1}] 2.06 $mx
  # storage node: access inner terminal to pull-down drain (li, and met1 that carries the label)
  gb_bc_rect locali 0.765 0.8 1.495 1.1 $mx
  gb_bc_rect metal1 0.735 0.8 1.525 1.1 $mx
  # storage node: pull-down drain to pull-up drain, li column through the gap
  gb_bc_rect locali 1.30 1.0 1.495 2.35 $mx
  # bitline: via1 on the access device's outer terminal
  gb_bc_via1 $gb_bitcell_bl_x 0.965 $mx
}

# Cross-coupling contact on gate (x = mirror of local lx) at row y0..y1 (li/licon height 0.17):
# licon 0.17 with poly 0.08 beyond it in x and 0.05 in y, li 0.08 beyond in x (li.5).
proc gb_bc_gatecont {lx ly0 mx} {
  set ly1 [expr {$ly0 + 0.17}]
  gb_bc_rect poly     [expr {$lx - 0.165}] [expr {$ly0 - 0.05}] [expr {$lx + 0.165}] [expr {$ly1 + 0.05}] $mx
  gb_bc_rect locali   [expr {$lx - 0.165}] $ly0 [expr {$lx + 0.165}] $ly1 $mx
  gb_bc_rect polycont [expr {$lx - 0.085}] $ly0 [expr {$lx + 0.085}] $ly1 $mx
}

# The cell's tap between its two inverters, centred on y (cell coordinates): psub (to VSS,
# under the pull-downs' sources) or nsub (to VDD, in the n-well): diffusion 0.29 x 0.41, its
# contact, local interconnect and mcon up to the met1 bar.
proc gb_bc_tap {kind y} {
  gb_bc_rect ${kind}diff 2.29 [expr {$y - 0.205}] 2.58 [expr {$y + 0.205}]
  gb_bc_rect locali   2.35 [expr {$y - 0.165}] 2.52 [expr {$y + 0.165}]
  gb_bc_rect ${kind}diffcont 2.35 [expr {$y - 0.085}] 2.52 [expr {$y + 0.085}]
  gb_bc_rect mcon     2.35 [expr {$y - 0.085}] 2.52 [expr {$y + 0.085}]
}

# Paint one cell of row r at (x0, y0); flip = 1 mirrors it in y
proc gb_bitcell_draw {x0 y0 r {flip 0}} {
  global gb_bc gb_bitcell_w gb_bitcell_h gb_bitcell_ax_x gb_bitcell_bl_x gb_bitcell_vss_x \
         gb_bitcell_vdd_x gb_bitcell_m2_w gb_bitcell_sh_w gb_bitcell_pd_y gb_bitcell_pu_y \
         gb_bitcell_wl_y0 gb_bitcell_wl_y1
  set gb_bc(x0) $x0
  set gb_bc(y0) $y0
  set gb_bc(flip) $flip
  set W $gb_bitcell_w
  set H $gb_bitcell_h

  gb_bc_half $r 0
  gb_bc_half $r 1

  # Cross-coupling. Lower row (1.385..1.555): Q, from the left drain column to the right gate.
  gb_bc_rect locali 1.30 1.385 [expr {$W - 1.665}] 1.555
  gb_bc_gatecont 1.83 1.385 1
  # Upper row (1.725..1.895): QB, from the right drain column to the left gate.
  gb_bc_rect locali 1.665 1.725 [expr {$W - 1.30}] 1.895
  gb_bc_gatecont 1.83 1.725 0

  # Wordline: met1 strap over both access gate pads, from the left edge (row decoder side).
  gb_bc_rect metal1 0 $gb_bitcell_wl_y0 [expr {$W - $gb_bitcell_ax_x + 0.145}] $gb_bitcell_wl_y1

  # VSS: met1 bar over both pull-down sources and the p-tap between them, via1 to VSS met2.
  # The p-tap (0.29 x 0.41, licon 0.12 inside in y) keeps every nfet of the cell within 2.2 um.
  set py $gb_bitcell_pd_y
  gb_bc_rect metal1 1.735 [expr {$py - 0.2}] [expr {$W - 1.735}] [expr {$py + 0.2}]
  gb_bc_tap psub $py
  gb_bc_via1 $gb_bitcell_vss_x $py

  # VDD: met1 bar over both pull-up sources and the n-tap, via1 to VDD met2; the n-well spans
  # both pull-ups and the tap and runs to the pull-up edge, where the mirrored row continues it.
  set uy $gb_bitcell_pu_y
  gb_bc_rect metal1 1.76 [expr {$uy - 0.2}] [expr {$W - 1.76}] [expr {$uy + 0.2}]
  gb_bc_rect nwell 1.06 [expr {$uy - 0.52}] [expr {$W - 1.06}] [expr {$uy + 0.52}]
  gb_bc_tap nsub $uy
  gb_bc_via1 $gb_bitcell_vdd_x $uy

  # Vertical met2 over the full cell height: shields, bitlines, VSS and VDD.
  set hw [expr {$gb_bitcell_m2_w / 2.0}]
  foreach {xc mx} [list $gb_bitcell_bl_x 0 $gb_bitcell_bl_x 1 $gb_bitcell_vss_x 0 $gb_bitcell_vdd_x 0] {
    gb_bc_rect metal2 [expr {$xc - $hw}] 0 [expr {$xc + $hw}] $H $mx
  }
  gb_bc_rect metal2 0 0 $gb_bitcell_sh_w $H 0
  gb_bc_rect metal2 0 0 $gb_bitcell_sh_w $H 1

  # Storage nodes and wordline, labelled in the cell being edited (the flat extraction keeps them).
  gb_label Q$r  metal1 [gb_bc_x 1.13 0] [gb_bc_y 0.95]
  gb_label QB$r metal1 [gb_bc_x 1.13 1] [gb_bc_y 0.95]
  gb_label WL$r metal1 [gb_bc_x 0.07 0] [gb_bc_y [expr {($gb_bitcell_wl_y0 + $gb_bitcell_wl_y1) / 2}]]
}
