# gb_slice.tcl: the bit slice, assembled

set gb_root [pwd]
foreach f {gb_draw gb_bitcell gb_array gb_foot gb_sa} {
  source [file join $gb_root layout $f.tcl]
}
file mkdir [file join $gb_root build layout]
cd [file join $gb_root build layout]

drc off
set gbf_ox 0.0
set gbf_oy 0.0
# the sense amplifier first, as its own cell (gb_sa.mag, gb_sa.gds)
gb_sa_draw
gds write gb_sa.gds

load gb_slice -silent
select top cell
# a fresh drawing every run: the cell starts empty
erase *
snap internal

# channel between foot and column: BL and BLB step on met2 to the column's lines
set ch_h 1.4       ;# channel height: two met2 steps (0.26 um) and the met1 VSS strap, spaced
set gb_foot_x0 0.0
# gb_sa at the foot's origin, instance xsa as in the schematic; the ports of the slice that
# it carries are labelled again here on short pieces of the same metal (LVS takes the top
# cell's labels): SAE and SAP_B at the left edge, SO_R and SO_S at the bottom edge
box ${gb_foot_x0}um 0um ${gb_foot_x0}um 0um
set inst [getcell gb_sa child 0 0]
select cell $inst
identify xsa
select clear
gb_rect metal3 $gb_foot_x0 [expr {5.1-1.44}] [expr {$gb_foot_x0+0.33}] [expr {5.1-1.11}]
gb_label SAE metal3 [expr {$gb_foot_x0+0.15}] [expr {5.1-1.275}]
gb_rect metal3 $gb_foot_x0 [expr {10.0+$gb_sa_dy-0.165}] [expr {$gb_foot_x0+0.33}] [expr {10.0+$gb_sa_dy+0.165}]
gb_label SAP_B metal3 [expr {$gb_foot_x0+0.15}] [expr {10.0+$gb_sa_dy}]
foreach x {2.62 9.38} nm {SO_R SO_S} {
  gb_rect metal2 [expr {$gb_foot_x0+$x-0.13}] 0 [expr {$gb_foot_x0+$x+0.13}] 0.3
  gb_label $nm metal2 [expr {$gb_foot_x0+$x}] 0.1
}
gb_foot_draw $gb_foot_x0 0.0

# the column, centred on the foot's BL/BLB pair
set fb  [expr {$gb_foot_x0 + $gb_foot_bl_x}]
set fbb [expr {$gb_foot_x0 + $gb_foot_blb_x}]
# the column's bitline pair is symmetric about its centre (gb_bitcell.tcl)
set ax [expr {round(200.0 * (($fb + $fbb) / 2.0 - $gb_bitcell_w / 2.0)) / 200.0}]
if {$ax < 0} { set ax 0.0 }
set y_top [expr {$gb_foot_h}]
set ay [expr {$y_top + $ch_h}]
gb_array_draw $ax $ay

# BL and BLB: up from the foot's stubs, across at y_j, up into the column
set hw [expr {$gb_array_m2_w / 2.0}]
set y_j [expr {$y_top + 0.25}]
foreach {xf xa} [list $fb [expr {$ax + $gb_array_bl_x}] $fbb [expr {$ax + $gb_array_blb_x}]] {
  gb_rect metal2 [expr {$xf - $hw}] [expr {$y_top - 0.01}] [expr {$xf + $hw}] [expr {$y_j + 2*$hw}]
  gb_rect metal2 [expr {min($xf, $xa) - $hw}] $y_j [expr {max($xf, $xa) + $hw}] [expr {$y_j + 2*$hw}]
  gb_rect metal2 [expr {$xa - $hw}] $y_j [expr {$xa + $hw}] [expr {$ay + 0.01}]
}

# VSS: the column's VSS line down to a met1 strap in the channel, which meets the foot's VSS
# drop (met2) carried up from the foot's top VSS rail at gb_foot_vss_x
set xv [expr {$ax + $gb_array_vss_x}]
set xf [expr {$gb_foot_x0 + $gb_foot_vss_x}]
set s0 [expr {$y_top + 0.72}]
set s1 [expr {$s0 + 0.32}]
gb_rect metal2 [expr {$xv - 0.13}] $s0 [expr {$xv + 0.13}] [expr {$ay + 0.01}]
gb_rect metal1 [expr {min($xv, $xf) - 0.16}] $s0 [expr {max($xv, $xf) + 0.16}] $s1
foreach x [list $xv $xf] {
  gb_rect via1 [expr {$x - 0.13}] [expr {$s0 + 0.03}] [expr {$x + 0.13}] [expr {$s1 - 0.03}]
}
gb_rect metal2 [expr {$xf - 0.14}] [expr {$gb_foot_vss_y}] [expr {$xf + 0.14}] $s1

# wordlines out to the slice's left edge
if {$ax > 0} {
  foreach y $gb_array_wl_y {
    set yc [expr {$ay + $y}]
    gb_rect metal1 0.0 [expr {$yc - 0.115}] [expr {$ax + 0.3}] [expr {$yc + 0.115}]
  }
}

select top cell
set bb [box values]
puts "gb_slice: [expr {([lindex $bb 2] - [lindex $bb 0]) / 200.0}] x [expr {([lindex $bb 3] - [lindex $bb 1]) / 200.0}] um"
save gb_slice
writeall force
gds write gb_slice.gds
quit -noprompt
