# gb_sa.tcl: the sense amplifier

set gb_sa_dy 6.7   ;# how far the VDDP rail and all above it stand higher than in the one-row foot

# Draw cell gb_sa about its axis x = X. The NMOS pair is a 2 x 2 cross-quad with two dummies a
# side on each row. ST and SB are mirror images except where they cross the axis, which
# they cannot do at one height.
proc gb_sa_draw {} {
  global gbf_ox gbf_oy gbf_w gb_sa_dy
  set save_ox $gbf_ox
  set save_oy $gbf_oy
  set gbf_ox 0.0
  set gbf_oy 0.0
  set gbf_w 12.0
  set X 6.0
  set dy $gb_sa_dy

  load gb_sa -silent
  select top cell
  erase *

  # VSS rail with its substrate tap
  gbf_r metal1 0 0 $gbf_w 0.6
  gbf_tap psub 0.2 [expr {$gbf_w - 0.2}] 0.3 0.6

  # ---- the cross-quad -------------------------------------------------------------------
  set yr1 2.55      ;# lower row: D D A B D D, gate contacts below
  set yr2 7.65      ;# upper row: D D B A D D, gate contacts above
  set yf 5.1        ;# foot device between them
  set p1 [expr {$yr1 - 1.025}]
  set p2 [expr {$yr2 + 1.025}]
  set xt 2.7        ;# ST (left) and SB (right) tracks beside the quad, met2
  set xv 2.15       ;# VSS drops beside the quad, met1
  foreach {nm k} {xdl1 -2.5 xdl2 -1.5 xnst_a1 -0.5 xnsb_b1 0.5 xdr2 1.5 xdr1 2.5} {
    gbf_fet nfet $nm [expr {$X + $k*0.59}] $yr1 1.5 0.3 s
  }
  foreach {nm k} {xdl3 -2.5 xdl4 -1.5 xnsb_b2 -0.5 xnst_a2 0.5 xdr4 1.5 xdr3 2.5} {
    gbf_fet nfet $nm [expr {$X + $k*0.59}] $yr2 1.5 0.3 n
  }

  # drain groups: each row's three strips a side joined by a met1 bar across the dummies
  foreach y [list $yr1 [expr {$yr2 - 0.1}] [expr {$yr2 + 0.35}]] s {0 -1 1} {
    if {$s <= 0} { gbf_hb metal1 $y [expr {$X-1.885}] [expr {$X-0.475}] }
    if {$s >= 0} { gbf_hb metal1 $y [expr {$X+0.475}] [expr {$X+1.885}] }
  }
  # lower row: ST's group (left) and SB's (right) straight out to their tracks in met2
  gbf_v1 [expr {$X-1.18}] $yr1 h h
  gbf_hb metal2 $yr1 [expr {$X-$xt}] [expr {$X-1.18}] 0.26
  gbf_v1 [expr {$X+1.18}] $yr1 h h
  gbf_hb metal2 $yr1 [expr {$X+1.18}] [expr {$X+$xt}] 0.26
  # upper row: SB's group (left, bar at yr2-0.1) and ST's (right, bar at yr2+0.35) cross over
  # the row to the far tracks in met2
  set ya [expr {$yr2 - 0.1}]
  set yb [expr {$yr2 + 0.35}]
  gbf_v1 [expr {$X-1.18}] $ya h h
  gbf_hb metal2 $ya [expr {$X-1.18}] [expr {$X+$xt}] 0.26
  gbf_v1 [expr {$X+1.18}] $yb h h
  gbf_hb metal2 $yb [expr {$X-$xt}] [expr {$X+1.18}] 0.26

  # gates, lower row: B's (ST, right of the axis) in met2 at the pads to the ST track; A's
  # (SB, left) a met1 stub down to 1.0, then met2 to the SB track
  set ys 1.0
  gbf_v1 [expr {$X+0.295}] $p1 h h
  gbf_hb metal2 $p1 [expr {$X-$xt}] [expr {$X+0.295}] 0.26
  gbf_vb metal1 [expr {$X-0.295}] $ys $p1
  gbf_v1 [expr {$X-0.295}] $ys v h
  gbf_hb metal2 $ys [expr {$X-0.295}] [expr {$X+$xt}] 0.26
  # gates, upper row: B's (ST, left) and A's (SB, right) straight out in met2
  gbf_v1 [expr {$X-0.295}] $p2 h h
  gbf_hb metal2 $p2 [expr {$X-$xt}] [expr {$X-0.295}] 0.26
  gbf_v1 [expr {$X+0.295}] $p2 h h
  gbf_hb metal2 $p2 [expr {$X+0.295}] [expr {$X+$xt}] 0.26
  # dummy gates on VSS: lower row's pads joined in pairs and dropped to the rail; upper row's
  # joined out to the VSS drops
  foreach s {-1 1} {
    gbf_hb metal1 $p1 [expr {$X+$s*0.74}] [expr {$X+$s*1.62}]
    gbf_vb metal1 [expr {$X+$s*1.18}] 0.6 $p1
    gbf_hb metal1 $p2 [expr {$X+$s*0.74}] [expr {$X+$s*($xv+0.115)}]
    gbf_vb metal1 [expr {$X+$s*$xv}] 0.6 [expr {$p2+0.115}]
  }
  # the tracks beside the quad, from under the lower row to the upper row's gate line
  foreach s {-1 1} {
    gbf_vb metal2 [expr {$X+$s*$xt}] [expr {$ys-0.13}] [expr {$p2+0.13}] 0.28
  }

  # Foot xnft: two 2 um fingers sharing the drain strip (FOOT) on the axis, sources outward
  # to the VSS drops; the generator puts one gate contact below, one above. SAE comes to each
  # through a met1 bar and a via stack 1 um off the axis, mirror images, onto a met3 line
  # across the whole cell; the two lines join at the left edge.
  gbf_place xnft [expr {$gbf_ox+$X}] [expr {$gbf_oy+$yf}] 0 sky130_fd_pr__nfet_01v8 \
    w 2 l 0.15 nf 2 guard 0 topc 0 botc 1
  foreach s {-1 1} {
    gbf_hb metal1 $yf [expr {$X+$s*0.48}] [expr {$X+$s*($xv+0.115)}]
    set yg [expr {$yf + $s*1.275}]
    gbf_hb metal1 $yg [expr {$X+$s*0.24}] [expr {$X+$s*1.0}]
    gbf_v1 [expr {$X+$s*1.0}] $yg h h
    gbf_v2 [expr {$X+$s*1.0}] $yg h
    gbf_hb metal3 $yg 0 [expr {$gbf_w-0.2}] 0.33
  }
  gbf_r metal3 0 [expr {$yf-1.44}] 0.33 [expr {$yf+1.44}]
  gbf_lab SAE metal3 0.15 [expr {$yf-1.275}]

  # FOOT: the axis line, met2, from the lower row's centre strip through the foot's drain to
  # the upper row's
  set yf1 [expr {$yr1 + 0.45}]
  set yf2 [expr {$yr2 - 0.55}]
  gbf_v1 $X $yf1 v v
  gbf_v1 $X $yf v v
  gbf_v1 $X $yf2 v v
  gbf_vb metal2 $X $yf1 $yf2 0.26
  gbf_lab FOOT metal2 $X [expr {$yf + 0.6}]

  # Output NMOS xnor (SO_R = !ST) and xnos (SO_S = !SB), 3 um, outside the tracks: sources on
  # the rail, drains on the output tracks (met2, to the bottom edge), gates to their node's track
  set yo 2.6
  foreach s {-1 1} nm {xnor xnos} {
    set xo [expr {$X + $s*3.6}]
    gbf_fet nfet $nm $xo $yo 3 0.15 n
    gbf_vb metal1 [expr {$xo+$s*0.22}] 0.6 [expr {$yo-1.5}]
    gbf_v1 [expr {$xo-$s*0.22}] [expr {$yo-1.0}]
    gbf_vb metal2 [expr {$xo-$s*0.22}] 0 [expr {$dy + 7.4}] 0.26
    set yg [expr {$yo+1.5+0.275}]
    gbf_hb metal1 $yg [expr {$xo+$s*0.145}] [expr {$X+$s*($xt-0.16)}]
    gbf_v1 [expr {$X+$s*$xt}] $yg h v
  }

  # Hold caps xcst (ST) and xcsb (SB), 2.6 x 2.6, mirror images about the axis over the upper
  # row, 1.34 um or more from the SAE lines below and the landing pads above: top plates
  # (met4) up to the node tracks, bottom plates (met3, VSS) joined into one plate and tied
  # to the VSS rail at the outer edges.
  set yc 9.25
  set yl 12.2
  gbf_place xcst [expr {$gbf_ox+$X-2.5}] [expr {$gbf_oy+$yc}] h sky130_fd_pr__cap_mim_m3_1 w 2.6 l 2.6
  gbf_place xcsb [expr {$gbf_ox+$X+2.5}] [expr {$gbf_oy+$yc}] 0 sky130_fd_pr__cap_mim_m3_1 w 2.6 l 2.6
  gbf_r metal3 [expr {$X-0.5}] [expr {$yc-1.5}] [expr {$X+0.5}] [expr {$yc+1.5}]
  foreach s {-1 1} {
    set xc [expr {$X+$s*1.65}]
    gbf_vb metal4 $xc $yc $yl 0.4
    gbf_r metal3 [expr {$xc-0.25}] [expr {$yl-0.25}] [expr {$xc+0.25}] [expr {$yl+0.25}]
    gbf_v3 $xc $yl v
    gbf_v2 $xc $yl v
    set xb [expr {$X+$s*4.37}]
    gbf_v2 $xb $yc v
    gbf_vb metal2 $xb 0.3 $yc 0.28
    gbf_v1 $xb 0.3
  }

  gbf_lab VSS metal1 0.15 0.3
  gbf_lab SO_R metal2 [expr {$X-3.38}] 0.1
  gbf_lab SO_S metal2 [expr {$X+3.38}] 0.1

  # ---- PMOS cross pair: A B B A in one row under the VDDP rail --------------------------
  # A = xpst2 (drain ST, gate SB), B = xpsb2 (drain SB, gate ST), 1 um fingers at L = 0.15,
  # ten fingers on one diffusion: D D A B D D B A D D. Strips from the left: VDDP VDDP ST
  # VDDP SB VDDP SB VDDP ST VDDP VDDP, every dummy's gate on VDDP: each A finger's drain
  # strip is shared with an outer dummy, each B finger's with a centre dummy, so ST and SB
  # carry the same diffusion and dummy overlap. The pitch is 0.8 um, not the generator's
  # 0.44, so that the gate contacts fit on one side: each gap between fingers holds both
  # devices' contact strips, joined by painted diffusion and met1. Gate contacts below the
  # row, the centre dummies' above it, on the rail. ST's and SB's wiring is each its own
  # mirror image about the axis.
  set yc 10.4
  set yB [expr {$yc - 0.82}]
  set yB2 [expr {$yc - 1.22}]
  set P 0.8
  set yd0 [expr {$yc - 0.5}]
  set yd1 [expr {$yc + 0.5}]
  set yv [expr {$dy + 4.9}]
  set xt2 2.9   ;# node tracks beside the row
  gbf_r nwell 0 8.9 $gbf_w [expr {$dy + 4.6}]
  foreach {nm k} {xdpl1 -4.5 xdpl2 -3.5 xpst2_a1 -2.5 xpsb2_b1 -1.5
                  xpsb2_b2 1.5 xpst2_a2 2.5 xdpr2 3.5 xdpr1 4.5} {
    gbf_fet pfet $nm [expr {$X + $k*$P}] $yc 1 0.15 s
  }
  gbf_fet pfet xdpcl [expr {$X - 0.5*$P}] $yc 1 0.15 n
  gbf_fet pfet xdpcr [expr {$X + 0.5*$P}] $yc 1 0.15 n
  foreach k {-4 -3 -2 -1 0 1 2 3 4} {
    set xs [expr {$X + $k*$P}]
    gbf_r pdiff [expr {$xs-0.08}] $yd0 [expr {$xs+0.08}] $yd1
    gbf_r metal1 [expr {$xs-0.295}] $yd0 [expr {$xs+0.295}] $yd1
  }
  # centre strip and the centre dummies' gates up to the rail
  gbf_r metal1 [expr {$X-0.295}] $yd1 [expr {$X+0.295}] $yv
  gbf_r metal1 [expr {$X-0.545}] [expr {$yc+0.705}] [expr {$X+0.545}] $yv
  foreach s {-1 1} {
    # VDDP strips up to the rail; the outer dummies' gates joined to them below the row
    foreach k {2 4} {
      set xs [expr {$X + $s*$k*$P}]
      gbf_r metal1 [expr {$xs-0.295}] $yd1 [expr {$xs+0.295}] $yv
    }
    gbf_vb metal1 [expr {$X + $s*(4.5*$P+0.22)}] $yd1 $yv
    gbf_r metal1 [expr {$X+$s*2.84}] [expr {$yB-0.115}] [expr {$X+$s*(4.5*$P+0.335)}] $yd0
    gbf_hb metal1 $yB [expr {$X+$s*3.5*$P}] [expr {$X+$s*4.5*$P}]
    # ST: drain strips up to its met2 bar, gate pads joined below the row and raised to it
    gbf_v1 [expr {$X + $s*3*$P}] [expr {$yc+0.3}]
    gbf_v1 [expr {$X + $s*1.25}] $yB h v
    gbf_vb metal2 [expr {$X + $s*1.25}] $yB [expr {$yc+0.3}] 0.26
    # SB: drain strips down in met2 to its met1 bar, gate pads down to it
    gbf_v1 [expr {$X + $s*$P}] [expr {$yc-0.2}]
    gbf_vb metal2 [expr {$X + $s*$P}] $yB2 [expr {$yc-0.2}] 0.26
    gbf_v1 [expr {$X + $s*$P}] $yB2 h v
    gbf_vb metal1 [expr {$X + $s*2.5*$P}] $yB2 $yB
  }
  gbf_hb metal1 $yB [expr {$X-1.41}] [expr {$X+1.41}]
  gbf_hb metal2 [expr {$yc+0.3}] [expr {$X-$xt2-0.14}] [expr {$X+3*$P+0.13}] 0.26
  gbf_hb metal1 $yB2 [expr {$X-2.5*$P-0.145}] [expr {$X+$xt2+0.13}]
  gbf_v1 [expr {$X+$xt2}] $yB2 h v
  # node tracks from the quad's upper gate lines past the pair's row, then at 1.65 up to the
  # node bars
  foreach s {-1 1} {
    gbf_vb metal2 [expr {$X+$s*$xt2}] [expr {$p2-0.13}] 11.54 0.28
    gbf_hb metal2 11.4 [expr {$X+$s*1.51}] [expr {$X+$s*($xt2+0.14)}] 0.28
  }
  # VSS columns (met2) up to the foot's
  foreach s {-1 1} {
    gbf_vb metal2 [expr {$X+$s*4.37}] 9.0 [expr {$dy+4.13}] 0.28
  }

  # ---- from the VDDP rail up: drawn dy higher -------------------------------------------
  set gbf_oy $dy
  foreach s {-1 1} {
    gbf_vb metal2 [expr {$X+$s*1.65}] [expr {11.26-$dy}] 8.82 0.28
  }
  gbf_lab ST metal2 [expr {$X-1.65}] 6.5
  gbf_lab SB metal2 [expr {$X+1.65}] 6.5

  # VDDP rail with the n-well tap; the n-well over the PMOS row, joined to the pair's
  gbf_r nwell 0 4.6 $gbf_w 10.6
  gbf_r metal1 0 4.9 $gbf_w 5.5
  gbf_tap nsub 0.2 [expr {$gbf_w - 0.2}] 5.2 0.6

  # PMOS row, diffusions' tops aligned at 7.9 so that the gate contacts line up at 8.22.
  # xpeq on the axis (ST | SB), then the precharge xpst/xpsb, then the output PMOS xpor/xpos
  # over their NMOS, drains on the same output track.
  set yt 7.9
  set yg 8.22
  gbf_fet pfet xpeq $X [expr {$yt-0.5}] 1 0.15 n
  foreach s {-1 1} p1 {xpst xpsb} po {xpor xpos} {
    gbf_fet pfet $p1 [expr {$X+$s*2.2}] [expr {$yt-1.0}] 2 0.15 n
    gbf_fet pfet $po [expr {$X+$s*3.6}] [expr {$yt-0.5}] 1 0.15 n
    # sources to the VDDP rail
    gbf_vb metal1 [expr {$X+$s*2.42}] 5.5 [expr {$yt-2.0}]
    gbf_vb metal1 [expr {$X+$s*3.82}] 5.5 [expr {$yt-1.0}]
    # node bar (met2) through the equaliser's and the precharge's drains
    foreach xs {0.22 1.98} { gbf_v1 [expr {$X+$s*$xs}] 7.4 }
    gbf_hb metal2 7.4 [expr {$X+$s*0.22}] [expr {$X+$s*1.98}] 0.32
    # output drain onto the output track
    gbf_v1 [expr {$X+$s*3.38}] 7.4
  }

  # SAP_B: the precharge and equaliser gates, each up to the met3 line from the left edge
  set y3 10.0
  foreach xs {-2.2 0 2.2} {
    gbf_v1 [expr {$X+$xs}] $yg
    gbf_vb metal2 [expr {$X+$xs}] $yg $y3 0.26
    gbf_v2 [expr {$X+$xs}] $y3 v
  }
  gbf_hb metal3 $y3 0 [expr {$X+2.365}] 0.33
  gbf_lab SAP_B metal3 0.15 $y3
  gbf_lab VDDP metal1 0.15 5.2

  # Node bars, mirror images about the axis with ST on the left: each node's outer met1 bar
  # at 8.82 (its output PMOS gate, its track); its inner bar on the far side of the axis (ST
  # at 9.3, SB at 9.9) with a via and a met2 link back to its track. The read strips' drops
  # onto these bars are the foot's.
  set yo 8.82
  foreach s {-1 1} ya {9.3 9.9} {
    gbf_vb metal1 [expr {$X+$s*3.6}] $yg $yo 0.29
    gbf_hb metal1 $yo [expr {$X+$s*3.745}] [expr {$X+$s*1.49}]
    gbf_v1 [expr {$X+$s*1.65}] $yo h v
    gbf_hb metal1 $ya [expr {$X-$s*1.555}] [expr {$X+$s*0.6}]
    gbf_v1 [expr {$X+$s*0.6}] $ya h h
    gbf_hb metal2 $ya [expr {$X+$s*0.6}] [expr {$X+$s*1.65}] 0.26
    gbf_vb metal2 [expr {$X+$s*1.65}] $yo 10.03 0.28
  }

  set gbf_ox $save_ox
  set gbf_oy $save_oy
  select top cell
  save gb_sa
}
