# Trim procedure

source [file join [file dirname [info script]] alaw.tcl]

namespace eval trim {
    variable gain_step 0.008
    variable offset_step 0.001
    variable residual_limit 0.002
}

# Fit V = g Vod_ideal + o to the four readings and give {gain_code offset_code g o}
# The readings are word and volts pairs with both trims at zero, in any order.
proc trim::solve {readings} {
    variable gain_step
    variable offset_step
    variable residual_limit

    # Check the readings
    if {[catch {alaw::by_word $readings} readings]} {
        error "trim: $readings"
    }
    set points {}
    foreach word [alaw::trim_words] {
        if {![dict exists $readings $word]} {
            error "trim: no reading for word [format 0x%02X $word]"
        }
        set volts [dict get $readings $word]
        if {![string is double -strict $volts] || [string match -nocase *nan* $volts] || [string match -nocase *inf* $volts]} {
            error "trim: the reading of word [format 0x%02X $word] is not a number: '$volts'"
        }
        lappend points [alaw::volts $word] $volts
    }

    # Fit gain and offset by least squares
    set count 0
    set sum_x 0.0
    set sum_y 0.0
    set sum_xx 0.0
    set sum_xy 0.0
    foreach {x y} $points {
        incr count
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
        set sum_xx [expr {$sum_xx + $x * $x}]
        set sum_xy [expr {$sum_xy + $x * $y}]
    }
    set gain [expr {($count * $sum_xy - $sum_x * $sum_y) / ($count * $sum_xx - $sum_x * $sum_x)}]
    set offset [expr {($sum_y - $gain * $sum_x) / $count}]

    # Refuse a fit that a wrong reading or swapped leads would give
    if {$gain <= 0} {
        error "trim: the gain [format %.4f $gain] is not positive (output leads swapped?)"
    }
    foreach {x y} $points {
        set residual [expr {$y - ($gain * $x + $offset)}]
        if {abs($residual) > $residual_limit} {
            error "trim: a reading lies [format %.2f [expr {$residual * 1000}]] mV off the fit"
        }
    }

    # Round to the trim codes, never clamping
    set gain_code [expr {round((1.0 / $gain - 1.0) / $gain_step)}]
    set offset_code [expr {round(-$offset / $offset_step)}]
    foreach {name code} [list gain $gain_code offset $offset_code] {
        if {$code < -16 || $code > 15} {
            error "trim: the $name code $code lies outside -16 to +15"
        }
    }
    return [list $gain_code $offset_code $gain $offset]
}

# Give the five bits of a two's complement code, most significant first
proc trim::bits {code} {
    if {![string is integer -strict $code] || $code < -16 || $code > 15} {
        error "trim: '$code' is not a 5-bit two's complement code"
    }
    set value [expr {$code & 31}]
    set result {}
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        lappend result [expr {($value >> $bit) & 1}]
    }
    return $result
}

namespace eval trim {
    variable ratio_step [expr {1.0 / 192}]
    variable ratio_lowest -32
    variable ratio_highest 31
    variable ratio_search {-0.5 0.5}
    variable ratio_tolerance 1e-9
}

# Give the shares {s1 s2} that a ratio code takes from D1 and D2
proc trim::ratio_shares {code} {
    variable ratio_step
    variable ratio_lowest
    variable ratio_highest
    if {![string is integer -strict $code] || $code < $ratio_lowest || $code > $ratio_highest} {
        error "trim: '$code' is not a ratio code from $ratio_lowest to +$ratio_highest"
    }
    if {$code >= 0} {
        return [list [expr {$code * $ratio_step}] 0.0]
    }
    return [list 0.0 [expr {-$code * $ratio_step}]]
}

# Give the quad's modulation index x at step code n, ratio error eps and ratio code
proc trim::modulation_index {n eps {code 0}} {
    lassign [ratio_shares $code] s1 s2
    set r [expr {(1.0 + $eps) * (1.0 - $s1) * (64 + $n) / ((1.0 - $s2) * (64 - $n))}]
    return [expr {($r - 1.0) / ($r + 1.0)}]
}

# Give the untrimmed quotient of chord 7's first and last steps at a ratio error
# The gain, the offset and the chord weight cancel in it.
proc trim::ratio_quotient {eps} {
    set first [alaw::step_code 7 0]
    set last [alaw::step_code 7 15]
    return [expr {[modulation_index $first $eps] / [modulation_index $last $eps]}]
}

