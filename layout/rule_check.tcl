# Layout rule check driver

# Usage: tclsh layout/rule_check.tcl ?-top CELL? ?-report FILE? ?-time_limit SECONDS? GDS
# The driver runs layout/rule_check.drc in KLayout on the GDS, reads the report database that
# KLayout writes, and prints two figures. The report goes beside the GDS unless -report names
# another file. A check that cannot run ends the driver with exit 1 and prints no figure.
#
# | Figure                | Rules counted                                  |
# |-----------------------|------------------------------------------------|
# | lu_b_violations       | LU.b                                           |
# | wide_space_violations | M1.e, M1.f, M2.e to M5.e, M2.f to M5.f, TM2.bR |

namespace eval rule_check {
    variable here [file dirname [file normalize [info script]]]
    variable figure_rules {
        lu_b_violations {LU.b}
        wide_space_violations {M1.e M1.f M2.e M2.f M3.e M3.f M4.e M4.f M5.e M5.f TM2.bR}
    }
}

# Print a progress line
proc rule_check::progress {message} {
    puts "rule_check: $message"
    flush stdout
}

# Read the options into a dictionary
proc rule_check::options {arguments} {
    set usage "usage: tclsh layout/rule_check.tcl ?-top CELL? ?-report FILE? ?-time_limit SECONDS? ?-netlist FILE? GDS"
    set options [dict create top olidec_core report {} time_limit 600 netlist {}]
    while {[llength $arguments] > 1} {
        set arguments [lassign $arguments name value]
        switch -- $name {
            -top - -report - -time_limit - -netlist {dict set options [string range $name 1 end] $value}
            default {error "rule_check: unknown option $name\n$usage"}
        }
    }
    if {[llength $arguments] != 1 || [string index [lindex $arguments 0] 0] eq "-"} {
        error "rule_check: no GDS file given\n$usage"
    }
    set gds [file normalize [lindex $arguments 0]]
    dict set options gds $gds
    if {[dict get $options report] eq ""} {
        dict set options report [file rootname $gds].rules.lyrdb
    }
    dict set options report [file normalize [dict get $options report]]
    if {![string is integer -strict [dict get $options time_limit]] || [dict get $options time_limit] <= 0} {
        error "rule_check: the time limit '[dict get $options time_limit]' is not a whole number of seconds"
    }
    if {[dict get $options top] eq ""} {
        error "rule_check: no top cell given"
    }
    return $options
}

# Check that the GDS is a readable file
proc rule_check::require_gds {path} {
    if {![file exists $path]} {
        error "rule_check: no GDS file $path"
    }
    if {![file isfile $path] || ![file readable $path]} {
        error "rule_check: cannot read the GDS file $path"
    }
    if {[file size $path] == 0} {
        error "rule_check: the GDS file $path is empty"
    }
}

# Run the rule deck in KLayout and pass its output on as it comes
proc rule_check::run_klayout {options} {
    variable here
    foreach tool {klayout timeout} {
        if {[auto_execok $tool] eq ""} {
            error "rule_check: no $tool on the PATH"
        }
    }
    set report [dict get $options report]
    file mkdir [file dirname $report]
    file delete -force $report
    set limit [dict get $options time_limit]
    set command [list timeout --kill-after=10 $limit klayout -b -r [file join $here rule_check.drc] \
        -rd gds=[dict get $options gds] -rd report=$report -rd top=[dict get $options top] \
        -rd labels=[labels_path $options]]
    progress "running KLayout with a time limit of $limit s"
    set started [clock milliseconds]
    set channel [open |[concat $command [list 2>@1]] r]
    set lines {}
    while {[gets $channel line] >= 0} {
        puts "  $line"
        flush stdout
        lappend lines $line
    }

    # Take the exit status from closing the pipe
    # The time-out tool exits 124 when it stops KLayout, or 137 when it has to kill it, and
    # 128 plus the signal number when KLayout dies of a signal.
    if {[catch {close $channel} message details]} {
        set elapsed [expr {([clock milliseconds] - $started) / 1000.0}]
        set code [dict get $details -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {
                set status [lindex $code 2]
                if {$status == 124 || ($status == 137 && $elapsed >= $limit)} {
                    error "rule_check: KLayout ran out of its time limit of $limit s"
                }
                if {$status > 128} {
                    error "rule_check: KLayout crashed with signal [expr {$status - 128}]"
                }
                error "rule_check: KLayout failed with exit $status: [last_error $lines]"
            }
            CHILDKILLED {
                error "rule_check: KLayout crashed with [lindex $code 2]"
            }
            default {
                error "rule_check: KLayout did not run: $message"
            }
        }
    }
    progress "KLayout took [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
}

# Give the first error line of the KLayout output, or its last line
proc rule_check::last_error {lines} {
    foreach line $lines {
        if {[regexp {^ERROR: (?:In [^:]*: )?(.*)$} $line -> message]} {
            return [string trim $message]
        }
    }
    if {![llength $lines]} {
        return "no output"
    }
    return [lindex $lines end]
}

