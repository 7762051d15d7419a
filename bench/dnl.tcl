# DNL bench

source [file join [file dirname [file normalize [info script]]] lib bench.tcl]
source [file join $bench::root scripts measure.tcl]

set corner [bench::corner]

# Read every magnitude in both signs, untrimmed, from -4032 to +4032 units
# Neighbouring words differ by one step, which settles in well under the 1 us slot. A word
# that changes the chord or the sign moves the tail and the return mirror, which with the
# extracted core's wiring are still 0.17 mV short after 1 us at the lowest chords, so such a
# word holds 3 us.
set words [bench::by_level [concat [alaw::magnitudes 1] [alaw::magnitudes 0]]]
set slots {}
set previous [lindex $words 0]
foreach word $words {
    lassign [alaw::decode $previous] previous_sign previous_chord
    lassign [alaw::decode $word] sign chord
    lappend slots [expr {$sign == $previous_sign && $chord == $previous_chord ? 1.0e-6 : 3.0e-6}]
    set previous $word
}
puts "dnl: reading [llength $words] operating points at [dict get $corner name]"
set readings [bench::sweep dnl $words [dict get $corner avdd] [dict get $corner temp] {} $slots]
lassign [measure::worst_dnl $readings] worst lower upper
puts [format "dnl: worst step from 0x%02X to 0x%02X" $lower $upper]

bench::figure dnl_max_steps $worst
bench::figure dnl_worst_lower_word $lower
