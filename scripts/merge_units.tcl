# Extracted core reduction

# Usage: tclsh scripts/merge_units.tcl ?-npn COUNT? EXTRACTED MERGED
# The core is drawn as about 1,600 one-finger MOS units, which the extraction lists one by
# one. Units in parallel (same drain and source in either order, gate, body, model and size)
# become one multi-finger device again, as in the schematic, with their widths, junction
# areas and perimeters summed. A MOS unit or an npn13G2 with every terminal on one net is a
# dummy and is left out. Capacitors between the same two nets are summed. Every other line is
# kept as it is. An npn13G2 is never joined, because the kit draws each instance's area error
# on its own, and with -npn the reduction fails unless exactly COUNT working npn13G2 instances
# stand separately, each of one emitter.

namespace eval merge {}

# Give a SPICE number in base units
proc merge::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> mantissa unit]} {
        error "merge: '$text' is not a SPICE number"
    }
    if {![string is double -strict $mantissa]} {
        error "merge: '$text' is not a SPICE number"
    }
    set scale 1.0
    if {$unit ne ""} {
        set scale [dict get $scales [string tolower $unit]]
    }
    return [expr {$mantissa * $scale}]
}

# Read a device line's parameters as a dict
proc merge::parameters {fields line} {
    set result [dict create]
    foreach field $fields {
        if {![regexp {^(\w+)=(\S+)$} $field -> key value]} {
            error "merge: cannot read '$field' in: $line"
        }
        dict set result [string tolower $key] $value
    }
    return $result
}

# Reduce the text of an extracted netlist
proc merge::reduce {text} {
    set kept {}
    set order {}
    set groups [dict create]
    set capacitors [dict create]
    set capacitor_order {}
    set units 0
    set dummies 0
    set transistors 0
    set seen_subckt 0
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        set first [string index [lindex $fields 0] 0]

        # Gather MOS units by their terminals and size
        if {[string toupper $first] eq "X" && [llength $fields] >= 6 && [string match -nocase sg13_*mos [lindex $fields 5]]} {
            lassign $fields name drain gate source body model
            set values [parameters [lrange $fields 6 end] $line]
            foreach key {w l} {
                if {![dict exists $values $key]} {
                    error "merge: no $key in: $line"
                }
            }
            incr units
            if {$drain eq $gate && $gate eq $source && $source eq $body} {
                incr dummies
                continue
            }
            set ends [lsort [list $drain $source]]
            set key [list {*}$ends $gate $body $model [number [dict get $values w]] [number [dict get $values l]]]
            if {![dict exists $groups $key]} {
                lappend order $key
                lappend kept [list group $key]
                dict set groups $key [dict create name $name drain $drain source $source values $values count 0 \
                    w 0.0 ad 0.0 as 0.0 pd 0.0 ps 0.0]
            }
            set group [dict get $groups $key]
            dict incr group count
            foreach field {w ad as pd ps} {
                if {[dict exists $values $field]} {
                    dict set group $field [expr {[dict get $group $field] + [number [dict get $values $field]]}]
                }
            }
            dict set groups $key $group
            continue
        }

        # Leave out npn13G2 dummies, and count the working instances
        if {[string toupper $first] eq "X" && [llength $fields] >= 6 && [string equal -nocase npn13g2 [lindex $fields 5]]} {
            if {[llength [lsort -unique [lrange $fields 1 4]]] == 1} {
                incr dummies
                continue
            }
            set values [parameters [lrange $fields 6 end] $line]
            foreach key {m nx} {
                if {[dict exists $values $key] && [number [dict get $values $key]] != 1} {
                    error "merge: an npn13G2 joins several devices ($key=[dict get $values $key]) in: $line"
                }
            }
            incr transistors
        }

        # Sum capacitors between the same two nets
        if {[string toupper $first] eq "C" && [llength $fields] == 4} {
            set nets [lsort [lrange $fields 1 2]]
            set farads [number [lindex $fields 3]]
            if {![dict exists $capacitors $nets]} {
                lappend kept [list capacitor $nets]
                dict set capacitors $nets 0.0
            }
            dict set capacitors $nets [expr {[dict get $capacitors $nets] + $farads}]
            continue
        }
        if {[string match -nocase .subckt* [lindex $fields 0]]} {
            set seen_subckt 1
        }
        lappend kept [list line $line]
    }
    if {!$seen_subckt} {
        error "merge: no .subckt line in the netlist"
    }
    if {$units == 0} {
        error "merge: no MOS unit in the netlist"
    }

    # Write the reduced lines in their first order
    set lines {}
    set index 0
    foreach item $kept {
        lassign $item kind payload
        switch $kind {
            line {
                lappend lines $payload
            }
            group {
                set group [dict get $groups $payload]
                set count [dict get $group count]
                set values [dict get $group values]
                dict set values w [format %.6gu [expr {[dict get $group w] * 1e6}]]
                foreach field {ad as} {
                    if {[dict exists $values $field]} {
                        dict set values $field [format %.6gp [expr {[dict get $group $field] * 1e12}]]
                    }
                }
                foreach field {pd ps} {
                    if {[dict exists $values $field]} {
                        dict set values $field [format %.6gu [expr {[dict get $group $field] * 1e6}]]
                    }
                }
                if {$count > 1} {
                    dict set values ng $count
                }
                set text [list [dict get $group name] [dict get $group drain] [lindex $payload 2] \
                    [dict get $group source] [lindex $payload 3] [lindex $payload 4]]
                dict for {key value} $values {
                    lappend text $key=$value
                }
                lappend lines [join $text " "]
            }
            capacitor {
                lappend lines [format "Cm%d %s %s %.6g" $index {*}$payload [dict get $capacitors $payload]]
                incr index
            }
        }
    }
    return [list [join $lines \n] $units [dict size $groups] $dummies [dict size $capacitors] $transistors]
}

# Read, reduce and write
proc merge::main {arguments} {
    set expected {}
    if {[lindex $arguments 0] eq "-npn"} {
        set arguments [lassign $arguments -> expected]
        if {![string is integer -strict $expected] || $expected < 0} {
            error "merge: '$expected' is not a count of npn13G2 instances"
        }
    }
    if {[llength $arguments] != 2} {
        error "usage: tclsh scripts/merge_units.tcl ?-npn COUNT? EXTRACTED MERGED"
    }
    lassign $arguments source target
    if {![file isfile $source]} {
        error "merge: no extracted netlist $source"
    }
    set handle [open $source]
    set text [read $handle]
    close $handle
    puts "merge: reading $source"
    lassign [reduce $text] reduced units devices dummies capacitors transistors
    if {$expected ne "" && $transistors != $expected} {
        error "merge: $transistors npn13G2 instances stand separately in $source, not $expected"
    }
    set handle [open $target w]
    puts $handle "* Reduced by scripts/merge_units.tcl from $source; parallel units merged"
    puts $handle $reduced
    close $handle
    puts "merge: $units MOS units, $dummies dummies left out, $devices devices written, $capacitors capacitors, $transistors npn13G2"
    puts "merge: wrote $target"
}

if {[info exists argv0] && [file tail $argv0] eq "merge_units.tcl"} {
    if {[catch {merge::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
