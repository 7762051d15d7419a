# Step DAC netlist

set resistor_length 60u
set lines {}

proc emit {text} {
    lappend ::lines $text
}

# Add a group of cascoded cells as one mirror and one cascode
# The layout draws the group as equal 0.5 uA cells with their mirror drains joined, so
# the group is one multi-finger device here. The kit's mismatch scales with 1/sqrt(w l),
# so one wide device draws the spread of its cells, and the chain runs several times faster.
proc cells {name count drain label} {
    # Name the shared drain apart from the ports, since SPICE names ignore case.
    set node [string tolower $name]_drain
    set what [expr {$count == 1 ? "one cell" : "$count cells"}]
    set width [expr {2 * $count}]
    emit ""
    emit "* $label"
    emit "XM$name $node gate AVDD AVDD sg13_hv_pmos w=${width}u l=6u ng=$count \$ $what of 0.5 uA, L=6u for output resistance"
    emit "XC$name $drain IBIAS $node AVDD sg13_hv_pmos w=${width}u l=1u ng=$count \$ cascode of the $what, short L for headroom"
}

# Write the header
emit "* Step DAC"
emit "* Typed out by spice/step_dac.tcl; change the script, not this file."
emit ".subckt step_dac AVDD AVSS IBIAS HALF HALFB Q0 Q0B Q1 Q1B Q2 Q2B Q3 Q3B LEAD LEADB D1 D2"

# Add the reference diode
emit ""
emit "* Reference diode"
emit "* The resistor drops the cascode gate below the mirror gate so that every"
emit "* mirror device sees the same source-drain voltage as the reference."
emit "XRREF gate IBIAS AVSS rppd w=0.5u l=$resistor_length b=0 \$ sets mirror source-drain voltage near 0.4 V"
emit "XMREF reference gate AVDD AVDD sg13_hv_pmos w=40u l=6u ng=20 \$ 20 cells of 0.5 uA for 10 uA"
emit "XCREF gate IBIAS reference AVDD sg13_hv_pmos w=40u l=1u ng=20 \$ cascode of the 20 cells, matches the cell cascodes"

# Add the fixed cells
cells FIXONE 64 D1 "Fixed cells into D1"
cells FIXTWO 1 D2 "Fixed cell into D2"

# Add the steered cells
foreach {name count} {HALF 1 Q0 2 Q1 4 Q2 8 Q3 16 LEAD 32} {
    set node steer_[string tolower $name]
    cells $name $count $node "Steered cells of $name"
    set fingers [expr {max(1, $count / 4)}]
    set switch "w=[expr {2 * $fingers}]u l=0.45u ng=$fingers"
    emit "XS${name}ONE D1 ${name}B $node AVDD sg13_hv_pmos $switch \$ steers to D1 when $name is high, 2u per 4 cells"
    emit "XS${name}TWO D2 $name $node AVDD sg13_hv_pmos $switch \$ steers to D2 when $name is low"
}

# Close the subcircuit
emit ""
emit ".ends step_dac"

# Write the netlist
set path [file join [file dirname [file normalize [info script]]] step_dac.spice]
set channel [open $path w]
puts $channel [join $lines \n]
close $channel
puts "step_dac.tcl: wrote [llength $lines] lines to $path"
