# worst slack of each library corner on the final parasitics
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report "setup_slack_${corner}_ns [format %.4f [sta::worst_slack -max -scene $corner]]"
  puts $report "hold_slack_${corner}_ns [format %.4f [sta::worst_slack -min -scene $corner]]"
}
close $report
