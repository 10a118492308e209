# gb_foot.tcl: the foot of gb_slice, every device of the slice but its 16 bitcells: the sense
# amplifier gb_sa (xsa) at the bottom, then the read and write passes of both columns (two
# gb_colmux, xm0 on BL/BLB and xm1 on BL1/BLB1), the write driver gb_wdrv (xwd) and the
# precharge gb_precharge (xpre) at the top, next to the array. Magic Tcl on the kit's
# device generators; needs gb_draw.tcl. All coordinates in um.
#
# proc gb_foot_draw {x0 y0} paints the foot into the cell being edited, lower-left at (x0, y0).
# It sets these globals (x positions relative to x0):
#   gb_foot_w, gb_foot_h       the foot's width and height
#   gb_foot_bl_x, gb_foot_blb_x, gb_foot_bl1_x, gb_foot_blb1_x
#                              centres of the met2 bitline stubs (0.26 um wide) that reach the
#                              foot's top edge y0 + gb_foot_h
#   gb_foot_vss_x, gb_foot_vss_y
#                              top end of the right-hand VSS drop (met2, 0.28 um wide) on the
#                              upper VSS rail, clear of other met2 above it up to the top edge
# Ports: control inputs on met3 (QD on met1) reaching the left edge x0 (the timing block and
# the row decoder sit on the left), labelled there; SO_S and SO_R on met2 reaching the bottom edge,
# labelled there; VSS and VDDP on horizontal met1 rails across the whole width. Internal
# nets ST, SB, D, DB, FOOT are labelled too.
#
# Where they are (relative to x0, y0; the centres of lines):
#   VSS rails (met1) y 0-0.6 and 13.3-13.9; VDDP rails (met1) y 4.9-5.5 and 16.5-17.1
#   SAE y 1.15, SAP_B y 10.0, RSEL_B1 y 11.9, RSEL_B0 y 12.62, WSEL1 y 14.35, WSEL0 y 15.775,
#   PRE_B y 18.56 (met3, 0.33 wide); QD y 15.775 (met1, 0.23 wide)
#   SO_R x 2.62, SO_S x 9.38 (met2, 0.26 wide)
# Layers: met1 for device wiring, short bars and the rails; met2 for vertical tracks
# (bitlines, ST/SB, outputs, supply drops); met3 for the horizontal control lines from the
# left edge and the MIM caps' bottom plates; met4 for the caps' top plates.
#
# Device geometry (read from the kit's generator with guard 0, one finger, gate contact on
# one end): the two source/drain strips lie (l + 0.29)/2 either side of the gate, each a
# 0.23 um met1 strip over the diffusion's full width; the gate contact's met1 pad (0.29 um
# across the gate, 0.23 um along it) sits w/2 + 0.275 (nfet) or w/2 + 0.32 (pfet) beyond the
# diffusion's centre; the generated cell's origin lies 0.155 (nfet) or 0.18 (pfet) from the
# diffusion's centre, toward the gate contact.

# ---- placement and painting relative to the foot's origin ---------------------------------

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

