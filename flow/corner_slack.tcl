# worst paths of each corner

set corner_report $::env(REPORTS_DIR)/6_corner_slack.rpt
file delete $corner_report

# report the worst path of each group at each corner
foreach corner $::env(CORNERS) {
    report_checks -path_delay max -scenes $corner -format full_clock_expanded -digits 4 >> $corner_report
    report_checks -path_delay min -scenes $corner -format full_clock_expanded -digits 4 >> $corner_report
}
