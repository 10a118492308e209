# gb_ctrl kit cells extracted with junctions

# Extract from the kit's layouts because its SPICE cells carry no junction areas, which the
# power-down current needs. Nothing is written into the kit.
set root [pwd]
set kitmag [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd mag]
set out [file join $root build fsm ext]
file mkdir $out

set f [open [file join $root build fsm cells.txt] r]
set cells [split [string trim [read $f]] "\n"]
close $f
if {[llength $cells] == 0} {
  puts "extract_cells: no cells listed"
  exit 1
}

cd $out
foreach cell $cells {
  set cell [string trim $cell]
  if {![regexp {^sky130_fd_sc_hd__\w+$} $cell]} {
    puts "extract_cells: not a sky130_fd_sc_hd cell: $cell"
    exit 1
  }
  file copy -force [file join $kitmag $cell.mag] [file join $out $cell.mag]
  load [file join $out $cell] -silent
  select top cell
  extract all
  # LVS-style netlist (flat cell, real units, ngspice format), with every coupling capacitor
  ext2spice lvs
  ext2spice cthresh 0
  ext2spice -o [file join $out $cell.spice]
  if {![file exists [file join $out $cell.spice]]} {
    puts "extract_cells: ext2spice wrote nothing for $cell"
    exit 1
  }
}
puts "extract_cells: [llength $cells] cells extracted into $out"
quit -noprompt
