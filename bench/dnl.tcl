# DNL bench

source [file join [file dirname [file normalize [info script]]] lib bench.tcl]
source [file join $bench::root scripts measure.tcl]

set corner [bench::corner]

# Read every magnitude in both signs, untrimmed, from -4032 to +4032 units
# Neighbouring words differ by one step, which settles in well under the 1 us slot.
set words [bench::by_level [concat [alaw::magnitudes 1] [alaw::magnitudes 0]]]
puts "dnl: reading [llength $words] operating points at [dict get $corner name]"
set readings [bench::sweep dnl $words [dict get $corner avdd] [dict get $corner temp] {} 1.0e-6]
lassign [measure::worst_dnl $readings] worst lower upper
puts [format "dnl: worst step from 0x%02X to 0x%02X" $lower $upper]

bench::figure dnl_max_steps $worst
bench::figure dnl_worst_lower_word $lower
