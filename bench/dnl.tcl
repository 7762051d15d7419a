# DNL bench

source [file join [file dirname [file normalize [info script]]] lib bench.tcl]
source [file join $bench::root scripts measure.tcl]

set corner [bench::corner]
set law [expr {[llength $argv] > 0 ? [lindex $argv 0] : "alaw"}]
measure::law $law

# Read every magnitude in both signs, untrimmed, from the most negative level to the most positive
# Neighbouring words differ by one step, and every word holds 1 us, a chord or sign change
# included. Every word of mu-law chord 0 holds 2 us, since its half-unit tail leaves the
# minority collector a few nanoamperes and settles it about twice as slowly as chord 1.
set words [bench::by_level [concat [${law}::magnitudes 1] [${law}::magnitudes 0]] $law]
set slots {}
foreach word $words {
    lassign [${law}::decode $word] sign chord
    if {$law eq "mulaw" && $chord == 0} {
        lappend slots 2.0e-6
    } else {
        lappend slots 1.0e-6
    }
}
puts "dnl: reading [llength $words] operating points of $law at [dict get $corner name]"
set readings [bench::sweep dnl $words [dict get $corner avdd] [dict get $corner temp] [dict create law $law] $slots]
lassign [measure::worst_dnl $readings $law] worst lower upper
puts [format "dnl: worst step from 0x%02X to 0x%02X" $lower $upper]

# Write each word's reading for the datasheet's curves
set folder [bench::setting SIGNOFF_DIR]
set by_word [${law}::by_word $readings]
set handle [open [file join $folder dnl_readings.csv] w]
puts $handle "word,ideal_v,volts"
foreach word $words {
    puts $handle [format "%d,%.9g,%.9g" $word [${law}::volts $word] [dict get $by_word $word]]
}
close $handle

# Write each step's signed DNL, as measure::worst_dnl takes it
set largest 0.0
set handle [open [file join $folder dnl_steps.csv] w]
puts $handle "lower_word,upper_word,lower_ideal_v,upper_ideal_v,step_v,ideal_step_v,dnl_steps"
foreach pair [measure::steps $law] {
    lassign $pair from to
    set step [expr {[dict get $by_word $to] - [dict get $by_word $from]}]
    set ideal [expr {[${law}::volts $to] - [${law}::volts $from]}]
    set dnl [expr {($step - $ideal) / ([measure::local_step $from $to $law] * [set ${law}::unit_volts])}]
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

# Give the step between the two mu-law zero words, whose ideal is zero
if {$law eq "mulaw"} {
    bench::figure zero_gap_steps [expr {abs([measure::zero_gap $readings])}]
}
