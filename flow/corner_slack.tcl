# ============================================================================
# corner_slack.tcl     Worst endpoint of each path group by corner
# ============================================================================
# Sourced after the flow's final report, whose own slack figures take the
# worst over every corner.

set report [file join $::env(REPORTS_DIR) 6_corner_slack.rpt]
file delete -force $report

foreach corner $::env(CORNERS) {
  set file [open $report a]
  puts $file "Corner: $corner"
  close $file
  report_checks -path_delay min_max -scenes $corner -format end -digits 4 >> $report
}
