# Model parameter fit cases

source [file join $here .. scripts model_fit.tcl]

# Give a one-pole step response from start to final with a slew limit, in 5 ns samples
proc step_response {start final tau slew} {
    set times {}
    set values {}
    set level $start
    for {set i 0} {$i <= 600} {incr i} {
        lappend times [expr {$i * 5e-9}]
        lappend values $level
        set change [expr {($final - $level) * 5e-9 / $tau}]
        set limit [expr {$slew * 5e-9}]
        set change [expr {max(-$limit, min($limit, $change))}]
        set level [expr {$level + $change}]
    }
    return [list $times $values]
}

case "a line through (1, 1), (2, 3) and (4, 7) has slope 2 and intercept -1" {
    lmap value [model_fit::line {1 1 2 3 4 7}] {near $value}
} {2.0000 -1.0000}
case "the same points in the other order give the same line" {
    lmap value [model_fit::line {4 7 2 3 1 1}] {near $value}
} {2.0000 -1.0000}
case "one point is no line" {model_fit::line {1 1}} {error: *at least two*}
case "points of one x are no line" {model_fit::line {2 1 2 3}} {error: *same x*}
case "a garbled point fails" {model_fit::line {1 1 2 x}} {error: *not a number*}
# A pole of 160 ns taken in 5 ns steps decays as one of 157.5 ns.
case "a rising step of 160 ns in 5 ns steps gives 157.5 ns and its first slope" {
    lassign [step_response -0.5 0.5 160e-9 20e6] times values
    lassign [model_fit::settling $times $values] tau slew
    list [near [expr {$tau * 1e9}] 1] [near [expr {$slew / 1e6}] 1]
} {157.5 6.2}
case "a falling step gives the same time constant" {
    lassign [step_response 0.5 -0.5 160e-9 20e6] times values
    near [expr {[lindex [model_fit::settling $times $values] 0] * 1e9}] 1
} 157.5
case "a slew limit of 2 V/us is read as such" {
    lassign [step_response -0.5 0.5 160e-9 2e6] times values
    near [expr {[lindex [model_fit::settling $times $values] 1] / 1e6}] 2
} 2.00
case "a step response that does not move fails" {
    model_fit::settling {0 1 2 3 4 5 6 7 8 9} {1 1 1 1 1 1 1 1 1 1}
} {error: *does not move*}
case "a step response with a garbled value fails" {
    model_fit::settling {0 1 2 3 4 5 6 7 8 9} {0 1 2 3 4 5 6 7 8 nan}
} {error: *not a number*}
case "the largest difference is found in either order of words" {
    lassign [model_fit::worst_difference {1 0.10 2 0.20 3 0.30} {1 0.10 2 0.23 3 0.29}] first first_word
    lassign [model_fit::worst_difference {3 0.30 2 0.20 1 0.10} {3 0.29 2 0.23 1 0.10}] second second_word
    list [near $first 3] $first_word [near $second 3] $second_word
} {0.030 2 0.030 2}
case "a negative difference counts by its size" {
    lindex [model_fit::worst_difference {1 -0.5 2 0.1} {1 -0.46 2 0.1}] 1
} 1
case "readings at different words fail" {model_fit::worst_difference {1 0.1 2 0.2} {1 0.1 3 0.2}} {error: *different words*}
case "no model readings fail" {model_fit::worst_difference {} {1 0.1}} {error: *no model readings*}
