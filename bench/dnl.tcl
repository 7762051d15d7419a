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

# Write each word's reading for the datasheet's curves
set folder [bench::setting SIGNOFF_DIR]
set by_word [alaw::by_word $readings]
set handle [open [file join $folder dnl_readings.csv] w]
puts $handle "word,ideal_v,volts"
foreach word $words {
    puts $handle [format "%d,%.9g,%.9g" $word [alaw::volts $word] [dict get $by_word $word]]
}
close $handle

# Write each step's signed DNL, as measure::worst_dnl takes it
set largest 0.0
set handle [open [file join $folder dnl_steps.csv] w]
puts $handle "lower_word,upper_word,lower_ideal_v,upper_ideal_v,step_v,ideal_step_v,dnl_steps"
foreach pair [measure::steps] {
    lassign $pair from to
    set step [expr {[dict get $by_word $to] - [dict get $by_word $from]}]
    set ideal [expr {[alaw::volts $to] - [alaw::volts $from]}]
    set dnl [expr {($step - $ideal) / ([measure::local_step $from $to] * $alaw::unit_volts)}]
    set largest [expr {max($largest, abs($dnl))}]
    puts $handle [format "%d,%d,%.9g,%.9g,%.9g,%.9g,%.6g" $from $to [alaw::volts $from] [alaw::volts $to] $step $ideal $dnl]
}
close $handle

# Check that the written steps give the figure
if {abs($largest - $worst) > 1e-9} {
    error "dnl: the written steps give [format %.6g $largest], the measure [format %.6g $worst]"
}
puts "dnl: wrote dnl_readings.csv and dnl_steps.csv in $folder"

bench::figure dnl_max_steps $worst
bench::figure dnl_worst_lower_word $lower
