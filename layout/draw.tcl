# Core drawing steps

# Each block is a stack of rows of one-finger units. A row has its well tie
# along the bottom, its units above, and a channel above them with Metal4
# tracks, whose order a row's plan may set, with AVSS shields and extra
# space. Every unit terminal rises on a Metal3 stub to its track, and a
# track spans only its stubs and its spine. Each net's tracks meet on a
# Metal5 spine, at the block's right side unless the block sets it, and the
# spines of nets that leave the block drop to the bus channel under the
# core, where the ports are labelled on Metal4.

namespace eval draw {
    variable kinds [dict create]
    variable spines [dict create]
    variable bus_nets {}
    variable ports {}
    variable power {AVDD AVSS}
    # Tracks of 0.3 um at 0.3 um spaces, under the 0.39 um of a wide line
    variable track_pitch 0.6
    variable block {}
}

# Round to the 5 nm grid
proc draw::snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

# Paint one rectangle in microns
proc draw::rect {layer x1 y1 x2 y2} {
    box [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

# Stack vias from one metal to another at a point
# Each cut is 0.2 um across (0.22 um on Via1) and 0.3 um along y, so that
# it fits between a unit's source and drain stubs and keeps its enclosure
# along y.
proc draw::via_stack {x y from to} {
    set layers {m1 m2 m3 m4 m5}
    set cuts {via1 via2 via3 via4}
    set first [expr {min([lsearch $layers $from], [lsearch $layers $to])}]
    set last [expr {max([lsearch $layers $from], [lsearch $layers $to])}]
    for {set i $first} {$i < $last} {incr i} {
        set half [expr {$i == 0 ? 0.11 : 0.1}]
        rect [lindex $cuts $i] [expr {$x - $half}] [expr {$y - 0.15}] [expr {$x + $half}] [expr {$y + 0.15}]
    }
}

# Read a generated cell's port labels from its saved file
proc draw::labels {def} {
    variable cells
    set file [file join $::out cells $def.mag]
    set scale 0.01
    set result [dict create]
    set channel [open $file]
    foreach line [split [read $channel] \n] {
        if {[string match "magscale 1 2" $line]} {
            set scale 0.005
        }
        if {[lindex $line 0] eq "rlabel"} {
            set x [expr {([lindex $line 2] + [lindex $line 4]) / 2.0 * $scale}]
            set y [expr {([lindex $line 3] + [lindex $line 5]) / 2.0 * $scale}]
            dict set result [lindex $line end] [list $x $y]
        }
    }
    close $channel
    return $result
}

# Make one device kind from the kit's generator
# Kinds of equal parameters share one cell.
proc draw::generate {device params} {
    variable generated
    if {[info exists generated($device,$params)]} {
        return $generated($device,$params)
    }
    load holder -silent
    set before [cellname list children holder]
    box 0 0 0 0
    magic::gencell sg13g2::$device unit[llength $before] {*}[dict merge [sg13g2::${device}_defaults] $params]
    set def {}
    foreach child [cellname list children holder] {
        if {[lsearch $before $child] < 0} {
            set def $child
        }
    }
    set here [pwd]
    cd [file join $::out cells]
    writeall force $def
    cd $here
    load olidec_core
    set generated($device,$params) $def
    return $def
}

# Define a one-finger MOS kind
# The gate is contacted at the top only and left on Metal1, so that the
# unit's three stubs fit beside each other even at L = 0.45 um.
proc draw::mos {name type w l} {
    variable kinds
    set device [expr {$type eq "pmos" ? "sg13_hv_pmos" : "sg13_hv_nmos"}]
    set def [generate $device [list w $w l $l nf 1 viagate 0 botc 0]]
    set labels [labels $def]
    set terminals [dict create]
    foreach terminal {D S} {
        lassign [dict get $labels $terminal] x y
        set top [expr {$y + $w / 2.0 - 0.08}]
        dict set terminals $terminal [list $x [expr {$top - 0.15}] m2]
    }
    lassign [dict get $labels G] x y
    dict set terminals G [list $x $y m1]
    set half [expr {$l / 2.0 + 0.59}]
    dict set kinds $name [dict create def $def type $type w $w l $l \
        terminals $terminals left [expr {-$half}] right $half \
        bottom [expr {[lindex [dict get $labels D] 1] - $w / 2.0}] \
        top [expr {$y + 0.3}]]
}

# Define a straight rppd kind
# Its ends carry the generator's Metal2 pads, so each stub starts at Metal2.
# The lower end is carried aside on Metal2, so that its stub rises beside
# the bar and clears the upper end's pad.
proc draw::resistor {name w l} {
    variable kinds
    set def [generate rppd [list w $w l $l bar 0 guard 0]]
    set labels [labels $def]
    set terminals [dict create]
    lassign [dict get $labels R1] x y
    dict set terminals R1 [list $x $y m2]
    lassign [dict get $labels R2] x y
    dict set terminals R2 [list [expr {$x + $w / 2.0 + 0.45}] $y m2]
    dict set kinds $name [dict create def $def type resistor w $w l $l r2 [list $x $y] \
        terminals $terminals left [expr {-$w / 2.0 - 0.6}] right [expr {$w / 2.0 + 0.6}] \
        bottom [expr {-$l / 2.0 - 0.5}] top [expr {$l / 2.0 + 0.5}]]
}

# Define the kit's npn13G2 cell
# The cell leaves its collector and base on short Metal1 bars and its
# emitter on Metal2, so each is carried out sideways before its stub rises.
proc draw::npn {} {
    variable kinds
    set terminals [dict create \
        C {-1.3 1.13 m1} E {0 0.5 m2} B {1.35 -1.14 m1} T {2.9 3.33 m1}]
    dict set kinds npn [dict create def npn13G2 type npn w 0.07 l 0.9 \
        terminals $terminals left -3.4 right 3.4 bottom -3.3 top 3.75]
}

# Define a MIM capacitor kind
# Both plates are brought out on Metal5 well clear of the MIM, since a via4
# must keep 0.81 um from it and a TopVia1 1.12 um from its contact.
proc draw::capacitor {name w l} {
    variable kinds
    set def [generate cap_cmim [list w $w l $l]]
    set half [expr {$w / 2.0}]
    set terminals [dict create \
        C1 [list [expr {-$half - 3.0}] 0 m5] C2 [list [expr {$half + 1.3}] 0 m5]]
    dict set kinds $name [dict create def $def type cap w $w l $l \
        terminals $terminals left [expr {-$half - 4.2}] right [expr {$half + 1.8}] \
        bottom [expr {-$l / 2.0 - 0.7}] top [expr {$l / 2.0 + 0.7}]]
}

# Place one unit and paint what its stubs start from
proc draw::place {kind x y} {
    variable kinds
    set def [dict get $kinds $kind def]
    box [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    getcell $def child 0 0 parent [snap $x]um [snap $y]um
    if {$kind eq "npn"} {
        rect m1 [expr {$x - 1.45}] [expr {$y + 1.01}] [expr {$x - 0.9}] [expr {$y + 1.25}]
        rect m1 [expr {$x + 0.95}] [expr {$y - 1.26}] [expr {$x + 1.5}] [expr {$y - 1.02}]
        rect m2 [expr {$x - 1.41}] [expr {$y + 0.98}] [expr {$x - 1.19}] [expr {$y + 1.68}]
        rect m2 [expr {$x + 1.24}] [expr {$y - 1.29}] [expr {$x + 1.46}] [expr {$y - 0.59}]
        rect m2 [expr {$x + 2.79}] [expr {$y + 3.18}] [expr {$x + 3.01}] [expr {$y + 3.88}]
        rect psc [expr {$x - 2.6}] [expr {$y + 3.18}] [expr {$x + 2.6}] [expr {$y + 3.48}]
        rect m1 [expr {$x - 2.6}] [expr {$y + 3.18}] [expr {$x + 3.05}] [expr {$y + 3.48}]
    }
    if {[dict get $kinds $kind type] eq "resistor"} {
        lassign [dict get $kinds $kind r2] dx dy
        set w [dict get $kinds $kind w]
        rect m2 [expr {$x + $dx - 0.18}] [expr {$y + $dy - 0.15}] [expr {$x + $w / 2.0 + 0.55}] [expr {$y + $dy + 0.15}]
        lassign [dict get $kinds $kind terminals R1] dx dy
        rect m2 [expr {$x + $dx - 0.18}] [expr {$y + $dy - 0.15}] [expr {$x + $dx + 0.18}] [expr {$y + $dy + 0.45}]
    }
    if {[dict get $kinds $kind type] eq "cap"} {
        set half [expr {[dict get $kinds $kind w] / 2.0}]
        rect m6 [expr {$x - $half - 4.0}] [expr {$y - 1.0}] [expr {$x - $half + 0.5}] [expr {$y + 1.0}]
        foreach terminal {C1 C2} {
            lassign [dict get $kinds $kind terminals $terminal] dx dy
            rect m4 [expr {$x + $dx - 0.25}] [expr {$y + $dy - 0.25}] [expr {$x + $dx + 0.25}] [expr {$y + $dy + 0.25}]
            rect m3 [expr {$x + $dx - 0.25}] [expr {$y + $dy - 0.25}] [expr {$x + $dx + 0.25}] [expr {$y + $dy + 0.25}]
        }
        rect m5 [expr {$x - $half - 3.5}] [expr {$y - 0.5}] [expr {$x - $half - 2.5}] [expr {$y + 0.5}]
        rect via5 [expr {$x - $half - 3.31}] [expr {$y - 0.31}] [expr {$x - $half - 2.69}] [expr {$y + 0.31}]
        rect m5 [expr {$x + $half}] [expr {$y - 0.5}] [expr {$x + $half + 1.6}] [expr {$y + 0.5}]
    }
}

# Grow a terminal's small metal to its least area
# A gate's pad grows upwards, away from the unit's stubs. A narrow unit's
# drain and source stubs are too short for the Metal2 area rule.
proc draw::pad {kind terminal x y} {
    if {[dict get $kind type] ni {pmos nmos}} {
        return
    }
    if {$terminal eq "G"} {
        rect m1 [expr {$x - 0.11}] [expr {$y - 0.15}] [expr {$x + 0.11}] [expr {$y + 0.35}]
        rect m2 [expr {$x - 0.11}] [expr {$y - 0.15}] [expr {$x + 0.11}] [expr {$y + 0.55}]
    } elseif {[dict get $kind w] < 1} {
        rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.6}]
    }
}

# Deal pairs of mirrored cells to groups
# The cells of an even grid are taken in pairs that mirror each other
# through the centre, nearest the centre first. Each pair goes to the group
# furthest behind its share, so every group spreads over every radius and
# keeps its centroid at the centre.
proc draw::centroid_map {columns rows groups} {
    set cells {}
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns} {incr column} {
            set dx [expr {$column - ($columns - 1) / 2.0}]
            set dy [expr {$row - ($rows - 1) / 2.0}]
            if {$dy < 0 || ($dy == 0 && $dx < 0)} {
                continue
            }
            lappend cells [list [expr {hypot($dx * 1.0, $dy * 2.0)}] $column $row]
        }
    }
    set cells [lsort -real -index 0 $cells]
    set total [llength $cells]
    set given [dict create]
    foreach {group pairs} $groups {
        dict set given $group 0
    }
    set map [dict create]
    set step 0
    foreach cell $cells {
        incr step
        set best ""
        set lag -1e9
        foreach {group pairs} $groups {
            set behind [expr {$pairs * $step / double($total) - [dict get $given $group]}]
            if {[dict get $given $group] < $pairs && $behind > $lag} {
                set best $group
                set lag $behind
            }
        }
        dict incr given $best
        lassign $cell radius column row
        dict set map $column,$row $best
        dict set map [expr {$columns - 1 - $column}],[expr {$rows - 1 - $row}] $best
    }
    return $map
}

