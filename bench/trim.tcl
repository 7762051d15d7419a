# Trim bench

source [file join [file dirname [file normalize [info script]]] lib bench.tcl]
source [file join $bench::root scripts measure.tcl]

set corner [bench::corner]

# Read the two codes of each polarity at 27 C and 3.3 V with both trims at zero
puts "trim: reading the trim codes at 27 C and 3.3 V"
# The slot is long enough for the reversal from +4032 to -4032 to settle.
lassign [alaw::trim_words] small_positive small_negative large_positive large_negative
set order [list $small_positive $small_negative $large_positive $large_negative]
set readings [bench::sweep trim_read $order 3.3 27 0 0 3e-6]
dict for {word volts} $readings {
    puts [format "trim: word 0x%02X reads %.3f mV" $word [expr {$volts * 1000}]]
}
lassign [trim::solve $readings] gain_code offset_code gain offset
puts [format "trim: gain %.5f, offset %.3f mV, GT %d, OT %d" $gain [expr {$offset * 1000}] $gain_code $offset_code]

# Measure the 32 endpoints at the corner with the trim held
puts "trim: measuring the endpoints at [dict get $corner name]"
set endpoints [bench::sweep trim_endpoints [bench::by_level [alaw::endpoints]] [dict get $corner avdd] [dict get $corner temp] $gain_code $offset_code 2e-6]
lassign [measure::worst_endpoint $endpoints] worst worst_word
lassign [measure::worst_endpoint $endpoints 0.01] worst_1pct
set zero [measure::code_zero $endpoints]
puts [format "trim: worst endpoint 0x%02X at %.3f of its limit" $worst_word $worst]

bench::figure gain_code $gain_code
bench::figure offset_code $offset_code
bench::figure untrimmed_gain $gain
bench::figure untrimmed_offset_mv [expr {$offset * 1000}]
bench::figure endpoint_error_ratio $worst
bench::figure endpoint_worst_word $worst_word
bench::figure offset_abs_mv [expr {abs($zero) * 1000}]
bench::figure endpoint_pass_1pct [expr {$worst_1pct <= 1.0 ? 1 : 0}]
