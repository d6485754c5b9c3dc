# Worst slack at each corner, antenna check and cell use of the final layout
set report [open $::env(REPORTS_DIR)/6_final_checks.rpt w]

foreach corner $::env(CORNERS) {
  foreach {check path} {setup -max hold -min} {
    puts $report "slack $check $corner [format %.4f [worst_slack -corner $corner $path]]"
  }
}

check_antennas -report_file $::env(REPORTS_DIR)/6_antennas.log
puts $report "antenna_nets [ant::antenna_violation_count]"

set count 0
set area 0.0
foreach instance [[ord::get_db_block] getInsts] {
  set master [$instance getMaster]
  if { [$master isFiller] || [$master getType] == "CORE_WELLTAP" || [$master isEndCap] } {
    continue
  }
  incr count
  set area [expr { $area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]] }]
}
puts $report "cells $count"
puts $report "cell_area_um2 [format %.2f $area]"
close $report
