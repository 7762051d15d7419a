# Trim bench

source [file join [file dirname [file normalize [info script]]] lib bench.tcl]
source [file join $bench::root scripts measure.tcl]

set corner [bench::corner]
set law [expr {[llength $argv] > 0 ? [lindex $argv 0] : "alaw"}]
measure::law $law

# Read the six trim words once at 27 C and 3.3 V with every trim at zero
# In level order no step between neighbours passes 0.52 V, which settles in the 2 us slot.
puts "trim: reading the trim words at 27 C and 3.3 V"
set readings [bench::sweep trim_read [bench::by_level [alaw::ratio_words]] 3.3 27 {} 2e-6]
dict for {word volts} $readings {
    puts [format "trim: word 0x%02X reads %.4f mV" $word [expr {$volts * 1000}]]
}

# Solve the ratio code, then gain and offset on the readings moved by its effect
lassign [trim::ratio_solve $readings] ratio_code ratio_error quotient
puts [format "trim: quotient %.6f, ratio error %+.3f%%, RT %d" $quotient [expr {$ratio_error * 100}] $ratio_code]
set corrected [trim::ratio_correct $readings $ratio_error $ratio_code]
lassign [trim::solve $corrected] gain_code offset_code gain offset
puts [format "trim: gain %.5f, offset %.3f mV, GT %d, OT %d" $gain [expr {$offset * 1000}] $gain_code $offset_code]
set trims [dict create gain $gain_code offset $offset_code ratio $ratio_code]

# Measure the 32 endpoints of the law at the corner with the trims held
# The A-law trim serves mu-law as it is. In level order the largest step is 0.47 V inside
# chord 7, settled in its 1.6 us slot.
puts "trim: measuring the endpoints of $law at [dict get $corner name]"
set words [bench::by_level [${law}::endpoints] $law]
set endpoints [bench::sweep trim_endpoints $words [dict get $corner avdd] \
    [dict get $corner temp] [dict merge $trims [dict create law $law]] [bench::endpoint_slots $words $law]]
lassign [measure::worst_endpoint $endpoints 0.015 $law] worst worst_word
lassign [measure::worst_endpoint $endpoints 0.01 $law] worst_1pct
set zero [measure::code_zero $endpoints $law]
puts [format "trim: worst endpoint 0x%02X at %.3f of its limit" $worst_word $worst]

# Write both sets of readings for the datasheet's curves
# Only the six trim words are read untrimmed, at 27 C and 3.3 V. The endpoints are read
# trimmed at the corner.
set table [file join [bench::setting SIGNOFF_DIR] trim_readings.csv]
set handle [open $table w]
puts $handle "state,word,ideal_v,volts"
foreach {state taken taken_law} [list untrimmed $readings alaw trimmed $endpoints $law] {
    dict for {word volts} $taken {
        puts $handle [format "%s,%d,%.9g,%.9g" $state $word [${taken_law}::volts $word] $volts]
    }
}
close $handle
puts "trim: wrote $table"

bench::figure ratio_code $ratio_code
bench::figure ratio_error_pct [expr {$ratio_error * 100}]
bench::figure gain_code $gain_code
bench::figure offset_code $offset_code
bench::figure untrimmed_gain $gain
bench::figure untrimmed_offset_mv [expr {$offset * 1000}]
bench::figure endpoint_error_ratio $worst
bench::figure endpoint_worst_word $worst_word
bench::figure offset_abs_mv [expr {abs($zero) * 1000}]
bench::figure endpoint_pass_1pct [expr {$worst_1pct <= 1.0 ? 1 : 0}]
