# worst path of each corner and check
set report $::env(REPORTS_DIR)/6_corner_slack.rpt
set channel [open $report w]
close $channel
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set channel [open $report a]
    puts $channel "corner $corner $check"
    close $channel
    report_checks -scenes $corner -path_delay $delay -format full_clock_expanded \
      -digits 4 >> $report
  }
}
