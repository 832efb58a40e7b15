# Worst slack of every path group at each corner, after the final report's extraction
set path $::env(REPORTS_DIR)/6_corner_slack.rpt
set report [open $path w]
close $report

foreach corner $::env(CORNERS) {
  foreach check {max min} {
    set report [open $path a]
    puts $report "corner $corner $check"
    close $report
    report_checks -scenes $corner -path_delay $check -format slack_only -digits 4 >> $path
  }
}
