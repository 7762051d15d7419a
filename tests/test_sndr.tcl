# SNDR measure cases

source [file join $here .. scripts sndr.tcl]
source [file join $here .. scripts alaw.tcl]

# Give samples of a sine with an added square wave at a third of the rate, as known distortion
proc sine_with_error {amplitude error {offset 0.0}} {
    set samples {}
    set pi [expr {acos(-1)}]
    for {set i 0} {$i < 96} {incr i} {
        set square [expr {($i % 3) == 0 ? 2.0 * $error : -$error}]
        lappend samples [expr {$offset + $amplitude * sin(2 * $pi * 1000 * $i / 8000.0 + 0.3) + $square}]
    }
    return $samples
}

# A square of levels 2e, -e, -e has a mean of zero and a power of 2 e squared.
case "a sine of 0.5 V with an error of power 2e-6 V2 gives 47.96 dB" {
    near [sndr::measure [sine_with_error 0.5 0.001] 1000 8000] 2
} 47.96
case "twice the amplitude gives 6.02 dB more" {
    near [expr {[sndr::measure [sine_with_error 1.0 0.001] 1000 8000] - [sndr::measure [sine_with_error 0.5 0.001] 1000 8000]}] 2
} 6.02
case "an offset leaves the figure alone" {
    near [expr {abs([sndr::measure [sine_with_error 0.5 0.001 0.02] 1000 8000] - [sndr::measure [sine_with_error 0.5 0.001] 1000 8000])}] 3
} 0.000
case "too few samples fail" {sndr::measure {0.1 0.2 0.3} 1000 8000} {error: *at least 16*}
case "a garbled sample fails" {sndr::measure [lreplace [sine_with_error 0.5 0.001] 5 5 x] 1000 8000} {error: *not a number*}
case "a rate under twice the frequency fails" {sndr::measure [sine_with_error 0.5 0.001] 1000 1500} {error: *do not give*}
case "the ideal encoder gives 0xAA for 0.99 V and 0x2A for -0.99 V" {
    list [format 0x%02X [alaw::nearest_word 0.99]] [format 0x%02X [alaw::nearest_word -0.99]]
} {0xAA 0x2A}
case "the ideal encoder gives chord 4 step 9 (0x9C) for 0.0996 V" {format 0x%02X [alaw::nearest_word 0.0996]} 0x9C
case "a garbled voltage fails the encoder" {alaw::nearest_word half} {error: *not a voltage*}
case "the fit gives the sine's amplitude, 0.5 V, whatever the error and offset" {
    near [lindex [sndr::fit [sine_with_error 0.5 0.001 0.02] 1000 8000] 0] 4
} 0.5000
