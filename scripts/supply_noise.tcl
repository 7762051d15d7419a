# Supply disturbance and its output shift

namespace eval supply_noise {
    # Constants of the 32-bit linear congruential generator of Numerical Recipes
    variable multiplier 1664525
    variable increment 1013904223
    variable modulus 4294967296
}

# Give the generator's state after one step
proc supply_noise::next {state} {
    variable multiplier
    variable increment
    variable modulus
    return [expr {($multiplier * $state + $increment) % $modulus}]
}

# Give count levels drawn uniformly within center plus or minus amplitude
# The state is an exact integer, so every run and machine draws the same levels for a seed.
proc supply_noise::levels {seed count center amplitude} {
    variable modulus
    if {![string is wide -strict $seed] || $seed < 0 || $seed >= $modulus} {
        error "supply_noise: seed '$seed' is not an integer from 0 to 2^32 - 1"
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "supply_noise: count '$count' is not a positive integer"
    }
    foreach {name value} [list center $center amplitude $amplitude] {
        if {![string is double -strict $value]} {
            error "supply_noise: $name '$value' is not a number"
        }
    }
    if {$amplitude < 0} {
        error "supply_noise: amplitude $amplitude is negative"
    }
    set state $seed
    set result {}
    for {set i 0} {$i < $count} {incr i} {
        set state [next $state]
        lappend result [expr {$center + $amplitude * (2.0 * $state / $modulus - 1.0)}]
    }
    return $result
}

# Give the PWL points of a disturbance, as a flat list of time and level
# The supply rests at center until start, then steps to a new level every interval, each step
# taking edge, and after count levels it steps back to center.
proc supply_noise::disturbance {seed start count interval edge center amplitude} {
    foreach {name value} [list start $start interval $interval edge $edge] {
        if {![string is double -strict $value] || $value < 0} {
            error "supply_noise: $name '$value' is not a time"
        }
    }
    if {$edge <= 0 || $edge >= $interval} {
        error "supply_noise: edge $edge is not between zero and the interval $interval"
    }
    set levels [levels $seed $count $center $amplitude]
    set points {}
    set level $center
    set index 0
    foreach next [concat $levels [list $center]] {
        set time [expr {$start + $index * $interval}]
        lappend points [format %.12g $time] $level [format %.12g [expr {$time + $edge}]] $next
        set level $next
        incr index
    }
    return $points
}

# Give the share of a word's limit by which its noisy reading lies off its quiet one
# The limit is 1.5% of the ideal level plus 1 mV, as for the endpoints.
proc supply_noise::shift_ratio {quiet noisy ideal} {
    foreach {name value} [list quiet $quiet noisy $noisy ideal $ideal] {
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "supply_noise: the $name reading '$value' is not a number"
        }
    }
    return [expr {abs($noisy - $quiet) / (0.015 * abs($ideal) + 0.001)}]
}

# Give {ratio word shift} of the word whose noisy reading lies furthest off its quiet one
# Each reading is a dict of word and volts, and ideal gives every word that is judged.
proc supply_noise::worst {quiet noisy ideal} {
    if {[dict size $ideal] == 0} {
        error "supply_noise: no word to judge"
    }
    foreach {name readings} [list quiet $quiet noisy $noisy] {
        if {[catch {dict size $readings}]} {
            error "supply_noise: the $name readings are not a list of word and volts"
        }
        dict for {word value} $readings {
            if {![dict exists $ideal $word]} {
                error "supply_noise: the $name reading of word $word has no ideal level"
            }
        }
    }
    set result {}
    dict for {word level} $ideal {
        foreach {name readings} [list quiet $quiet noisy $noisy] {
            if {![dict exists $readings $word]} {
                error "supply_noise: no $name reading for word $word"
            }
        }
        set quiet_volts [dict get $quiet $word]
        set noisy_volts [dict get $noisy $word]
        set ratio [shift_ratio $quiet_volts $noisy_volts $level]
        if {$result eq "" || $ratio > [lindex $result 0]} {
            set result [list $ratio $word [expr {$noisy_volts - $quiet_volts}]]
        }
    }
    return $result
}

# Check that the disturbance reached the supply pin on the noisy slots alone
# The spans are the supply pin's highest less its lowest level, which on the noisy slots
# must cover at least 80% of the disturbance's full range and on the quiet ones at most 10%
# of its amplitude.
proc supply_noise::check_spans {quiet_span noisy_span amplitude} {
    foreach {name value} [list quiet $quiet_span noisy $noisy_span amplitude $amplitude] {
        if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
            error "supply_noise: the $name span '$value' is not a number"
        }
    }
    if {$noisy_span < 1.6 * $amplitude} {
        error [format "supply_noise: the supply pin spans %.1f mV on the noisy slots, under 80%% of the disturbance's %.1f mV" \
            [expr {$noisy_span * 1000}] [expr {2 * $amplitude * 1000}]]
    }
    if {$quiet_span > 0.1 * $amplitude} {
        error [format "supply_noise: the supply pin spans %.1f mV on the quiet slots" [expr {$quiet_span * 1000}]]
    }
    return [list $quiet_span $noisy_span]
}