# Start a block at a corner
proc draw::block_begin {name x y} {
    variable block
    set block [dict create name $name x $x y $y right $x tracks {}]
}

# Draw one row of units with its tie and channel
# Each unit is a kind and a list of terminal and net, or "space" and a
# width left empty. The row's well is tied to bulk, which also names the
# net of the tie's stub. The plan lists the channel's first tracks from the
# units upwards, a number in it being extra space in um before the next
# track. A net may stand in the plan twice as a shield, and a unit's stub
# ends on the net's first track. Nets grouped in one item share a height,
# for tracks that do not overlap. The row's other nets follow at the pitch.
# A stub of a net in rise jogs 1.6 um to the left above the channel and
# rises through the next row to that row's track of the net, so that the
# two rows share one track.
proc draw::row {units bulk {gap 0.6} {plan {}} {rise {}}} {
    variable kinds
    variable block
    variable track_pitch
    set x0 [dict get $block x]
    set y0 [dict get $block y]

    # Size the row from its tallest unit
    set below 0.0
    set above 0.0
    foreach unit $units {
        if {[lindex $unit 0] eq "space"} {
            continue
        }
        set kind [dict get $kinds [lindex $unit 0]]
        set below [expr {max($below, -[dict get $kind bottom])}]
        set above [expr {max($above, [dict get $kind top])}]
    }
    # Keep 0.45 um from the 0.5 um tie to the units' diffusion, and 0.6 um from the gate
    # pads to the first track, clear of the PMOS well's edge.
    set tie_top [expr {$y0 + 0.5}]
    set origin_y [expr {$tie_top + 0.45 + $below}]
    set channel [expr {$origin_y + $above + 0.6}]

    # Collect the row's nets in order, with the risers from the row below
    set nets [list $bulk]
    set risers {}
    if {[dict exists $block risers]} {
        set risers [dict get $block risers]
        dict set block risers {}
    }
    foreach riser $risers {
        if {[lsearch $nets [lindex $riser 0]] < 0} {
            lappend nets [lindex $riser 0]
        }
    }
    foreach unit $units {
        if {[lindex $unit 0] eq "space"} {
            continue
        }
        foreach {terminal net} [lindex $unit 1] {
            if {[lsearch $nets $net] < 0 && [lsearch $rise $net] < 0} {
                lappend nets $net
            }
        }
    }

    # Stack the planned tracks, then the rest
    set tracks {}
    set offset 0.0
    foreach item $plan {
        if {[string is double -strict $item]} {
            set offset [expr {$offset + $item}]
            continue
        }
        foreach net $item {
            lappend tracks [list $net $offset]
        }
        set offset [expr {$offset + $track_pitch}]
    }
    foreach net $nets {
        if {[lsearch -index 0 $tracks $net] < 0} {
            lappend tracks [list $net $offset]
            set offset [expr {$offset + $track_pitch}]
        }
    }
    set track_y [dict create]
    foreach track $tracks {
        lassign $track net position
        if {![dict exists $track_y $net]} {
            dict set track_y $net [expr {$channel + 0.15 + $position}]
        }
    }
    set reach [dict create]
    set jog_y [expr {$channel + $offset + 0.05}]

    # Finish the risers from the row below on their tracks
    foreach riser $risers {
        lassign $riser net rx ry
        set ty [dict get $track_y $net]
        rect m3 [expr {$rx - 0.1}] [expr {$ry - 0.1}] [expr {$rx + 0.1}] [expr {$ty + 0.15}]
        via_stack $rx $ty m3 m4
        dict lappend reach $net $rx
    }

    # Place the units and their stubs
    set x $x0
    set type ""
    foreach unit $units {
        lassign $unit name connections
        if {$name eq "space"} {
            set x [expr {$x + $connections}]
            continue
        }
        set kind [dict get $kinds $name]
        set type [dict get $kind type]
        set x [expr {$x - [dict get $kind left]}]
        place $name $x $origin_y
        foreach {terminal net} $connections {
            lassign [dict get $kind terminals $terminal] dx dy layer
            set sx [expr {$x + $dx}]
            set sy [expr {$origin_y + $dy}]
            if {[lsearch $rise $net] >= 0} {
                pad $kind $terminal $sx $sy
                via_stack $sx $sy $layer m3
                set rx [expr {$sx - 1.6}]
                rect m3 [expr {$sx - 0.1}] [expr {$sy - 0.15}] [expr {$sx + 0.1}] [expr {$jog_y + 0.1}]
                rect m3 [expr {$rx - 0.1}] [expr {$jog_y - 0.1}] [expr {$sx + 0.1}] [expr {$jog_y + 0.1}]
                dict lappend block risers [list $net $rx $jog_y]
                continue
            }
            set ty [dict get $track_y $net]
            pad $kind $terminal $sx $sy
            via_stack $sx $sy $layer m3
            rect m3 [expr {$sx - 0.1}] [expr {$sy - 0.15}] [expr {$sx + 0.1}] [expr {$ty + 0.15}]
            via_stack $sx $ty m3 m4
            dict lappend reach $net $sx
        }
        set x [expr {$x + [dict get $kind right] + $gap}]
    }
    set right [expr {$x + 0.4}]

    # Tie the well or substrate along the bottom
    # An npn row is tied by the rings of its cells.
    if {$type ne "npn"} {
        if {$type eq "pmos"} {
            rect nwell [expr {$x0 - 0.7}] [expr {$y0 - 0.7}] [expr {$right + 0.7}] [expr {$origin_y + $above + 0.35}]
            set tie hvnsd
            set contact hvnsc
        } else {
            set tie hvpsd
            set contact hvpsc
        }
        rect $tie $x0 $y0 $right $tie_top
        rect $contact [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$right - 0.1}] [expr {$tie_top - 0.1}]
        set sx [expr {$right - 0.3}]
        set sy [expr {$y0 + 0.25}]
        rect m2 [expr {$sx - 0.5}] [expr {$sy - 0.15}] [expr {$sx + 0.11}] [expr {$sy + 0.15}]
        via_stack $sx $sy m1 m3
        rect m3 [expr {$sx - 0.1}] [expr {$sy - 0.15}] [expr {$sx + 0.1}] [expr {[dict get $track_y $bulk] + 0.15}]
        via_stack $sx [dict get $track_y $bulk] m3 m4
        dict lappend reach $bulk $sx
    }

    # Record the tracks, which the block's spines finish
    # A track spans its net's stubs only, and a shield spans the row.
    foreach track $tracks {
        lassign $track net position
        set y [expr {$channel + 0.15 + $position}]
        if {$y == [dict get $track_y $net] && [dict exists $reach $net]} {
            set stubs [dict get $reach $net]
            set low [expr {[tcl::mathfunc::min {*}$stubs] - 0.3}]
            set high [expr {[tcl::mathfunc::max {*}$stubs] + 0.3}]
        } else {
            set low $x0
            set high $right
        }
        dict lappend block tracks [list $net $y $low $high]
    }
    dict set block right [expr {max([dict get $block right], $right + 0.6)}]
    dict set block y [expr {$channel + $offset + 0.6}]
}

