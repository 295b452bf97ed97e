# Timing at each corner
foreach corner $::env(CORNERS) {
  report_checks -path_delay max -scenes $corner -digits 4 -format full_clock_expanded \
    > $::env(REPORTS_DIR)/6_${corner}_setup.rpt
  report_checks -path_delay min -scenes $corner -digits 4 -format full_clock_expanded \
    > $::env(REPORTS_DIR)/6_${corner}_hold.rpt
}
