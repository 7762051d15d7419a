# Endpoint and DNL measurement

source [file join [file dirname [info script]] alaw.tcl]

namespace eval measure {}

# Check that every word has one numeric reading
proc measure::require {readings words} {
    dict for {word volts} $readings {
        if {![string is double -strict $volts] || [string match -nocase *nan* $volts] || [string match -nocase *inf* $volts]} {
            error "measure: the reading of word $word is not a number: '$volts'"
        }
    }
    foreach word $words {
        if {![dict exists $readings $word]} {
            error "measure: no reading for word [format 0x%02X $word]"
        }
    }
}

# Give an endpoint's error as a share of 1.5% of the ideal level plus 1 mV
proc measure::endpoint_ratio {word volts {share 0.015}} {
    set ideal [alaw::volts $word]
    return [expr {abs($volts - $ideal) / ($share * abs($ideal) + 0.001)}]
}

# Give the worst endpoint as {ratio word}
proc measure::worst_endpoint {readings {share 0.015}} {
    set readings [alaw::by_word $readings]
    set words [alaw::endpoints]
    require $readings $words
    set worst -1.0
    set worst_word {}
    foreach word $words {
        set ratio [endpoint_ratio $word [dict get $readings $word] $share]
        if {$ratio > $worst} {
            set worst $ratio
            set worst_word $word
        }
    }
    return [list $worst $worst_word]
}

# Give the code-zero output, the mean of the two smallest codes
proc measure::code_zero {readings} {
    set readings [alaw::by_word $readings]
    set words [list [alaw::encode 1 0 0] [alaw::encode 0 0 0]]
    require $readings $words
    return [expr {([dict get $readings [lindex $words 0]] + [dict get $readings [lindex $words 1]]) / 2.0}]
}

# List the steps of the transfer curve from -4032 to +4032 units
proc measure::steps {} {
    set order [lreverse [alaw::magnitudes 0]]
    lappend order {*}[alaw::magnitudes 1]
    set result {}
    for {set i 1} {$i < [llength $order]} {incr i} {
        lappend result [list [lindex $order [expr {$i - 1}]] [lindex $order $i]]
    }
    return $result
}

# Give the step of the finer chord that a step touches, in units
proc measure::local_step {lower upper} {
    set smallest 1000000
    foreach word [list $lower $upper] {
        lassign [alaw::decode $word] sign chord step
        set size [expr {2 * [alaw::weight $chord]}]
        if {$size < $smallest} {
            set smallest $size
        }
    }
    return $smallest
}

# Give the worst DNL as {steps lower_word upper_word}
# Each step is held against the companded ideal, in steps of the finer neighbouring chord.
proc measure::worst_dnl {readings} {
    set readings [alaw::by_word $readings]
    set all [concat [alaw::magnitudes 0] [alaw::magnitudes 1]]
    require $readings $all
    set worst -1.0
    set worst_pair {}
    foreach pair [steps] {
        lassign $pair lower upper
        set measured [expr {[dict get $readings $upper] - [dict get $readings $lower]}]
        set ideal [expr {[alaw::volts $upper] - [alaw::volts $lower]}]
        set size [expr {[local_step $lower $upper] * $alaw::unit_volts}]
        set dnl [expr {abs($measured - $ideal) / $size}]
        if {$dnl > $worst} {
            set worst $dnl
            set worst_pair $pair
        }
    }
    return [list $worst {*}$worst_pair]
}