# Give the x of a placed unit's centre in a row that starts at x0
proc draw::unit_x {units index x0 {gap 0.6}} {
    variable kinds
    set x $x0
    foreach unit [lrange $units 0 $index] {
        lassign $unit name connections
        if {$name eq "space"} {
            set x [expr {$x + $connections}]
            continue
        }
        set centre [expr {$x - [dict get $kinds $name left]}]
        set x [expr {$centre + [dict get $kinds $name right] + $gap}]
    }
    return $centre
}

# Set a net's spine inside the block instead of at its right side
proc draw::spine_at {net x} {
    variable block
    dict set block spine_x $net $x
}

# Give the order of the block's right-side spines
# The plan lists spines from the left, a number being extra space in um.
proc draw::spine_plan {plan} {
    variable block
    dict set block spine_plan $plan
}

# Finish a block with its spines
# Nets that leave the block keep their spine for the bus channel.
proc draw::block_end {leaving} {
    variable block
    variable spines
    variable bus_nets
    variable track_pitch
    set nets {}
    foreach track [dict get $block tracks] {
        set net [lindex $track 0]
        if {[lsearch $nets $net] < 0} {
            lappend nets $net
        }
    }

    # Place the spines at the right side, planned ones first
    set x_first [expr {[dict get $block right] + 0.5}]
    set spine_x [dict create]
    if {[dict exists $block spine_x]} {
        set spine_x [dict get $block spine_x]
    }
    set plan {}
    if {[dict exists $block spine_plan]} {
        set plan [dict get $block spine_plan]
    }
    set offset 0.0
    foreach item [concat $plan $nets] {
        if {[string is double -strict $item]} {
            set offset [expr {$offset + $item}]
        } elseif {![dict exists $spine_x $item] && [lsearch $nets $item] >= 0} {
            dict set spine_x $item [expr {$x_first + $offset}]
            set offset [expr {$offset + $track_pitch}]
        }
    }

    set order [lsort -real -index 1 [lmap net $nets {list $net [dict get $spine_x $net]}]]
    puts "layout: [dict get $block name] spines from the left: [lmap spine $order {lindex $spine 0}]"
    foreach net $nets {
        set low 1e9
        set high -1e9
        set sx [dict get $spine_x $net]
        set count 0
        foreach track [dict get $block tracks] {
            if {[lindex $track 0] eq $net} {
                incr count
            }
        }
        set lone [expr {$count == 1 && [lsearch $leaving $net] < 0}]
        foreach track [dict get $block tracks] {
            lassign $track name y x0 x1
            if {$name ne $net} {
                continue
            }
            set x0 [expr {min($x0, $sx - 0.15)}]
            set x1 [expr {max($x1, $sx + 0.15)}]
            rect m4 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
            if {$lone} {
                continue
            }
            via_stack $sx $y m4 m5
            set low [expr {min($low, $y)}]
            set high [expr {max($high, $y)}]
        }
        if {[lsearch $leaving $net] >= 0} {
            dict lappend spines $net [list $sx $high]
            if {[lsearch $bus_nets $net] < 0} {
                lappend bus_nets $net
            }
        } elseif {$high > $low} {
            rect m5 [expr {$sx - 0.15}] [expr {$low - 0.15}] [expr {$sx + 0.15}] [expr {$high + 0.15}]
        }
    }
    return [expr {$x_first + $offset + 2.0}]
}

