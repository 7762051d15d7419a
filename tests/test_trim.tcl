# Trim solver cases

source [file join $here .. scripts trim.tcl]

# Give the four trim readings of a part with a gain and an offset
proc part {gain offset} {
    set readings {}
    foreach word [alaw::trim_words] {
        dict set readings $word [expr {$gain * [alaw::volts $word] + $offset}]
    }
    return $readings
}

case "gain 1.02 and offset +3 mV give GT -2 and OT -3" {lrange [trim::solve [part 1.02 0.003]] 0 1} {-2 -3}
case "the same readings in the other order give the same codes" {
    set readings {}
    foreach {word volts} [lreverse [part 1.02 0.003]] {
        dict set readings $volts $word
    }
    lrange [trim::solve $readings] 0 1
} {-2 -3}
case "gain 0.95 and offset -5.4 mV give GT 7 and OT 5" {lrange [trim::solve [part 0.95 -0.0054]] 0 1} {7 5}
case "the fit returns the gain and offset" {
    lassign [trim::solve [part 1.0312 -0.0021]] gain_code offset_code gain offset
    list [near $gain] [near [expr {$offset * 1000}]]
} {1.0312 -2.1000}
case "readings of a part with swapped leads fail" {trim::solve [part -1.02 -0.003]} {error: *not positive*}
case "swapped polarities fail" {
    lassign [alaw::trim_words] small_positive small_negative large_positive large_negative
    set readings [part 1.02 0.003]
    set swapped [dict create $small_positive [dict get $readings $small_negative] $small_negative [dict get $readings $small_positive] \
        $large_positive [dict get $readings $large_negative] $large_negative [dict get $readings $large_positive]]
    trim::solve $swapped
} {error: *not positive*}
case "gain 0.85 needs a code beyond +15 and fails" {trim::solve [part 0.85 0.0]} {error: *gain code 22 lies outside*}
case "offset 20 mV needs a code beyond -16 and fails" {trim::solve [part 1.0 0.020]} {error: *offset code -20 lies outside*}
case "a reading 50 mV off fails" {
    set readings [part 1.0 0.001]
    dict set readings 213 [expr {[dict get $readings 213] + 0.050}]
    trim::solve $readings
} {error: *mV off the fit}
case "a missing reading fails" {
    set readings [part 1.02 0.003]
    dict unset readings 42
    trim::solve $readings
} {error: *no reading for word 0x2A}
case "a garbled reading fails" {trim::solve [dict replace [part 1.0 0.0] 170 0.98x]} {error: *not a number*}
case "a word read twice fails" {trim::solve [concat [part 1.0 0.0] {0xD5 0.0}]} {error: *read twice}
case "a word read twice under the same spelling fails" {
    set readings [part 1.0 0.0]
    lappend readings [lindex $readings 0] [lindex $readings 1]
    trim::solve $readings
} {error: *read twice}
case "a reading list of odd length fails" {trim::solve {0xD5 0.001 0x55}} {error: *not a list*}
case "code -1 is 11111" {trim::bits -1} {1 1 1 1 1}
case "code -16 is 10000" {trim::bits -16} {1 0 0 0 0}
case "code +6 is 00110" {trim::bits 6} {0 0 1 1 0}
case "code 16 fails" {trim::bits 16} {error: *not a 5-bit*}
