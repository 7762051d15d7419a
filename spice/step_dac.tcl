# Step DAC netlist

set resistor_length 60u
set mirror "w=2u l=6u"
set cascode "w=2u l=1u"
set lines {}

proc emit {text} {
    lappend ::lines $text
}

# Add cascoded cells
proc cells {name count drain label} {
    set node [string tolower $name]
    emit ""
    emit "* $label"
    for {set i 1} {$i <= $count} {incr i} {
        emit "XM$name$i $node$i gate AVDD AVDD sg13_hv_pmos $::mirror \$ 0.5 uA cell, L=6u for output resistance"
        emit "XC$name$i $drain IBIAS $node$i AVDD sg13_hv_pmos $::cascode \$ cascode, short L for headroom"
    }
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
for {set i 1} {$i <= 20} {incr i} {
    emit "XMREF$i ref$i gate AVDD AVDD sg13_hv_pmos $mirror \$ unit of 0.5 uA, 20 units for 10 uA"
    emit "XCREF$i gate IBIAS ref$i AVDD sg13_hv_pmos $cascode \$ unit cascode, matches cell cascodes"
}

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
