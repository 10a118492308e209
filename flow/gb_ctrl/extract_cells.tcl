# gb_ctrl's cells from the kit's Magic layouts, extracted with their junctions (ad, as, pd,
# ps) and wiring capacitance, for gb_ctrl's mapped netlist on transistors (tools/v2spice.py).
# The kit's own SPICE cells carry no junction areas, so they would leave out the junction
# leakage and capacitance that the power-down current counts.
#
# Run from the project's root (make fsm_spice):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#     flow/gb_ctrl/extract_cells.tcl
# Reads build/fsm/cells.txt (one kit cell name a line). Each cell's .mag is copied from the
# kit into build/fsm/ext/ and extracted there, so nothing is written into the kit; ext2spice
# writes build/fsm/ext/<cell>.spice. Nothing written here is committed.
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
