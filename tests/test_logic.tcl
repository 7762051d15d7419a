# Logic and flow report cases

source [file join $here .. flow reports.tcl]
source [file join $here .. bench logic.tcl]

# Give the text of a case file
proc flow_case {name} {
    global here
    return [flow_report::report_text [file join $here cases flow $name]]
}
proc logic_case {name} {
    global here
    return [flow_report::report_text [file join $here cases logic $name]]
}

# Give the slacks of a timing case as corner, check and value
proc slacks {name} {
    set result {}
    dict for {corner values} [flow_report::corner_slacks [flow_case $name]] {
        foreach check {setup hold} {
            lappend result $corner $check [dict get $values $check]
        }
    }
    return $result
}

# Timing reports
case "each corner's worst slack is read, the negative fast hold slack staying negative" {
    slacks timing_slow_first.rpt
} {slow setup 3.2500 slow hold 0.4100 fast setup 20.1000 fast hold -0.0421}
case "the fast corner first and each pair of paths reversed give the same slacks" {
    lsort -stride 3 [slacks timing_fast_first.rpt]
} [lsort -stride 3 {slow setup 3.2500 slow hold 0.4100 fast setup 20.1000 fast hold -0.0421}]
case "the worse corner's setup slack is the slow one in either order" {
    list [flow_report::worst [flow_report::corner_slacks [flow_case timing_slow_first.rpt]] setup] \
        [flow_report::worst [flow_report::corner_slacks [flow_case timing_fast_first.rpt]] setup]
} {{3.2500 slow} {3.2500 slow}}
case "the worse corner's hold slack is the fast one in either order" {
    list [flow_report::worst [flow_report::corner_slacks [flow_case timing_slow_first.rpt]] hold] \
        [flow_report::worst [flow_report::corner_slacks [flow_case timing_fast_first.rpt]] hold]
} {{-0.0421 fast} {-0.0421 fast}}
case "a violated slack printed as -0.0000 reads as -0.0001" {
    near [dict get [flow_report::corner_slacks [flow_case timing_violated_zero.rpt]] fast hold]
} -0.0001
case "a garbled slack fails" {flow_report::corner_slacks [flow_case timing_garbled.rpt]} {error: *cannot parse the slack line '3.2x00*}
case "a corner without hold paths fails" {flow_report::corner_slacks [flow_case timing_no_fast_hold.rpt]} {error: *no hold path at the fast corner}
case "a path cut off before its slack fails" {flow_report::corner_slacks [flow_case timing_no_slack.rpt]} {error: *has no slack}
case "a corner that the flow does not run fails" {flow_report::corner_slacks [flow_case timing_unknown_corner.rpt]} {error: *unknown corner 'typical'}
case "an empty timing report fails" {flow_report::corner_slacks ""} {error: *no setup path at the slow corner}
case "a missing timing report fails" {flow_case no_such_timing.rpt} {error: *no report no_such_timing.rpt}

# Route reports
case "a clean route gives no violations" {
    flow_report::route_violations [flow_case drc_clean.rpt] [flow_case route_clean_log.txt] [flow_case antenna_clean_log.txt]
} 0
case "three DRC violations and two antenna nets give five" {
    flow_report::route_violations [flow_case drc_three.rpt] [flow_case route_three_log.txt] [flow_case antenna_listed_log.txt]
} 5
case "a DRC report that disagrees with the route log fails" {
    flow_report::route_violations [flow_case drc_clean.rpt] [flow_case route_three_log.txt] [flow_case antenna_listed_log.txt]
} {error: *lists 0 violations and the route log 3}
case "a route log without a DRC count fails" {
    flow_report::route_violations [flow_case drc_clean.rpt] [flow_case route_no_count_log.txt] [flow_case antenna_clean_log.txt]
} {error: *no count of DRC violations}
case "a garbled DRC report fails" {flow_report::drc_count [flow_case drc_garbled.rpt]} {error: *cannot parse line 4 of the DRC report*}
case "antenna violations that the log does not count fail" {
    flow_report::route_violations [flow_case drc_clean.rpt] [flow_case route_clean_log.txt] [flow_case antenna_listed_log.txt]
} {error: *antenna report lists violations*}
case "a missing DRC report fails" {flow_case no_such_drc.rpt} {error: *no report no_such_drc.rpt}

# Logic bench logs
set logic_closing [dict get $logic::benches failures closing]
set reset_closing [dict get $logic::benches reset_x_outputs closing]
case "a clean logic log gives no failures" {logic::count [logic_case logic_clean_log.txt] $logic_closing} 0
case "a logic log with two failures gives two" {logic::count [logic_case logic_two_failures_log.txt] $logic_closing} 2
case "a reset log with two unknown outputs gives two" {logic::count [logic_case reset_nan_log.txt] $reset_closing} 2
case "a log cut off before its closing line fails" {logic::count [logic_case logic_cut_off_log.txt] $logic_closing} {error: *no closing line}
case "a fatal stop fails" {logic::count [logic_case logic_fatal_log.txt] $logic_closing} {error: *simulation stopped: FATAL*}
case "an unparsed count fails" {logic::count [logic_case logic_garbled_log.txt] $logic_closing} {error: *no closing line}
case "a bench without checks fails" {logic::count [logic_case logic_no_checks_log.txt] $logic_closing} {error: *made no check}
case "two closing lines fail" {logic::count [logic_case reset_twice_log.txt] $reset_closing} {error: *2 closing lines}
case "a bench that does not compile fails" {
    global here
    set folder [file join $here .. build tests logic]
    file mkdir $folder
    logic::compile $folder no_such_tb
} {error: logic: iverilog failed on no_such_tb*}
