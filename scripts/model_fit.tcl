# Model parameter fits

namespace eval model_fit {}

# Check that every value of a list is a finite number
proc model_fit::numbers {what values} {
    foreach value $values {
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "model_fit: $what holds '$value', which is not a number"
        }
    }
}

# Fit y = slope x + intercept by least squares and give {slope intercept}
# The points are x and y pairs, at least two of them with different x.
proc model_fit::line {points} {
    if {[llength $points] % 2 != 0 || [llength $points] < 4} {
        error "model_fit: a line needs at least two x and y pairs"
    }
    numbers "a point" $points
    set count [expr {[llength $points] / 2}]
    set sum_x 0.0
    set sum_y 0.0
    foreach {x y} $points {
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
    }
    set mean_x [expr {$sum_x / $count}]
    set mean_y [expr {$sum_y / $count}]
    set spread 0.0
    set product 0.0
    foreach {x y} $points {
        set spread [expr {$spread + ($x - $mean_x) ** 2}]
        set product [expr {$product + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$spread == 0.0} {
        error "model_fit: the points of a line all have the same x"
    }
    set slope [expr {$product / $spread}]
    return [list $slope [expr {$mean_y - $slope * $mean_x}]]
}

# Give {time_constant slew_rate} of a step response that ends at its last sample
# The slew rate is the steepest slope between samples. The time constant comes from a line
# fitted to the log of the distance to the final level, where that distance lies between 1%
# and 20% of the step, after the output has passed through its steepest slope.
proc model_fit::settling {times values} {
    if {[llength $times] != [llength $values] || [llength $times] < 10} {
        error "model_fit: a step response needs at least ten times with one value each"
    }
    numbers "a time" $times
    numbers "a value" $values
    set final [lindex $values end]
    set step [expr {$final - [lindex $values 0]}]
    if {abs($step) == 0.0} {
        error "model_fit: the step response does not move"
    }

    # Find the steepest slope
    set slew 0.0
    set steepest 0
    for {set i 1} {$i < [llength $times]} {incr i} {
        set interval [expr {[lindex $times $i] - [lindex $times $i-1]}]
        if {$interval <= 0} {
            error "model_fit: the times of a step response do not rise"
        }
        set slope [expr {abs([lindex $values $i] - [lindex $values $i-1]) / $interval}]
        if {$slope > $slew} {
            set slew $slope
            set steepest $i
        }
    }

    # Fit the tail's exponential
    set points {}
    for {set i $steepest} {$i < [llength $times]} {incr i} {
        set distance [expr {abs($final - [lindex $values $i]) / abs($step)}]
        if {$distance >= 0.01 && $distance <= 0.2} {
            lappend points [lindex $times $i] [expr {log($distance)}]
        }
    }
    if {[llength $points] < 6} {
        error "model_fit: the step response has too few samples between 1% and 20% of the step"
    }
    set slope [lindex [line $points] 0]
    if {$slope >= 0} {
        error "model_fit: the step response does not settle towards its last sample"
    }
    return [list [expr {-1.0 / $slope}] $slew]
}

# Give {difference word} of the largest difference between two dicts of word and volts
# Both must hold the same words.
proc model_fit::worst_difference {model transistors} {
    if {[dict size $model] == 0} {
        error "model_fit: no model readings"
    }
    if {[lsort [dict keys $model]] ne [lsort [dict keys $transistors]]} {
        error "model_fit: the model and the transistors were read at different words"
    }
    numbers "a model reading" [dict values $model]
    numbers "a transistor reading" [dict values $transistors]
    set worst -1.0
    set worst_word {}
    foreach word [lsort -integer [dict keys $model]] {
        set difference [expr {abs([dict get $model $word] - [dict get $transistors $word])}]
        if {$difference > $worst} {
            set worst $difference
            set worst_word $word
        }
    }
    return [list $worst $worst_word]
}
