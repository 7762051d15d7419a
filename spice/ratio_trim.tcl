# Ratio trim netlist

# Unit sizes, widths in um
set unit_width 0.5
set unit_length 1u
set switch_width 0.5
set switch_length 1u
set lines {}

proc emit {text} {
    lappend ::lines $text
}

# Add one device of several units
# Width and fingers scale with the unit count, so every finger is one unit.
proc units {name drain gate source count width length comment} {
    set total [format %g [expr {$count * $width}]]
    emit "$name $drain $gate $source AVDD sg13_hv_pmos w=${total}u l=$length ng=$count \$ $comment"
}

# Write the header
emit "* Ratio trim"
emit "* Typed out by spice/ratio_trim.tcl; change the script, not this file."
emit ".subckt ratio_trim AVDD AVSS IBIAS BUS1 BUS2 D1 D2 EMITTER RTP0 RTP0B RTP1 RTP1B RTP2 RTP2B RTP3 RTP3B RTP4 RTP4B RTN0 RTN0B RTN1 RTN1B RTN2 RTN2B RTN3 RTN3B RTN4 RTN4B RTN5 RTN5B"

# Add the divider gate
emit ""
emit "* Divider gate"
emit "* IBIAS tracks 1/R, so the gate sits at a fixed voltage above AVSS and the"
emit "* bus levels do not follow AVDD."
emit "XRG IBIAS AVSS AVSS rppd w=0.5u l=180u b=0 \$ about 92 kOhm, gate near 0.92 V and buses near 2.1 V"
emit "XCG IBIAS AVSS cap_cmim w=20u l=20u \$ 0.6 pF, holds the gate against what both buses couple into it"

# Add the two dividers
set unit_name "${unit_width}u/$unit_length"
set switch_name "${switch_width}u/$switch_length"
foreach {side bus diode line bits rest} {P BUS1 D1 RTP 5 161 N BUS2 D2 RTN 6 129} {
    set low [string tolower $side]
    emit ""
    emit "* Divider of $bus"
    emit "* 192 equal units of $unit_name share one source and one gate. Each"
    emit "* segment and the remainder is one multi-finger device here, and the layout"
    emit "* draws it as equal units. A switch on, gate at AVSS, holds its source one VSG"
    emit "* above AVSS, over the diode, so the diode-bound and the emitter-bound paths"
    emit "* drain at the same level. The emitter switch takes the B line, which is at"
    emit "* AVSS when the bit is set."
    for {set i 0} {$i < $bits} {incr i} {
        set count [expr {1 << $i}]
        set node segment_$low$i
        units XM$side$i $node IBIAS $bus $count $unit_width $unit_length \
            "$count of 192 units, small so the bus pole stays fast at 0.5 uA"
        units XS$side${i}E EMITTER $line${i}B $node $count $switch_width $switch_length \
            "to EMITTER when $line$i is set, one $switch_name finger a unit"
        units XS$side${i}D $diode $line$i $node $count $switch_width $switch_length \
            "to $diode when $line$i is clear, same size for the same drain level"
    }
    units XM${side}R remainder_$low IBIAS $bus $rest $unit_width $unit_length \
        "$rest of 192 units, always into $diode"
    units XS${side}R $diode AVSS remainder_$low $rest $switch_width $switch_length \
        "gate at AVSS, holds the remainder drain at the segment level"
}

# Close the subcircuit
emit ""
emit ".ends ratio_trim"

# Write the netlist
set path [file join [file dirname [file normalize [info script]]] ratio_trim.spice]
set channel [open $path w]
puts $channel [join $lines \n]
close $channel
puts "ratio_trim.tcl: wrote [llength $lines] lines to $path"
