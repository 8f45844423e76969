# worst setup and hold slack at each corner, on the extracted parasitics
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  puts $report "corner $corner"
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
