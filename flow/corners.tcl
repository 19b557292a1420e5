# Worst slack of each path group at each corner, after extraction
set report $::env(REPORTS_DIR)/6_corners.rpt
file delete $report
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set handle [open $report a]
    puts $handle "Corner $corner $check"
    close $handle
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 3 >> $report
  }
}
