# Net capacitance by neighbour

# Give a SPICE capacitance in farads, or nothing for a garbled one
proc farads {text} {
    set scales {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6}
    if {![regexp -nocase {^([-+0-9.eE]+?)([afpnu])?$} $text -> number suffix]
            || ![string is double -strict $number] || $number < 0} {
        return ""
    }
    if {$suffix ne ""} {
        set number [expr {$number * [dict get $scales [string tolower $suffix]]}]
    }
    return $number
}

# Sum the capacitors on each named net of an extracted netlist
# Gives a dict of net, then neighbour and farads. Names match without case,
# as ngspice reads them. A capacitor line with a garbled value stops it.
proc net_capacitance {text nets} {
    set result [dict create]
    foreach net $nets {
        dict set result [string tolower $net] [dict create]
    }
    foreach line [split $text \n] {
        if {![regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> first second value]} {
            continue
        }
        set value [farads $value]
        if {$value eq ""} {
            error "net_capacitance: no capacitance in '$line'"
        }
        set first [string tolower $first]
        set second [string tolower $second]
        foreach {net neighbour} [list $first $second $second $first] {
            if {[dict exists $result $net] && $net ne $neighbour} {
                dict update result $net sums {
                    dict incr sums $neighbour 0
                    dict set sums $neighbour [expr {[dict get $sums $neighbour] + $value}]
                }
            }
        }
    }
    return $result
}

# Print each net's total and its neighbours of at least 1 fF
# A net without a capacitor is taken as a wrong name and fails.
proc net_capacitance_report {path nets} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set found [net_capacitance $text $nets]
    set missing {}
    dict for {net sums} $found {
        if {[dict size $sums] == 0} {
            lappend missing $net
            continue
        }
        set total [tcl::mathop::+ {*}[dict values $sums]]
        set parts {}
        foreach {neighbour value} [lsort -stride 2 -index 1 -real -decreasing $sums] {
            if {$value >= 1e-15} {
                lappend parts [format "%s %.1f" $neighbour [expr {$value * 1e15}]]
            }
        }
        puts [format "%s = %.1f fF: %s" $net [expr {$total * 1e15}] [join $parts ", "]]
    }
    if {[llength $missing] > 0} {
        error "net_capacitance: no capacitor on [join $missing {, }] in $path"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh layout/net_capacitance.tcl NETLIST NET..."
        exit 2
    }
    if {[catch {net_capacitance_report [lindex $argv 0] [lrange $argv 1 end]} message]} {
        puts stderr $message
        exit 1
    }
}
