# Gilbert gain cell

# Transistor array
# The 64 npn13G2 sit in an 8 by 8 common-centroid grid inside a ring of
# dummies, each of the four groups spread over every radius.
set quad_map [draw::centroid_map 8 8 {d1 8 d2 8 q3 8 q4 8}]
set quad_nets {
    d1 {C D1 B D1 E EMITTER T AVSS}
    d2 {C D2 B D2 E EMITTER T AVSS}
    q3 {C COLLECTOR_P B D1 E TAIL T AVSS}
    q4 {C COLLECTOR_N B D2 E TAIL T AVSS}
}
set dummy {npn {C AVSS B AVSS E AVSS T AVSS}}

# Collector tracks
# The grid rows go in pairs that share one set of collector tracks in the
# upper row's channel, where the lower row's collector stubs rise beside
# the upper row's units. Each collector track keeps 1.5 um from its
# neighbours, low in the channel, and spans only its own units and its
# spine. The pairs take the two collectors in turn as the lower one, so
# both see AVSS, the other collector and D1 alike. The cascode row has its
# two collector tracks side by side at one height. The two collector
# spines stand inside the grid in the gaps beside its centre, mirrored, so
# that both collector nets have the same length and the same neighbours.
# TAIL lies beside EMITTER and away from the bases, since D1 rises much
# faster than D2 on waking at full scale, and a tail drawn beside D1
# followed it and reverse biased Q4. D1 and D2 lie side by side.
set lower_plan {TAIL 0.3 EMITTER 0.3 AVSS 0.3 D1 D2}
set collector_plans {
    {TAIL 0.3 EMITTER 0.3 AVSS 1.5 COLLECTOR_P 1.5 COLLECTOR_N 1.5 D1 D2}
    {TAIL 0.3 EMITTER 0.3 AVSS 1.5 COLLECTOR_N 1.5 COLLECTOR_P 1.5 D1 D2}
}
set quad_x $next_x
set grid_row [lrepeat 10 $dummy]
draw::block_begin quad $quad_x 0
set spine_p [expr {([draw::unit_x $grid_row 3 $quad_x] + [draw::unit_x $grid_row 4 $quad_x]) / 2.0}]
set spine_n [expr {([draw::unit_x $grid_row 5 $quad_x] + [draw::unit_x $grid_row 6 $quad_x]) / 2.0}]
draw::spine_at COLLECTOR_P $spine_p
draw::spine_at COLLECTOR_N $spine_n

# Keep the tail's spine beside the emitter's, away from the bases
draw::spine_plan {AVSS 0.9 D1 0.9 D2 0.9 EMITTER 0.9 TAIL 0.9 IQUAD}
draw::row $grid_row AVSS
for {set row 0} {$row < 8} {incr row} {
    set units [list $dummy]
    for {set column 0} {$column < 8} {incr column} {
        lappend units [list npn [dict get $quad_nets [dict get $quad_map $column,$row]]]
    }
    lappend units $dummy
    if {$row % 2 == 0} {
        draw::row $units AVSS 0.6 $lower_plan {COLLECTOR_P COLLECTOR_N}
    } else {
        draw::row $units AVSS 0.6 [lindex $collector_plans [expr {$row / 2 % 2}]]
    }
}
draw::row $grid_row AVSS

# Collector cascodes and their replica
# Each side's four cascode units stand centred over its collector spine,
# with the replica's stack units mirrored outside them.
proc quad_cascode_row {left middle} {
    set stack {quad_cascode {D IQUAD G IQUAD S quad_stack_middle}}
    set units [list [list space $left] $stack $stack]
    for {set i 0} {$i < 4} {incr i} {
        lappend units {quad_cascode {D CP G IQUAD S COLLECTOR_P}}
    }
    lappend units [list space $middle]
    for {set i 0} {$i < 4} {incr i} {
        lappend units {quad_cascode {D CN G IQUAD S COLLECTOR_N}}
    }
    lappend units $stack $stack
    lappend units {replica_low {D quad_stack_middle G quad_stack_middle S AVSS}}
    lappend units {replica_low {D quad_return_bias G quad_stack_middle S AVSS}}
    return $units
}

# Give the centre of four units from the first index
proc quad_group_centre {units first x0} {
    return [expr {([draw::unit_x $units $first $x0] + [draw::unit_x $units [expr {$first + 3}] $x0]) / 2.0}]
}
set units [quad_cascode_row 0 0]
set left [expr {$spine_p - [quad_group_centre $units 3 $quad_x]}]
set units [quad_cascode_row $left 0]
set middle [expr {$spine_n - [quad_group_centre $units 8 $quad_x]}]
draw::row [quad_cascode_row $left $middle] AVSS 0.6 {AVSS 0.9 {COLLECTOR_P COLLECTOR_N} 0.9 AVSS 0.3}

# Return bias and cascodes
set units {}
for {set i 0} {$i < 4} {incr i} {
    lappend units {return_top {D quad_return_bias_top G quad_return_bias_top S AVDD}}
    lappend units {return_top {D quad_return_bias G quad_return_bias S quad_return_bias_top}}
}
for {set i 0} {$i < 8} {incr i} {
    lappend units {return_top {D RET G quad_return_bias S quad_return_diode}}
}
for {set i 0} {$i < 4} {incr i} {
    lappend units {return_top {D CP G quad_return_bias S quad_return_p}}
    lappend units {return_top {D CN G quad_return_bias S quad_return_n}}
}
draw::row $units AVDD

# Return mirror
# The two halves sit between the diode's units, so that each sees the
# diode's average.
set units {}
for {set i 0} {$i < 4} {incr i} {
    lappend units {return_unit {D quad_return_diode G RET S AVDD}}
    lappend units [list return_unit [list D [lindex {quad_return_p quad_return_n} [expr {$i % 2}]] G RET S AVDD]]
    lappend units [list return_unit [list D [lindex {quad_return_n quad_return_p} [expr {$i % 2}]] G RET S AVDD]]
    lappend units {return_unit {D quad_return_diode G RET S AVDD}}
}
draw::row $units AVDD
set next_x [draw::block_end {AVDD AVSS D1 D2 EMITTER TAIL RET IQUAD CP CN}]
