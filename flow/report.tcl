# CORNERS
define_corners slow fast typical
foreach corner {slow fast typical} {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}

# FINAL DESIGN
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

set report $::env(REPORTS_DIR)/7_corners.rpt
close [open $report w]

proc section {title} {
  set channel [open $::report a]
  puts $channel "\n==== $title"
  close $channel
}

# TIMING
section "parasitics"
report_parasitic_annotation >> $report
foreach corner {slow fast} {
  section "$corner setup"
  report_checks -path_delay max -scenes $corner -format slack_only -digits 3 >> $report
  section "$corner hold"
  report_checks -path_delay min -scenes $corner -format slack_only -digits 3 >> $report
}
foreach corner {slow fast} {
  section "$corner setup path"
  report_checks -path_delay max -scenes $corner -format full_clock_expanded >> $report
  section "$corner hold path"
  report_checks -path_delay min -scenes $corner -format full_clock_expanded >> $report
}

# POWER AND SIZE
# Switching activity of the routed netlist in normal frames, then in power-down with p1 running.
section "typical power"
read_vcd -scope power_bench/dut $::env(NORMAL_VCD)
report_power -scene typical >> $report
section "typical power activity"
report_activity_annotation >> $report
section "power-down power"
read_vcd -scope power_bench/dut $::env(POWER_DOWN_VCD)
report_power -scene typical >> $report
section "power-down power activity"
report_activity_annotation >> $report
section "cell usage"
utl::redirectFileAppendBegin $report
report_cell_usage
utl::redirectFileEnd
section "design area"
utl::redirectFileAppendBegin $report
report_design_area
utl::redirectFileEnd
section "die"
set die [[ord::get_db_block] getDieArea]
set channel [open $report a]
puts $channel [format "die %.2f x %.2f um" \
  [ord::dbu_to_microns [$die dx]] [ord::dbu_to_microns [$die dy]]]
close $channel

# ROUTING
section "antennas"
utl::redirectFileAppendBegin $report
check_antennas
utl::redirectFileEnd

section "unrouted nets"
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
  set terminals [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$terminals > 1 && [$net getWire] eq "NULL"} { incr unrouted }
}
set channel [open $report a]
puts $channel "unrouted nets $unrouted"
close $channel
