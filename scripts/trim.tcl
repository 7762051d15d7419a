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
