# Worst slack at each corner

set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report [format "%s setup %.4f" $corner [worst_slack -corner $corner -max]]
  puts $report [format "%s hold %.4f" $corner [worst_slack -corner $corner -min]]
}
close $report
