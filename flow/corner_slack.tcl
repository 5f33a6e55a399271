# ----------------------------------------------------------------------------
# corner_slack.tcl    worst setup and hold slack of each corner
# ----------------------------------------------------------------------------

set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report [format "setup %s %.4f" $corner [sta::worst_slack -max -corner $corner]]
  puts $report [format "hold %s %.4f" $corner [sta::worst_slack -min -corner $corner]]
}
close $report

foreach corner $::env(CORNERS) {
  report_checks -path_delay min_max -scenes $corner -format full_clock_expanded \
    >> $::env(REPORTS_DIR)/6_corner_paths.rpt
}
