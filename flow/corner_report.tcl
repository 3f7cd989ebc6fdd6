# Worst slack of each corner

set report $::env(REPORTS_DIR)/6_corner_slack.rpt
file delete -force $report

foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set file [open $report a]
    puts $file "corner $corner path_delay $delay"
    close $file
    report_checks -scenes $corner -path_delay $delay -format slack_only >> $report
  }
}