# Give the ratio code that brings (1 + eps)(1 - s1)/(1 - s2) to 1, unchecked
proc trim::ratio_code {eps} {
    variable ratio_step
    if {$eps >= 0} {
        return [expr {round(($eps / (1.0 + $eps)) / $ratio_step)}]
    }
    return [expr {-round(-$eps / $ratio_step)}]
}

# Give the readings keyed by word number, checked for the given words
proc trim::checked_readings {readings words} {
    if {[catch {alaw::by_word $readings} readings]} {
        error "trim: $readings"
    }
    foreach word $words {
        if {![dict exists $readings $word]} {
            error "trim: no reading for word [format 0x%02X $word]"
        }
        set volts [dict get $readings $word]
        if {![string is double -strict $volts] || [string match -nocase *nan* $volts] || [string match -nocase *inf* $volts]} {
            error "trim: the reading of word [format 0x%02X $word] is not a number: '$volts'"
        }
    }
    return $readings
}

# Solve the ratio error from the six ratio readings and give {code eps quotient}
# The readings are word and volts pairs with every trim at zero, in any order.
proc trim::ratio_solve {readings} {
    variable ratio_search
    variable ratio_tolerance
    variable ratio_lowest
    variable ratio_highest

    # Check the readings
    set readings [checked_readings $readings [alaw::ratio_words]]

    # Take the differences of both signs at chord 7's first and last steps
    set differences {}
    foreach step {0 15} {
        set positive [dict get $readings [alaw::encode 1 7 $step]]
        set negative [dict get $readings [alaw::encode 0 7 $step]]
        set difference [expr {$positive - $negative}]
        if {$difference <= 0} {
            error "trim: chord 7 step $step reads [format %.3f [expr {$difference * 1000}]] mV from the positive\
                to the negative word, which is not positive (output leads or polarities swapped?)"
        }
        lappend differences $difference
    }
    set quotient [expr {[lindex $differences 0] / [lindex $differences 1]}]

    # Refuse a quotient that no ratio error in the search range gives
    lassign $ratio_search low high
    set lowest [ratio_quotient $low]
    set highest [ratio_quotient $high]
    if {$quotient < $lowest || $quotient > $highest} {
        error "trim: the quotient [format %.5f $quotient] lies outside the model's range\
            [format %.5f $lowest] to [format %.5f $highest]"
    }

    # Bisect on the model, whose quotient rises with eps
    while {$high - $low > $ratio_tolerance} {
        set middle [expr {($low + $high) / 2.0}]
        if {[ratio_quotient $middle] < $quotient} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set eps [expr {($low + $high) / 2.0}]

    # Round to the ratio code, never clamping
    set code [ratio_code $eps]
    if {$code < $ratio_lowest || $code > $ratio_highest} {
        error "trim: the ratio code $code lies outside $ratio_lowest to +$ratio_highest\
            (ratio error [format %+.2f [expr {$eps * 100}]]%)"
    }
    return [list $code $eps $quotient]
}

# Give the four gain and offset readings as the ratio code would have moved them
# The shift takes the gain as 1, which leaves an error of second order.
proc trim::ratio_correct {readings eps code} {
    if {![string is double -strict $eps] || [string match -nocase *nan* $eps] || [string match -nocase *inf* $eps]} {
        error "trim: the ratio error '$eps' is not a number"
    }
    ratio_shares $code
    set readings [checked_readings $readings [alaw::trim_words]]
    set corrected {}
    foreach word [alaw::trim_words] {
        lassign [alaw::decode $word] sign chord step
        set n [alaw::step_code $chord $step]
        set signed_weight [expr {($sign ? 1 : -1) * [alaw::weight $chord]}]
        set shift [expr {$signed_weight * 64 * $alaw::unit_volts \
            * ([modulation_index $n $eps $code] - [modulation_index $n $eps])}]
        dict set corrected $word [expr {[dict get $readings $word] + $shift}]
    }
    return $corrected
}

# Give the levels of the ratio trim lines RTP0 to RTP4 and RTN0 to RTN5 for a code
proc trim::ratio_lines {code} {
    ratio_shares $code
    set positive [expr {$code >= 0 ? $code : 0}]
    set negative [expr {$code < 0 ? -$code : 0}]
    set lines {}
    for {set bit 0} {$bit < 5} {incr bit} {
        dict set lines RTP$bit [expr {($positive >> $bit) & 1}]
    }
    for {set bit 0} {$bit < 6} {incr bit} {
        dict set lines RTN$bit [expr {($negative >> $bit) & 1}]
    }
    return $lines
}
