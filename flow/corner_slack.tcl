# Worst slack at each corner

set report_file $::env(REPORTS_DIR)/6_corner_slack.rpt
set report [open $report_file w]

# Write one line for each corner and check, in ns
foreach corner $::env(CORNERS) {
  puts $report [format "%s setup %.4f" $corner [worst_slack -corner $corner -max]]
  puts $report [format "%s hold %.4f" $corner [worst_slack -corner $corner -min]]
}
close $report
puts "Corner slack written to $report_file"