# ---- the sense amplifier ------------------------------------------------------------------
# Axis of symmetry at x = X. Rows, bottom up: VSS rail; foot device (turned on its side under
# the pair); the common-centroid NMOS quad between its dummies, the output NMOS outside them;
# VDDP rail; the PMOS row (equaliser on the axis, the cross-coupled pair either side of it,
# the precharge devices, the output PMOS); SAP_B. ST and SB from the PMOS gates up to the read
# row are gbf_nodes's.
# The MIM caps lie over the NMOS rows in met3/met4, mirror images about the axis.
proc gbf_sa {X} {
  global gbf_w
  # VSS rail with its substrate tap, the body contact of every NMOS of the amplifier
  gbf_r metal1 0 0 $gbf_w 0.6
  gbf_tap psub 0.2 [expr {$gbf_w - 0.2}] 0.3 0.6

  # Foot xnft (w 4): turned on its side right under the quad, so that its drain strip (FOOT)
  # faces the pair's sources and its source strip lies on the VSS rail; gate contact on the
  # left, where SAE comes in.
  set yf 1.15
  gbf_fet nfet xnft $X $yf 4 0.15 w
  gbf_r metal1 [expr {$X-2.0}] 0.6 [expr {$X+2.0}] [expr {$yf-0.22}]
  gbf_v1 $X [expr {$yf+0.22}] h v
  # SAE: gate contact -> via1 -> met2 -> via2 -> met3 line to the left edge
  gbf_v1 [expr {$X-2.275}] $yf v h
  gbf_v2 [expr {$X-2.55}] $yf v
  gbf_hb metal2 $yf [expr {$X-2.6}] [expr {$X-2.2}] 0.28
  gbf_hb metal3 $yf 0 [expr {$X-2.55}] 0.33
  gbf_lab SAE metal3 0.15 $yf

  # Cross-coupled NMOS pair xnst (A: drain ST, gate SB) and xnsb (B: drain SB, gate ST), each
  # as two 1.5 um devices in A B B A order on one diffusion (strips ST FOOT SB FOOT ST at
  # 0.59 um pitch), so that both see the same gradients about the axis. A's gate contacts on
  # top (joined by the SB bar), B's at the bottom (joined by the ST bar).
  set yq 2.85
  gbf_fet nfet xnst_a1 [expr {$X-0.885}] $yq 1.5 0.3 n
  gbf_fet nfet xnsb_b1 [expr {$X-0.295}] $yq 1.5 0.3 s
  gbf_fet nfet xnsb_b2 [expr {$X+0.295}] $yq 1.5 0.3 s
  gbf_fet nfet xnst_a2 [expr {$X+0.885}] $yq 1.5 0.3 n
  set ytb [expr {$yq + 1.025}]
  set ybb [expr {$yq - 1.025}]
  # SB: top bar over A's gate contacts, the centre strip rising into it, on to the SB track
  gbf_hb metal1 $ytb [expr {$X-1.03}] [expr {$X+1.81}]
  gbf_vb metal1 $X [expr {$yq+0.75}] $ytb
  gbf_v1 [expr {$X+1.65}] $ytb h v
  # ST: bottom bar under B's gate contacts, the two end strips falling into it, on to the ST track
  gbf_hb metal1 $ybb [expr {$X-1.81}] [expr {$X+1.295}]
  gbf_vb metal1 [expr {$X-1.18}] $ybb [expr {$yq-0.75}]
  gbf_vb metal1 [expr {$X+1.18}] $ybb [expr {$yq-0.75}]
  gbf_v1 [expr {$X-1.65}] $ybb h v
  # FOOT: the two source strips joined in met2, down the axis to the foot device's drain
  gbf_v1 [expr {$X-0.59}] $yq v h
  gbf_v1 [expr {$X+0.59}] $yq v h
  gbf_hb metal2 $yq [expr {$X-0.59}] [expr {$X+0.59}] 0.26
  gbf_vb metal2 $X [expr {$yf+0.22}] $yq 0.26
  gbf_lab FOOT metal2 $X [expr {$yq - 0.5}]

  # Dummies at both ends of the row, all terminals on VSS (gate contact down, strips joined
  # under it, dropped to the rail): the quad's outer devices see the same neighbours as its
  # inner ones.
  foreach s {-1 1} nm {xdl xdr} {
    set xd [expr {$X + $s*2.45}]
    gbf_fet nfet $nm $xd $yq 1.5 0.3 s
    gbf_hb metal1 $ybb [expr {$xd-0.41}] [expr {$xd+0.41}]
    gbf_vb metal1 [expr {$xd-0.295}] $ybb [expr {$yq-0.75}]
    gbf_vb metal1 [expr {$xd+0.295}] $ybb [expr {$yq-0.75}]
    gbf_vb metal1 [expr {$xd + $s*0.295}] 0.6 $ybb
  }

  # Output NMOS xnor (SO_R = !ST) and xnos (SO_S = !SB), 3 um: outside the dummies, sources
  # on the rail, drains on the output tracks (met2, down to the bottom edge), gates to their
  # node's track.
  set yo 2.6
  foreach s {-1 1} nm {xnor xnos} out {SO_R SO_S} trk {-1.65 1.65} {
    set xo [expr {$X + $s*3.6}]
    gbf_fet nfet $nm $xo $yo 3 0.15 n
    gbf_vb metal1 [expr {$xo+$s*0.22}] 0.6 [expr {$yo-1.5}]
    gbf_v1 [expr {$xo-$s*0.22}] [expr {$yo-1.0}]
    set yg [expr {$yo+1.5+0.275}]
    gbf_hb metal1 $yg [expr {$xo+$s*0.145}] [expr {$X+$trk-$s*0.16}]
    gbf_v1 [expr {$X+$trk}] $yg h v
  }

  # VDDP rail with the n-well tap; the n-well over all PMOS of the foot's lower part
  gbf_r nwell 0 4.6 $gbf_w 10.6
  gbf_r metal1 0 4.9 $gbf_w 5.5
  gbf_tap nsub 0.2 [expr {$gbf_w - 0.2}] 5.2 0.6

  # PMOS row, diffusions' tops aligned at 7.9 so that the gate contacts line up at 8.22.
  # xpeq on the axis (ST | SB), the cross-coupled pair xpst2/xpsb2 beside it as mirror images
  # (drains outward on ST/SB, sources inward), then the precharge xpst/xpsb, then the output
  # PMOS xpor/xpos over their NMOS, drains on the same output track.
  set yt 7.9
  set yg 8.22
  gbf_fet pfet xpeq $X [expr {$yt-0.5}] 1 0.15 n
  foreach s {-1 1} p2 {xpst2 xpsb2} p1 {xpst xpsb} po {xpor xpos} {
    gbf_fet pfet $p2 [expr {$X+$s*1.1}] [expr {$yt-1.0}] 2 0.15 n
    gbf_fet pfet $p1 [expr {$X+$s*2.2}] [expr {$yt-1.0}] 2 0.15 n
    gbf_fet pfet $po [expr {$X+$s*3.6}] [expr {$yt-0.5}] 1 0.15 n
    # sources to the VDDP rail
    gbf_vb metal1 [expr {$X+$s*0.88}] 5.5 [expr {$yt-2.0}]
    gbf_vb metal1 [expr {$X+$s*2.42}] 5.5 [expr {$yt-2.0}]
    gbf_vb metal1 [expr {$X+$s*3.82}] 5.5 [expr {$yt-1.0}]
    # node bar (met2) through the equaliser's, the pair's and the precharge's drains
    foreach xs {0.22 1.32 1.98} { gbf_v1 [expr {$X+$s*$xs}] 7.4 }
    gbf_hb metal2 7.4 [expr {$X+$s*0.22}] [expr {$X+$s*1.98}] 0.32
    # output drain onto the output track
    gbf_v1 [expr {$X+$s*3.38}] 7.4
    gbf_vb metal2 [expr {$X+$s*3.38}] 0 7.4 0.26
  }
  gbf_lab SO_R metal2 [expr {$X-3.38}] 0.1
  gbf_lab SO_S metal2 [expr {$X+3.38}] 0.1

  # ST and SB tracks (met2), mirror images: from the quad's bars up through the node bars to the
  # cross-coupling above the PMOS row and on to the read row (gbf_nodes draws that part).
  gbf_vb metal2 [expr {$X-1.65}] $ybb 8.82 0.28
  # SB track carried down to the ST bar's height as well, so both tracks see the same lengths
  gbf_vb metal2 [expr {$X+1.65}] $ybb 8.82 0.28
  gbf_lab ST metal2 [expr {$X-1.65}] 6.5
  gbf_lab SB metal2 [expr {$X+1.65}] 6.5

  # SAP_B: the precharge and equaliser gates, each up to the met3 line from the left edge
  set y3 10.0
  foreach xs {-2.2 0 2.2} {
    gbf_v1 [expr {$X+$xs}] $yg
    gbf_vb metal2 [expr {$X+$xs}] $yg $y3 0.26
    gbf_v2 [expr {$X+$xs}] $y3 v
  }
  gbf_hb metal3 $y3 0 [expr {$X+2.365}] 0.33
  gbf_lab SAP_B metal3 0.15 $y3

  # Hold caps xcst (ST) and xcsb (SB), 2.6 x 2.6, side by side over the NMOS rows, xcst the
  # mirror image of xcsb about the axis: top plates (met4) inward and up to the node tracks,
  # bottom plates (met3, VSS) joined into one plate and tied to the VSS rail at the outer
  # edges. The kit asks 1.34 um from a cap to any other met3: the SAE line passes below,
  # the top plates' landing pads above.
  set yc 4.0
  set yl 6.9
  gbf_place xcst [expr {$::gbf_ox+$X-2.5}] [expr {$::gbf_oy+$yc}] h \
    sky130_fd_pr__cap_mim_m3_1 w 2.6 l 2.6
  gbf_place xcsb [expr {$::gbf_ox+$X+2.5}] [expr {$::gbf_oy+$yc}] 0 \
    sky130_fd_pr__cap_mim_m3_1 w 2.6 l 2.6
  gbf_r metal3 [expr {$X-0.5}] [expr {$yc-1.5}] [expr {$X+0.5}] [expr {$yc+1.5}]
  foreach s {-1 1} {
    set xt [expr {$X+$s*1.65}]
    gbf_vb metal4 $xt $yc $yl 0.4
    gbf_r metal3 [expr {$xt-0.25}] [expr {$yl-0.25}] [expr {$xt+0.25}] [expr {$yl+0.25}]
    gbf_v3 $xt $yl v
    gbf_v2 $xt $yl v
    set xb [expr {$X+$s*4.37}]
    gbf_v2 $xb $yc v
    gbf_vb metal2 $xb 0.3 $yc 0.28
    gbf_v1 $xb 0.3
  }

  gbf_lab VSS metal1 0.15 0.3
  gbf_lab VDDP metal1 0.15 5.2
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
  set h $::gb_foot_h
  foreach xb [list $xbl $xblb $xbl1 $xblb1] nm {BL BLB BL1 BLB1} {
    gbf_vb metal2 $xb 11.8 $h 0.26
    gbf_lab $nm metal2 $xb [expr {$h - 0.1}]
  }
}

