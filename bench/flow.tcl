# Register flow bench

# Runs the stock OpenROAD flow on the input register in a copy under the run folder, then
# prints the route violations and each corner's worst setup and hold slack with the 5% derate.
source [file join [file dirname [file normalize [info script]]] lib bench.tcl]
source [file join $bench::root flow reports.tcl]

set minutes 7
set folder [file join [bench::setting SIGNOFF_DIR] flow]
set started [clock milliseconds]

# Run the flow
puts "flow: running the flow in $folder"
if {[catch {exec timeout --foreground [expr {$minutes * 60}] sh [file join $bench::root flow run.sh] $folder >@stdout 2>@stderr} message]} {
    puts stderr "flow: the flow failed or passed $minutes minutes: $message"
    exit 1
}
puts "flow: the flow took [expr {([clock milliseconds] - $started) / 1000}] s"

# Read the reports
set reports [file join $folder work reports ihp-sg13g2 olidec_reg base]
set logs [file join $folder work logs ihp-sg13g2 olidec_reg base]
if {[catch {
    set violations [flow_report::route_violations \
        [flow_report::report_text [file join $reports 5_route_drc.rpt]] \
        [flow_report::report_text [file join $logs 5_2_route.log]] \
        [flow_report::report_text [file join $reports drt_antennas.log]]]
    set slacks [flow_report::corner_slacks [flow_report::report_text [file join $reports 6_corner_timing.rpt]]]
} message]} {
    puts stderr "flow: $message"
    exit 1
}
foreach check {setup hold} {
    lassign [flow_report::worst $slacks $check] slack corner
    puts "flow: worst $check slack [format %.4f $slack] ns at the $corner corner"
}

# Print the figures
puts "route_violations = $violations"
foreach corner {slow fast} {
    foreach check {setup hold} {
        puts "${check}_slack_${corner}_ns = [format %.4f [dict get $slacks $corner $check]]"
    }
}