# Draw the bus channel under the blocks and label the ports
# The supply tracks are 2 um wide and keep 0.6 um from their neighbours,
# and a shield is 0.3 um wide. The plan lists the first tracks from the blocks downwards, a number in it
# being extra space in um, and AVSS standing in it again as a shield that
# every AVSS spine reaches. The other nets follow in the blocks' order. A
# port's track starts at the core's left edge, where its label stands, and
# any other track at its first spine.
proc draw::bus_channel {{plan {}}} {
    variable spines
    variable bus_nets
    variable ports
    variable power
    set order {}
    foreach item $plan {
        if {[string is double -strict $item] || [lsearch $bus_nets $item] >= 0} {
            lappend order $item
        }
    }
    foreach net $bus_nets {
        if {[lsearch $order $net] < 0} {
            lappend order $net
        }
    }
    puts "layout: bus channel from the blocks down: $order"

    # Stack the tracks
    set y -1.0
    set tracks {}
    set extra 0.0
    set wide 0
    foreach item $order {
        if {[string is double -strict $item]} {
            set extra [expr {$extra + $item}]
            continue
        }
        set supply [expr {[lsearch $power $item] >= 0 && [lsearch -index 0 $tracks $item] < 0}]
        set width [expr {$supply ? 2.0 : 0.3}]
        set space [expr {$supply || $wide ? 0.6 : 0.3}]
        set y [expr {$y - $space - $extra - $width / 2.0}]
        lappend tracks [list $item $y $width]
        set y [expr {$y - $width / 2.0}]
        set extra 0.0
        set wide $supply
    }

    # Drop each spine to its net's first track, and every AVSS spine to each shield
    set done {}
    foreach track $tracks {
        lassign $track net ty width
        set shield [expr {[lsearch $done $net] >= 0}]
        lappend done $net
        set left 1e9
        set right -1e9
        foreach spine [dict get $spines $net] {
            lassign $spine sx high
            rect m5 [expr {$sx - 0.15}] [expr {$ty - 0.15}] [expr {$sx + 0.15}] [expr {$high + 0.15}]
            via_stack $sx $ty m4 m5
            set left [expr {min($left, $sx - 0.15)}]
            set right [expr {max($right, $sx + 0.15)}]
        }
        if {[lsearch $ports $net] >= 0 || $shield} {
            set left 0.0
        }
        rect m4 $left [expr {$ty - $width / 2.0}] $right [expr {$ty + $width / 2.0}]
        if {!$shield && [lsearch $ports $net] >= 0} {
            box [snap $left]um [snap [expr {$ty - 0.15}]]um [snap [expr {$left + 0.3}]]um [snap [expr {$ty + 0.15}]]um
            label $net c m4
            port make
        }
    }
}
