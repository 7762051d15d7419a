# Step DAC array

# Mirror units
# REF is the reference diode. FIXTWO and HALF have one unit each, so they
# share one mirrored pair. The four spare pairs are dummies inside the grid.
set step_groups {
    fixone 32 lead 16 reference 10 q3 8 q2 4 q1 2 q0 1 odd 1 spare 4
}
set step_columns 12
set step_rows 13
set step_map [draw::centroid_map $step_columns $step_rows $step_groups]
set odd_units {fixtwo half}

draw::block_begin step 0 0
set dummy_row {}
for {set column 0} {$column < $step_columns + 2} {incr column} {
    lappend dummy_row {mirror {D AVDD G AVDD S AVDD}}
}
draw::row $dummy_row AVDD
for {set row 0} {$row < $step_rows} {incr row} {
    set units [list {mirror {D AVDD G AVDD S AVDD}}]
    for {set column 0} {$column < $step_columns} {incr column} {
        set group [dict get $step_map $column,$row]
        if {$group eq "odd"} {
            set group [lindex $odd_units [expr {$row < $step_rows / 2}]]
        }
        if {$group eq "spare"} {
            lappend units {mirror {D AVDD G AVDD S AVDD}}
        } else {
            lappend units [list mirror [list D step_${group}_drain G step_gate S AVDD]]
        }
    }
    lappend units {mirror {D AVDD G AVDD S AVDD}}
    draw::row $units AVDD 0.6 {AVDD 0.3 AVSS 0.3}
}
draw::row $dummy_row AVDD

# Cascodes
# Each group's cascode has as many units as its mirror. The reference's
# cascode closes the diode loop onto step_gate. In these rows and the
# mirror's, an AVSS shield keeps the drains and outputs off AVDD's track.
set cascode_outputs {
    reference step_gate fixone BUS1 fixtwo BUS2 half step_steer_half
    q0 step_steer_q0 q1 step_steer_q1 q2 step_steer_q2 q3 step_steer_q3 lead step_steer_lead
}
set cascode_counts {reference 20 fixone 64 fixtwo 1 half 1 q0 2 q1 4 q2 8 q3 16 lead 32}
set units {}
foreach {group output} $cascode_outputs {
    for {set i 0} {$i < [dict get $cascode_counts $group]} {incr i} {
        lappend units [list cascode [list D $output G ISTEP S step_${group}_drain]]
    }
}
for {set first 0} {$first < [llength $units]} {incr first 37} {
    draw::row [lrange $units $first [expr {$first + 36}]] AVDD 0.6 {AVDD 0.3 AVSS 0.3}
}

# Steering switches
# Each side of a pair has one 2 um unit for every four mirror units. The
# outputs and steered nodes lie under an AVSS shield, apart from AVDD's
# track and the lines' tracks.
set switch_lines {half HALF q0 Q0 q1 Q1 q2 Q2 q3 Q3 lead LEAD}
set switch_counts {half 1 q0 1 q1 1 q2 2 q3 4 lead 8}
set units {}
set steer_nets {}
set line_nets {}
foreach {group line} $switch_lines {
    lappend steer_nets step_steer_$group
    lappend line_nets $line ${line}B
    for {set i 0} {$i < [dict get $switch_counts $group]} {incr i} {
        lappend units [list switch [list D BUS1 G ${line}B S step_steer_$group]]
        lappend units [list switch [list D BUS2 G $line S step_steer_$group]]
    }
}
draw::row $units AVDD 0.6 [concat {AVDD 0.3 AVSS 0.3 BUS1 BUS2} $steer_nets {0.3 AVSS 0.3}]

# Keep the outputs' spines apart from the lines and AVDD
draw::spine_plan [concat {AVSS ISTEP step_gate BUS1 BUS2} 1.2 $line_nets 1.2 AVDD]
set next_x [draw::block_end {AVDD AVSS ISTEP BUS1 BUS2 step_gate HALF HALFB Q0 Q0B Q1 Q1B Q2 Q2B Q3 Q3B LEAD LEADB}]
