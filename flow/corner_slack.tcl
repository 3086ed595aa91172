# worst slack of each path group at each corner
set corner_report $::env(REPORTS_DIR)/6_corners.rpt
close [open $corner_report w]
foreach corner $::env(CORNERS) {
    foreach side {max min} {
        set out [open $corner_report a]
        puts $out "corner $corner $side"
        close $out
        report_checks -path_delay $side -scenes $corner -format slack_only -digits 4 >> $corner_report
    }
}
