# Final figures of the routed control

set report_path $::env(REPORTS_DIR)/ragtempsense_control_final.rpt
set report [open $report_path w]

# worst slack at each corner, derates from the SDC
foreach corner $::env(CORNERS) {
  puts $report [format "setup_slack_ns %s %.4f" $corner [sta::worst_slack -max -corner $corner]]
  puts $report [format "hold_slack_ns %s %.4f" $corner [sta::worst_slack -min -corner $corner]]
}

# antenna check on the final routing
puts $report "antenna_nets [check_antennas -report_file $::env(REPORTS_DIR)/final_antennas.log]"

# cells and area without fill and tap cells
set cells 0
set area 0.0
set block [ord::get_db_block]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [$master isFiller] || [$master isEndCap] || [string match *tapvpwrvgnd* [$master getName]] } {
    continue
  }
  incr cells
  set area [expr { $area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]] }]
}
set die [$block getDieArea]
set die_area [expr { [ord::dbu_to_microns [$die dx]] * [ord::dbu_to_microns [$die dy]] }]
puts $report "cells $cells"
puts $report [format "cell_area_um2 %.1f" $area]
puts $report [format "die_area_um2 %.1f" $die_area]

close $report
puts "ragtempsense: wrote $report_path"
