# WORST SLACK PER CORNER
set out [open $::env(REPORTS_DIR)/corner_slack.txt w]
foreach corner $::env(CORNERS) {
  puts $out "$corner setup [worst_slack -corner $corner -max]"
  puts $out "$corner hold [worst_slack -corner $corner -min]"
}
close $out

foreach corner $::env(CORNERS) {
  report_checks -corner $corner -path_delay max -format full_clock_expanded \
    > $::env(REPORTS_DIR)/corner_${corner}_setup.rpt
  report_checks -corner $corner -path_delay min -format full_clock_expanded \
    > $::env(REPORTS_DIR)/corner_${corner}_hold.rpt
}
