# Ratio trim dividers

# Keep the nets of a plan that a row's units use, and its shields and spaces
proc row_plan {plan units} {
    set used {AVDD AVSS}
    foreach unit $units {
        foreach {terminal net} [lindex $unit 1] {
            lappend used $net
        }
    }
    set result {}
    foreach item $plan {
        if {[string is double -strict $item] || [lsearch $used $item] >= 0} {
            lappend result $item
        }
    }
    return $result
}

# Draw one side's divider and switches
# The 192 units of a side share its bus as source and IRATIO as gate. Each
# segment's units spread over the common-centroid grid, and the remainder
# fills the rest, one unit of it paired with the single-unit segment.
proc ratio_side {side bus diode bits remainder x} {
    set groups {}
    for {set bit [expr {$bits - 1}]} {$bit > 0} {incr bit -1} {
        lappend groups $bit [expr {1 << ($bit - 1)}]
    }
    lappend groups odd 1 remainder [expr {$remainder / 2}]
    set map [draw::centroid_map 16 12 $groups]

    # Keep the divider's nodes off AVDD
    # The well's AVDD track sits lowest under an AVSS shield, and the nets of
    # the side's branch follow, with a second shield before the gate.
    set nodes {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend nodes ratio_segment_$side$bit
    }
    lappend nodes ratio_remainder_$side
    set grid_plan [concat {AVDD 0.3 AVSS 0.3} $nodes $bus {0.3 AVSS 0.3 IRATIO}]

    draw::block_begin ratio_$side $x 0
    set dummy {divider {D AVDD G AVDD S AVDD}}
    draw::row [lrepeat 18 $dummy] AVDD
    for {set row 0} {$row < 12} {incr row} {
        set units [list $dummy]
        for {set column 0} {$column < 16} {incr column} {
            set group [dict get $map $column,$row]
            if {$group eq "odd"} {
                set group [expr {$row < 6 ? 0 : "remainder"}]
            }
            if {$group eq "remainder"} {
                set drain ratio_remainder_$side
            } else {
                set drain ratio_segment_$side$group
            }
            lappend units [list divider [list D $drain G IRATIO S $bus]]
        }
        lappend units $dummy
        draw::row $units AVDD 0.6 [row_plan $grid_plan $units]
    }
    draw::row [lrepeat 18 $dummy] AVDD

    # Switches and the remainder's cascode
    # The emitter switch takes the B line, which is low when the bit is set.
    set line [string toupper RT$side]
    set units {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        for {set i 0} {$i < (1 << $bit)} {incr i} {
            lappend units [list divider [list D EMITTER G ${line}${bit}B S ratio_segment_$side$bit]]
            lappend units [list divider [list D $diode G ${line}${bit} S ratio_segment_$side$bit]]
        }
    }
    for {set i 0} {$i < $remainder} {incr i} {
        lappend units [list divider [list D $diode G AVSS S ratio_remainder_$side]]
    }
    set switch_plan [concat {AVDD 0.3 AVSS 0.3 EMITTER} $nodes $diode {0.3 AVSS 0.3}]
    for {set first 0} {$first < [llength $units]} {incr first 36} {
        set row [lrange $units $first [expr {$first + 35}]]
        draw::row $row AVDD 0.6 [row_plan $switch_plan $row]
    }
    set lines {}
    for {set bit 0} {$bit < $bits} {incr bit} {
        lappend lines ${line}${bit} ${line}${bit}B
    }

    # Keep the branch's spines apart from the lines and AVDD
    draw::spine_plan [concat {AVSS IRATIO} $bus $nodes $diode EMITTER 1.2 $lines 1.2 AVDD]
    return [draw::block_end [concat {AVDD AVSS IRATIO EMITTER} $bus $diode $lines]]
}

set next_x [ratio_side p BUS1 D1 5 161 $next_x]
set next_x [ratio_side n BUS2 D2 6 129 $next_x]
