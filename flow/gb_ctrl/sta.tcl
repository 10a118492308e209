# gb_ctrl sign-off timing at one corner
foreach v {GB_CORNER GB_LIB GB_NETLIST GB_SPEF GB_SDC} {
  if {![info exists ::env($v)] || $::env($v) eq ""} {
    puts "gb_sta: $v is not set"
    exit 1
  }
}
foreach v {GB_LIB GB_NETLIST GB_SPEF GB_SDC} {
  if {![file readable $::env($v)]} {
    puts "gb_sta: $v: cannot read $::env($v)"
    exit 1
  }
}
set corner $::env(GB_CORNER)

read_liberty $::env(GB_LIB)
read_verilog $::env(GB_NETLIST)
link_design gb_ctrl
read_sdc $::env(GB_SDC)
# the tree is built: clocks propagated through the clock gate and its buffers
set_propagated_clock [all_clocks]
read_spef $::env(GB_SPEF)
# 5% derate on every cell and net, early and late (the bench's on-chip variation)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Every endpoint must be constrained: check_setup prints unclocked registers, unconstrained
# endpoints, loops and the rest, and answers 1 only when it found none; else the corner fails.
set setup_clean [check_setup -verbose -unconstrained_endpoints -no_clock -multiple_clock \
                   -loops -generated_clocks]
puts "gb_sta $corner check_setup [expr {$setup_clean == 1 ? {clean} : {FAILED}}]"

report_checks -path_delay max -group_path_count 3 -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap input_pins} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

set setup [sta::worst_slack_cmd max]
set hold  [sta::worst_slack_cmd min]
# worst_slack_cmd answers in seconds; a design with no constrained path answers a huge value
foreach {name v} [list setup_ns $setup hold_ns $hold] {
  if {![string is double -strict $v] || abs($v) > 1e-6} {
    puts "gb_sta $corner $name: no constrained path ($v)"
    exit 1
  }
  puts [format "gb_sta %s %s %.4f" $corner $name [expr {$v * 1e9}]]
}
if {$setup_clean != 1} {
  exit 1
}
exit 0
