# Final figures of the routed control

set report_path $::env(REPORTS_DIR)/ragtempsense_control_final.rpt
set report [open $report_path w]

# worst slack at each corner, derates from the SDC
foreach corner $::env(CORNERS) {
  puts $report [format "setup_slack_ns %s %.4f" $corner [sta::worst_slack -max -corner $corner]]
  puts $report [format "hold_slack_ns %s %.4f" $corner [sta::worst_slack -min -corner $corner]]
}

# clock-gating checks of the kit's clock gates behind LATCH and DONE
# The timer checks each gate's enable against its latch. The paths go to a report of their own,
# where the flow bench looks for them, and their worst slack to the final report.
set gates [list]
foreach inst [[ord::get_db_block] getInsts] {
  if { [string match sky130_fd_sc_hd__dlclkp_* [[$inst getMaster] getName]] } {
    lappend gates [$inst getName]
  }
}
puts $report "gating_cells [llength $gates]"
set gating_path $::env(REPORTS_DIR)/ragtempsense_control_gating.rpt
set gating_report [open $gating_path w]
close $gating_report
if { [llength $gates] > 0 } {
  set enables [get_pins [lmap gate $gates { string cat $gate /GATE }]]
  foreach corner $::env(CORNERS) {
    foreach delay {max min} name {gating_setup_slack_ns gating_hold_slack_ns} {
      report_checks -to $enables -path_delay $delay -corner $corner -group_path_count 100 \
        -endpoint_path_count 1 -format full_clock_expanded >> $gating_path
      set worst ""
      foreach path_end [find_timing_paths -to $enables -path_delay $delay -corner $corner \
                          -group_path_count 100 -endpoint_path_count 1] {
        set slack [expr { [$path_end slack] * 1e9 }]
        if { $worst eq "" || $slack < $worst } { set worst $slack }
      }
      if { $worst ne "" } {
        puts $report [format "%s %s %.4f" $name $corner $worst]
      }
    }
  }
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