# Read the report database and give the marker count of each rule
proc rule_check::read_report {path top} {
    variable figure_rules
    if {![file isfile $path]} {
        error "rule_check: KLayout wrote no report $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    # Check the frame of the database
    if {![regexp {^\s*<\?xml[^>]*\?>\s*<report-database>(.*)</report-database>\s*$} $text -> body]} {
        error "rule_check: cannot parse the report $path"
    }
    if {![regexp {<top-cell>([^<]*)</top-cell>} $body -> report_top] || $report_top ne $top} {
        error "rule_check: the report $path is not of cell $top"
    }
    if {![regexp {<items>(.*)</items>} $body -> items]} {
        error "rule_check: the report $path has no item list"
    }

    # Start a count for each rule that the report lists
    set counts [dict create]
    foreach {-> name} [regexp -all -inline {<category>\s*<name>([^<]*)</name>} $body] {
        dict set counts $name 0
    }
    dict for {figure rules} $figure_rules {
        foreach rule $rules {
            if {![dict exists $counts $rule]} {
                error "rule_check: the report $path has no section for $rule"
            }
        }
    }

    # Count the markers of each rule
    set pattern {<item>((?:(?!</item>).)*)</item>}
    if {[string trim [regsub -all $pattern $items {}]] ne ""} {
        error "rule_check: cannot parse the items of the report $path"
    }
    foreach {-> item} [regexp -all -inline $pattern $items] {
        if {![regexp {<category>'?([^<']*)'?</category>} $item -> rule]} {
            error "rule_check: cannot parse the items of the report $path"
        }
        if {![dict exists $counts $rule]} {
            error "rule_check: the report $path has a marker of the unknown rule $rule"
        }
        dict incr counts $rule
    }
    return $counts
}

# Sum the rule counts into the figures
proc rule_check::figures {counts} {
    variable figure_rules
    set figures [dict create]
    dict for {figure rules} $figure_rules {
        set total 0
        foreach rule $rules {
            incr total [dict get $counts $rule]
        }
        dict set figures $figure $total
    }
    return $figures
}

# Give the file where KLayout writes the top cell's labels
proc rule_check::labels_path {options} {
    return [file rootname [dict get $options report]].labels
}

# Give the ports of a subcircuit in a SPICE netlist
proc rule_check::netlist_ports {path top} {
    if {![file isfile $path] || ![file readable $path]} {
        error "rule_check: cannot read the netlist $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set ports {}
    set inside 0
    foreach line [split $text \n] {
        if {!$inside && [string equal -nocase [lindex $line 0] .subckt] && [string equal -nocase [lindex $line 1] $top]} {
            set ports [lrange $line 2 end]
            set inside 1
        } elseif {$inside && [string index $line 0] eq "+"} {
            lappend ports {*}[lrange [string range $line 1 end] 0 end]
        } elseif {$inside} {
            break
        }
    }
    if {!$inside} {
        error "rule_check: the netlist $path holds no subcircuit $top"
    }
    set names {}
    foreach port $ports {
        if {[string first = $port] < 0} {
            lappend names $port
        }
    }
    return $names
}

# Check that the GDS labels every port of the netlist's subcircuit
# It ties the GDS measured here to the netlist that the sign-off extracted from it.
proc rule_check::check_ports {options} {
    set path [labels_path $options]
    if {![file isfile $path]} {
        error "rule_check: KLayout wrote no label file $path"
    }
    set handle [open $path]
    set labels [split [string trim [read $handle]] \n]
    close $handle
    set missing {}
    set ports [netlist_ports [dict get $options netlist] [dict get $options top]]
    foreach port $ports {
        if {[lsearch -exact -nocase $labels $port] < 0} {
            lappend missing $port
        }
    }
    if {[llength $missing] > 0} {
        error "rule_check: the GDS has no label for the ports [join $missing {, }] of [dict get $options top] in [dict get $options netlist]"
    }
    progress "the GDS labels all [llength $ports] ports of [dict get $options top] in [dict get $options netlist]"
}

# Run the check and print the figures
proc rule_check::main {arguments} {
    set options [options $arguments]
    set gds [dict get $options gds]
    require_gds $gds
    progress "checking cell [dict get $options top] of $gds"
    file delete [labels_path $options]
    run_klayout $options
    if {[dict get $options netlist] ne ""} {
        check_ports $options
    } else {
        progress "no netlist given, so the port labels are not compared"
    }

    # Read the report
    progress "reading [dict get $options report]"
    set counts [read_report [dict get $options report] [dict get $options top]]
    dict for {rule count} $counts {
        if {$count > 0} {
            progress "$rule has $count [expr {$count == 1 ? "marker" : "markers"}]"
        }
    }
    dict for {figure value} [figures $counts] {
        puts "$figure = $value"
    }
}

# Run as a script, not when sourced by the tests
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {rule_check::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