# ---- ST and SB between the PMOS row and the read row ------------------------------------------
# One drawing, mirror images about the axis x = X with ST on the left and SB on the right. ST
# reaches, on the left, xpor's gate (X-3.6), its track (X-1.65) and xrt0's strip (X-2.56), and
# on the right xpsb2's gate (X+1.1) and xrt1's strip (X+1.44); SB the mirror images (xpos,
# its track, xrb1 on the right; xpst2, xrb0 on the left). Each node's outer part is a met1
# bar at y 8.82 (gate, track via, strip drop); its inner part on the far side is one met1
# piece from the gate up to the strip with a bar across the axis (ST at y 9.3, SB at 9.9),
# ended by a via to a met2 link over the other node's inner piece to its own track. So each
# node crosses the other once, in met2 over met1, at mirror-image points, and both have the
# same met1 and met2 lengths. The two bars across the axis cannot lie at one height: that is
# where the nodes pass each other. Both tracks end at 10.03, level with the higher bar.
proc gbf_nodes {X xbl xblb xbl1 xblb1} {
  set yg 8.22
  set yo 8.82
  set ytop 10.3
  foreach s {-1 1} ya {9.3 9.9} {
    # outer bar: the output PMOS gate (its met1 riser), the track, the read strip's drop
    gbf_vb metal1 [expr {$X+$s*3.6}] $yg $yo 0.29
    gbf_hb metal1 $yo [expr {$X+$s*3.745}] [expr {$X+$s*1.49}]
    gbf_v1 [expr {$X+$s*1.65}] $yo h v
    gbf_vb metal1 [expr {$X+$s*2.56}] $yo $ytop
    # inner piece on the far side: the pair's gate (-s*1.1) up to the bar, the strip (-s*1.44)
    # down to it, the bar across the axis to a via at s*0.6, a met2 link on to the track
    gbf_vb metal1 [expr {$X-$s*1.1}] $yg $ya 0.29
    gbf_vb metal1 [expr {$X-$s*1.44}] $ya $ytop
    gbf_hb metal1 $ya [expr {$X-$s*1.555}] [expr {$X+$s*0.6}]
    gbf_v1 [expr {$X+$s*0.6}] $ya h h
    gbf_hb metal2 $ya [expr {$X+$s*0.6}] [expr {$X+$s*1.65}] 0.26
    gbf_vb metal2 [expr {$X+$s*1.65}] $yo 10.03 0.28
  }
}

