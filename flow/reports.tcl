# Flow report reader

namespace eval flow_report {
    variable corners {slow fast}
    variable checks {max setup min hold}
}

# Give the text of a report, which must exist
proc flow_report::report_text {path} {
    if {![file isfile $path]} {
        error "flow_report: no report [file tail $path]"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Give the number of violations in a detailed-route DRC report
# A clean route leaves the report empty. Every other line must belong to a violation.
proc flow_report::drc_count {text} {
    set count 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^violation type: \S} $line]} {
            incr count
        } elseif {$count == 0 || ![regexp {^\s+(srcs:|bbox = )} $line]} {
            error "flow_report: cannot parse line $number of the DRC report: '$line'"
        }
    }
    return $count
}

# Give the last count that a log line of the given pattern holds
# The pattern has one group, the count.
proc flow_report::last_count {text pattern what} {
    set found [regexp -all -inline -line $pattern $text]
    if {![llength $found]} {
        error "flow_report: the route log holds no $what"
    }
    return [lindex $found end]
}

# Give the route violations, detailed-route DRC plus antenna nets
# The DRC report must agree with the route log's last count, so that an empty or stale
# report never reads as clean. An antenna report must be empty when the log counts none.
proc flow_report::route_violations {drc_text route_log antenna_text} {
    set drc [drc_count $drc_text]
    set logged [last_count $route_log {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$} "count of DRC violations"]
    if {$logged != $drc} {
        error "flow_report: the DRC report lists $drc violations and the route log $logged"
    }
    set antenna [last_count $route_log {^\[INFO ANT-0002\] Found (\d+) net violations\.$} "count of antenna violations"]
    if {$antenna == 0 && [string trim $antenna_text] ne ""} {
        error "flow_report: the antenna report lists violations that the route log does not count"
    }
    return [expr {$drc + $antenna}]
}

# Give a slack line's value, a violated slack that prints as zero taken one digit below it
proc flow_report::slack_value {line} {
    if {![regexp {^\s*(-?\d+\.(\d+))\s+slack \((MET|VIOLATED)\)\s*$} $line -> value digits verdict]} {
        error "flow_report: cannot parse the slack line '[string trim $line]'"
    }
    if {$verdict eq "MET" && $value < 0} {
        error "flow_report: a negative slack is marked as met: '[string trim $line]'"
    }
    if {$verdict eq "VIOLATED" && $value > 0} {
        error "flow_report: a positive slack is marked as violated: '[string trim $line]'"
    }
    if {$verdict eq "VIOLATED" && $value == 0} {
        set value [expr {-pow(10, -[string length $digits])}]
    }
    return $value
}

# Give the worst slack of each corner and check from a report of full paths
# The result is a dict of corner, then setup and hold, in ns. Every path must name its type
# and corner and end in a slack, and every corner must hold both checks.
proc flow_report::corner_slacks {text} {
    variable corners
    variable checks
    set paths {}
    set path {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^Startpoint: } $line]} {
            lappend paths [list $number $path]
            set path [dict create line $number]
        } elseif {[regexp {^Path Type: (.*)$} $line -> type]} {
            dict set path type [string trim $type]
        } elseif {[regexp {^Corner: (.*)$} $line -> corner]} {
            dict set path corner [string trim $corner]
        } elseif {[regexp {slack} $line]} {
            if {![dict size $path]} {
                error "flow_report: a slack on line $number belongs to no path"
            }
            if {[dict exists $path slack]} {
                error "flow_report: the path of line [dict get $path line] has two slacks"
            }
            dict set path slack [slack_value $line]
        }
    }
    lappend paths [list $number $path]

    # Take the worst slack of each corner and check
    set result {}
    foreach entry $paths {
        lassign $entry number path
        if {![dict size $path]} {
            continue
        }
        foreach key {type corner slack} {
            if {![dict exists $path $key]} {
                error "flow_report: the path of line [dict get $path line] has no $key"
            }
        }
        set type [dict get $path type]
        set corner [dict get $path corner]
        if {![dict exists $checks $type]} {
            error "flow_report: the path of line [dict get $path line] has the unknown type '$type'"
        }
        if {$corner ni $corners} {
            error "flow_report: the path of line [dict get $path line] has the unknown corner '$corner'"
        }
        set check [dict get $checks $type]
        set slack [dict get $path slack]
        if {![dict exists $result $corner $check] || $slack < [dict get $result $corner $check]} {
            dict set result $corner $check $slack
        }
    }
    foreach corner $corners {
        foreach check [dict values $checks] {
            if {![dict exists $result $corner $check]} {
                error "flow_report: the timing report has no $check path at the $corner corner"
            }
        }
    }
    return $result
}

# Give the worse of the corners for one check as {slack corner}
proc flow_report::worst {slacks check} {
    set worst {}
    dict for {corner values} $slacks {
        set slack [dict get $values $check]
        if {![llength $worst] || $slack < [lindex $worst 0]} {
            set worst [list $slack $corner]
        }
    }
    if {![llength $worst]} {
        error "flow_report: no corner has a $check slack"
    }
    return $worst
}
