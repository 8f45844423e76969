# Liberty, derate and worst slacks of each corner, on the extracted parasitics
source [file join [file dirname [info script]] corner_derate.tcl]

# The timer gives no direct query for the Liberty a scene times with. The
# delay report of the clock gate's arc prints the operating point it used, and
# exactly one Liberty read must have that point as its default.
proc scene_liberty { scene } {
  sta::redirect_string_begin
  report_dcalc -scene $scene -from clock_gate/CLK -to clock_gate/GCLK -max
  set text [sta::redirect_string_end]
  if { ![regexp {P = (\S+) V = (\S+) T = (\S+)} $text -> process voltage temperature] } {
    return none
  }
  set point [format "%.2f %.2f %.2f" $process $voltage $temperature]

  set files {}
  foreach library [get_libs *] {
    set conditions [sta::LibertyLibrary_default_operating_conditions $library]
    if { $conditions eq "NULL" } {
      continue
    }
    set library_point [format "%.2f %.2f %.2f" \
      [sta::OperatingConditions_process $conditions] \
      [sta::OperatingConditions_voltage $conditions] \
      [sta::OperatingConditions_temperature $conditions]]
    if { $library_point eq $point } {
      lappend files [get_property $library filename]
    }
  }
  if { [llength $files] != 1 } {
    return none
  }
  return [lindex $files 0]
}

# global derates the timer holds for the scene's mode, read back from its own constraints
proc scene_derates { scene path } {
  set scene_mode {}
  foreach mode [sta::get_modes *] {
    if { [lsearch -exact [sta::get_scenes -modes $mode *] $scene] >= 0 } {
      set scene_mode $mode
    }
  }
  if { $scene_mode eq {} } {
    return {"derate early none" "derate late none"}
  }
  set previous [sta::cmd_mode_name]
  sta::set_mode $scene_mode
  write_sdc -no_timestamp $path
  sta::set_mode $previous
  return [sdc_derates $path]
}

set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  puts $report "corner $corner"
  puts $report "liberty [scene_liberty $corner]"
  foreach line [scene_derates $corner $::env(REPORTS_DIR)/6_corner_$corner.sdc] {
    puts $report $line
  }

  foreach side {max min} {
    # a corner with no timed path gives an unbounded slack, written as none
    set slack [sta::time_sta_ui [sta::worst_slack_scene $scene $side]]
    if { abs($slack) > 1e6 } {
      puts $report "worst slack $side none"
    } else {
      puts $report [format "worst slack %s %.4f" $side $slack]
    }
  }
}
close $report
