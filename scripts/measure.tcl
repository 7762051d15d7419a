# Endpoint and DNL measurement

source [file join [file dirname [info script]] alaw.tcl]
source [file join [file dirname [info script]] mulaw.tcl]

# Each measure takes the law of its words last, A-law where it is left out. A law names the
# namespace of its levels.
namespace eval measure {
    variable laws {alaw mulaw}
}

# Give a law's namespace, which must be a known law
proc measure::law {name} {
    variable laws
    if {$name ni $laws} {
        error "measure: unknown law '$name', not one of [join $laws {, }]"
    }
    return $name
}

# Key readings by word number in a law, each word read once
# The law's by_word checks the words. A word given twice under the same spelling would
# collapse into one entry there, so the count of pairs is checked here too.
proc measure::keyed {readings law} {
    set keyed [[law $law]::by_word $readings]
    if {2 * [dict size $keyed] != [llength $readings]} {
        set seen {}
        foreach {word volts} $readings {
            set key [expr {$word + 0}]
            if {$key in $seen} {
                error "measure: word [format 0x%02X $key] is read twice"
            }
            lappend seen $key
        }
    }
    return $keyed
}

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
proc measure::endpoint_ratio {word volts {share 0.015} {law alaw}} {
    set ideal [[law $law]::volts $word]
    return [expr {abs($volts - $ideal) / ($share * abs($ideal) + 0.001)}]
}

# Give the worst endpoint as {ratio word}
proc measure::worst_endpoint {readings {share 0.015} {law alaw}} {
    set readings [keyed $readings $law]
    set words [${law}::endpoints]
    require $readings $words
    set worst -1.0
    set worst_word {}
    foreach word $words {
        set ratio [endpoint_ratio $word [dict get $readings $word] $share $law]
        if {$ratio > $worst} {
            set worst $ratio
            set worst_word $word
        }
    }
    return [list $worst $worst_word]
}

# Give the code-zero output, the mean of the two smallest codes
# They are 0xD5 and 0x55 in A-law, and the two zero words 0xFF and 0x7F in mu-law.
proc measure::code_zero {readings {law alaw}} {
    set readings [keyed $readings $law]
    set words [list [${law}::encode 1 0 0] [${law}::encode 0 0 0]]
    require $readings $words
    return [expr {([dict get $readings [lindex $words 0]] + [dict get $readings [lindex $words 1]]) / 2.0}]
}

# Give the gap between the two mu-law zero words, V(0xFF) - V(0x7F), in units
# A unit is one step of mu-law chord 0, and an ideal decoder gives zero.
proc measure::zero_gap {readings} {
    set readings [keyed $readings mulaw]
    lassign [mulaw::zero_words] positive negative
    require $readings [list $positive $negative]
    return [expr {([dict get $readings $positive] - [dict get $readings $negative]) / $mulaw::unit_volts}]
}

# List the steps of the transfer curve from the most negative to the most positive level
# A-law runs from -4032 to +4032 units, and mu-law from -4015.5 to +4015.5 through the step
# from 0x7F to 0xFF, whose ideal is zero.
proc measure::steps {{law alaw}} {
    set order [lreverse [[law $law]::magnitudes 0]]
    lappend order {*}[${law}::magnitudes 1]
    set result {}
    for {set i 1} {$i < [llength $order]} {incr i} {
        lappend result [list [lindex $order [expr {$i - 1}]] [lindex $order $i]]
    }
    return $result
}

# Give the step of the finer chord that a step touches, in units
proc measure::local_step {lower upper {law alaw}} {
    set law [law $law]
    set smallest 1000000
    foreach word [list $lower $upper] {
        lassign [${law}::decode $word] sign chord step
        set size [expr {2 * [${law}::weight $chord]}]
        if {$size < $smallest} {
            set smallest $size
        }
    }
    return $smallest
}

# Give the worst DNL as {steps lower_word upper_word}
# Each step is held against the companded ideal, in steps of the finer neighbouring chord.
proc measure::worst_dnl {readings {law alaw}} {
    set readings [keyed $readings $law]
    set all [concat [${law}::magnitudes 0] [${law}::magnitudes 1]]
    require $readings $all
    set worst -1.0
    set worst_pair {}
    foreach pair [steps $law] {
        lassign $pair lower upper
        set measured [expr {[dict get $readings $upper] - [dict get $readings $lower]}]
        set ideal [expr {[${law}::volts $upper] - [${law}::volts $lower]}]
        set size [expr {[local_step $lower $upper $law] * [set ${law}::unit_volts]}]
        set dnl [expr {abs($measured - $ideal) / $size}]
        if {$dnl > $worst} {
            set worst $dnl
            set worst_pair $pair
        }
    }
    return [list $worst {*}$worst_pair]
}

# Give the time constant of a decay from two distances to its final level
# Both distances must have one sign and shrink, or there is no single decay to fit.
proc measure::time_constant {first second interval} {
    foreach value [list $first $second $interval] {
        if {![string is double -strict $value]} {
            error "measure: '$value' is not a number"
        }
    }
    if {$interval <= 0 || $first * $second <= 0 || abs($second) >= abs($first)} {
        error "measure: distances $first and $second after $interval s are no decay"
    }
    return [expr {$interval / log($first / $second)}]
}