# ---- the whole foot -----------------------------------------------------------------------
proc gb_foot_draw {x0 y0} {
  global gbf_ox gbf_oy gbf_w gb_foot_w gb_foot_h
  global gb_foot_bl_x gb_foot_blb_x gb_foot_bl1_x gb_foot_blb1_x gb_foot_vss_x gb_foot_vss_y
  set gbf_ox $x0
  set gbf_oy $y0
  set gbf_w 12.0
  set gb_foot_w $gbf_w
  set gb_foot_h 19.6
  set gb_foot_bl_x 3.0
  set gb_foot_blb_x 5.0
  set gb_foot_bl1_x 7.0
  set gb_foot_blb1_x 9.0
  set X 6.0
  # the right-hand VSS drop (met2, up from the caps' VSS column to the upper VSS rail): the
  # slice joins the column's VSS line to it, carried on up from (gb_foot_vss_x, gb_foot_vss_y)
  set gb_foot_vss_x [expr {$X + 4.37}]
  set gb_foot_vss_y 13.6
  gbf_sa $X
  gbf_mux $X $gb_foot_bl_x $gb_foot_blb_x $gb_foot_bl1_x $gb_foot_blb1_x
  gbf_nodes $X $gb_foot_bl_x $gb_foot_blb_x $gb_foot_bl1_x $gb_foot_blb1_x
}
