# Corner timing report

# Write the worst setup and hold paths of each corner, with the parasitics of extraction
# The flow's own reports give the worst of both corners, never each one.
set report [file join $::env(REPORTS_DIR) 6_corner_timing.rpt]
file delete -force $report
foreach corner $::env(CORNERS) {
    foreach check {max min} {
        puts "corner_timing: $corner corner, path delay $check"
        report_checks -path_delay $check -corner $corner -group_path_count 3 -format full_clock_expanded -digits 4 >> $report
    }
}
