# Supply disturbance and shift cases

source [file join $here .. scripts supply_noise.tcl]

# Generator
case "the generator steps 0 to 1013904223" {supply_noise::next 0} 1013904223
case "the generator stays within 32 bits" {supply_noise::next 4294967295} 1012239698
case "seed 16001 gives 3.29373, 3.31295 and 3.33366 V around 3.3 V" {
    lmap level [supply_noise::levels 16001 3 3.3 0.05] {near $level 5}
} {3.29373 3.31295 3.33366}
case "seed 0 gives the state 1013904223 as -26.39 mV around zero" {
    near [expr {[supply_noise::levels 0 1 0.0 0.05] * 1000}] 2
} -26.39
case "the same seed gives the same levels" {
    expr {[supply_noise::levels 16001 500 3.3 0.05] eq [supply_noise::levels 16001 500 3.3 0.05]}
} 1
case "another seed gives other levels" {
    expr {[supply_noise::levels 16001 500 3.3 0.05] eq [supply_noise::levels 16002 500 3.3 0.05]}
} 0

# Bounds of 2000 levels
set levels [supply_noise::levels 16001 2000 3.3 0.05]
case "every level lies within 50 mV of 3.3 V" {
    set outside 0
    foreach level $levels {
        incr outside [expr {abs($level - 3.3) > 0.05}]
    }
    set outside
} 0
case "the levels span at least 95 mV of the 100 mV" {
    expr {[tcl::mathfunc::max {*}$levels] - [tcl::mathfunc::min {*}$levels] >= 0.095}
} 1
case "the levels average within 3 mV of 3.3 V" {
    expr {abs([tcl::mathop::+ {*}$levels] / [llength $levels] - 3.3) < 0.003}
} 1

# Edge times of the PWL
set points [supply_noise::disturbance 16001 1e-6 3 5e-9 0.5e-9 3.3 0.05]
case "the PWL steps every 5 ns, each step 0.5 ns long" {
    lmap {time level} $points {set time}
} {1e-06 1.0005e-06 1.005e-06 1.0055e-06 1.01e-06 1.0105e-06 1.015e-06 1.0155e-06}
case "the PWL leaves 3.3 V, holds each level until the next edge and returns to 3.3 V" {
    set levels [supply_noise::levels 16001 3 3.3 0.05]
    expr {[lmap {time level} $points {set level}] eq [list 3.3 [lindex $levels 0] [lindex $levels 0] [lindex $levels 1] \
        [lindex $levels 1] [lindex $levels 2] [lindex $levels 2] 3.3]}
} 1
case "an edge as long as the interval fails" {supply_noise::disturbance 1 0 3 5e-9 5e-9 3.3 0.05} {error: *not between*}
case "a negative amplitude fails" {supply_noise::levels 1 3 3.3 -0.05} {error: *negative*}
case "a garbled seed fails" {supply_noise::levels 16x01 3 3.3 0.05} {error: *seed*}
case "no level fails" {supply_noise::levels 1 0 3.3 0.05} {error: *count*}

# Shift of one word
# The limit of a 0.1 V word is 1.5 mV plus 1 mV, and of a -0.5 V word 7.5 mV plus 1 mV.
case "a 2.5 mV shift of a 0.1 V word is its whole limit" {near [supply_noise::shift_ratio 0.1 0.1025 0.1]} 1.0000
case "a 4.25 mV fall of a -0.5 V word is half its limit" {near [supply_noise::shift_ratio -0.5 -0.50425 -0.5]} 0.5000
case "a garbled reading fails" {supply_noise::shift_ratio 0.1 x 0.1} {error: *noisy reading 'x'*}
case "a reading of nan fails" {supply_noise::shift_ratio nan 0.1 0.1} {error: *quiet reading*}

# Worst of several words
# Word 1 lies 0.3 of its limit off and word 2 0.6, then the other way round.
set ideal {1 0.1 2 -0.5}
case "the worst of 0.3 and 0.6 is word 2, 5.1 mV down" {
    lmap value [supply_noise::worst {1 0.1 2 -0.5} {1 0.10075 2 -0.5051} $ideal] {near $value}
} {0.6000 2.0000 -0.0051}
case "the worst of 0.6 and 0.3 is word 1, 1.5 mV up" {
    lmap value [supply_noise::worst {1 0.1 2 -0.5} {1 0.1015 2 -0.50255} $ideal] {near $value}
} {0.6000 1.0000 0.0015}
case "a missing quiet reading fails" {supply_noise::worst {1 0.1} {1 0.1 2 -0.5} $ideal} {error: *no quiet reading for word 2}
case "a missing noisy reading fails" {supply_noise::worst {1 0.1 2 -0.5} {2 -0.5} $ideal} {error: *no noisy reading for word 1}
case "a garbled noisy reading fails" {supply_noise::worst {1 0.1 2 -0.5} {1 0.1 2 {}} $ideal} {error: *not a number*}
case "a reading of a word with no ideal level fails" {supply_noise::worst {1 0.1 2 -0.5 3 0.2} {1 0.1 2 -0.5} $ideal} {error: *word 3 has no ideal*}
case "readings without a value fail" {supply_noise::worst {1 0.1 2} {1 0.1 2 -0.5} $ideal} {error: *not a list*}
case "no word to judge fails" {supply_noise::worst {} {} {}} {error: *no word*}

# Spans of the supply pin
case "a 95 mV span when noisy and 0.5 mV when quiet pass" {supply_noise::check_spans 0.0005 0.095 0.05} {0.0005 0.095}
case "a 70 mV span when noisy fails" {supply_noise::check_spans 0.0005 0.070 0.05} {error: *70.0 mV on the noisy*}
case "a 6 mV span when quiet fails" {supply_noise::check_spans 0.006 0.095 0.05} {error: *6.0 mV on the quiet*}
case "a garbled span fails" {supply_noise::check_spans 0.0005 {} 0.05} {error: *noisy span*}
