# ==============================================================================
# corner_slack.tcl  Worst slack of every path group at each corner
# ==============================================================================

set report $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $report w]

foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set channel [open $report a]
    puts $channel "corner $corner $delay"
    close $channel
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $report
  }
}
