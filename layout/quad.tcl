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

draw::block_begin quad $next_x 0
draw::row [lrepeat 10 $dummy] AVSS
for {set row 0} {$row < 8} {incr row} {
    set units [list $dummy]
    for {set column 0} {$column < 8} {incr column} {
        lappend units [list npn [dict get $quad_nets [dict get $quad_map $column,$row]]]
    }
    lappend units $dummy
    draw::row $units AVSS
}
draw::row [lrepeat 10 $dummy] AVSS

# Collector cascodes and their replica
set units {}
for {set i 0} {$i < 4} {incr i} {
    lappend units {quad_cascode {D CP G IQUAD S COLLECTOR_P}}
    lappend units {quad_cascode {D CN G IQUAD S COLLECTOR_N}}
}
for {set i 0} {$i < 4} {incr i} {
    lappend units {quad_cascode {D IQUAD G IQUAD S quad_stack_middle}}
}
lappend units {replica_low {D quad_stack_middle G quad_stack_middle S AVSS}}
lappend units {replica_low {D quad_return_bias G quad_stack_middle S AVSS}}
draw::row $units AVSS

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
