# Ratio trim solver cases

source [file join $here .. scripts trim.tcl]

# Give the six ratio readings of a part with a gain, an offset and a ratio error
# The model is written out here, apart from the solver's, so that a slip in either shows.
proc ratio_part {gain offset eps} {
    set readings {}
    foreach word [alaw::ratio_words] {
        lassign [alaw::decode $word] sign chord step
        set n [alaw::step_code $chord $step]
        set r [expr {(1.0 + $eps) * (64 + $n) / (64.0 - $n)}]
        set x [expr {($r - 1.0) / ($r + 1.0)}]
        set level [expr {($sign ? 1 : -1) * [alaw::weight $chord] * 64 * $x / 4096.0}]
        dict set readings $word [expr {$gain * $level + $offset}]
    }
    return $readings
}

# Give the readings with the positive and the negative word of each level exchanged
proc exchanged {readings} {
    set result {}
    dict for {word volts} $readings {
        dict set result [expr {$word ^ 0x80}] $volts
    }
    return $result
}

# Give the readings in the reverse order
proc reversed {readings} {
    set result {}
    foreach word [lreverse [dict keys $readings]] {
        dict set result $word [dict get $readings $word]
    }
    return $result
}

# Give the ratio lines as RTP4 to RTP0 and RTN5 to RTN0
proc line_bits {lines} {
    if {[dict size $lines] != 11} {
        error "[dict size $lines] lines, not 11"
    }
    set positive {}
    set negative {}
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        append positive [dict get $lines RTP$bit]
    }
    for {set bit 5} {$bit >= 0} {incr bit -1} {
        append negative [dict get $lines RTN$bit]
    }
    return "$positive $negative"
}

case "the ratio words are 0xD5, 0x55, 0xA5, 0x25, 0xAA and 0x2A" {
    lmap word [alaw::ratio_words] {format 0x%02X $word}
} {0xD5 0x55 0xA5 0x25 0xAA 0x2A}
case "without error or trim the modulation index is n/64" {near [expr {64 * [trim::modulation_index 33 0.0]}]} 33.0000
case "a part without ratio error gives RT 0 and the quotient 33/63" {
    lassign [trim::ratio_solve [ratio_part 1.03 0.002 0.0]] code eps quotient
    list $code [near [expr {$quotient * 63}]]
} {0 33.0000}
case "eps -0.109 with gain 1.03 and offset +2 mV gives RT -21" {lindex [trim::ratio_solve [ratio_part 1.03 0.002 -0.109]] 0} -21
case "eps +0.083 with gain 0.97 and offset -3 mV gives RT 15" {lindex [trim::ratio_solve [ratio_part 0.97 -0.003 0.083]] 0} 15
case "eps +0.083 gives RT 15, not the 7 or 29 of a step twice or half as large" {
    lindex [trim::ratio_solve [ratio_part 1.03 0.002 0.083]] 0
} 15
case "eps -0.109 in the other order gives the same code" {lindex [trim::ratio_solve [reversed [ratio_part 1.03 0.002 -0.109]]] 0} -21
case "eps +0.083 in the other order gives the same code" {lindex [trim::ratio_solve [reversed [ratio_part 0.97 -0.003 0.083]]] 0} 15
case "the solved eps lies within 1e-6 of -0.109 and +0.083" {
    set errors {}
    foreach {gain offset eps} {1.03 0.002 -0.109 0.97 -0.003 0.083} {
        set solved [lindex [trim::ratio_solve [ratio_part $gain $offset $eps]] 1]
        lappend errors [expr {abs($solved - $eps) < 1e-6}]
    }
    set errors
} {1 1}
case "swapped polarities fail" {trim::ratio_solve [exchanged [ratio_part 1.03 0.002 0.083]]} {error: *not positive*}
case "swapped polarities of chord 7 step 15 alone fail" {
    set readings [ratio_part 1.03 0.002 0.083]
    set positive [dict get $readings 170]
    dict set readings 170 [dict get $readings 42]
    dict set readings 42 $positive
    trim::ratio_solve $readings
} {error: *chord 7 step 15*not positive*}
case "swapped leads fail" {
    trim::ratio_solve [dict map {word volts} [ratio_part 1.03 0.002 -0.109] {expr {-$volts}}]
} {error: *not positive*}
case "a missing reading fails" {trim::ratio_solve [dict remove [ratio_part 1.03 0.002 0.083] 37]} {error: *no reading for word 0x25}
case "a missing chord 0 reading fails" {trim::ratio_solve [dict remove [ratio_part 1.03 0.002 0.083] 85]} {error: *no reading for word 0x55}
case "a garbled reading fails" {trim::ratio_solve [dict replace [ratio_part 1.03 0.002 0.083] 165 0.51x]} {error: *not a number*}
case "a reading of NaN fails" {trim::ratio_solve [dict replace [ratio_part 1.03 0.002 0.083] 170 NaN]} {error: *not a number*}
case "a word read twice fails" {trim::ratio_solve [concat [ratio_part 1.03 0.002 0.083] {0xA5 0.5}]} {error: *read twice}
case "eps +0.25 needs RT 38 and fails" {trim::ratio_solve [ratio_part 1.03 0.002 0.25]} {error: *ratio code 38 lies outside*}
case "eps -0.20 needs RT -38 and fails" {trim::ratio_solve [ratio_part 1.03 0.002 -0.20]} {error: *ratio code -38 lies outside*}
case "a quotient beyond the model's range fails" {trim::ratio_solve [ratio_part 1.03 0.002 0.9]} {error: *outside the model's range*}
case "with gain 1 and an exact code the corrected readings are those of a part without eps" {
    # Take the eps that code 15 trims exactly
    set eps [expr {15.0 / 177}]
    set corrected [trim::ratio_correct [ratio_part 1.0 0.002 $eps] $eps 15]
    set worst 0.0
    dict for {word volts} $corrected {
        set worst [expr {max($worst, abs($volts - [alaw::volts $word] - 0.002))}]
    }
    list [lmap word [dict keys $corrected] {format 0x%02X $word}] [near [expr {$worst * 1e6}]]
} {{0xD5 0x55 0xAA 0x2A} 0.0000}
case "corrected readings give the GT and OT of the part without eps within one code" {
    set differences {}
    foreach {gain offset eps} {1.03 0.002 0.083 0.97 -0.003 -0.109 1.03 0.002 -0.109 0.97 -0.003 0.083} {
        set readings [ratio_part $gain $offset $eps]
        lassign [trim::ratio_solve $readings] code solved
        lassign [trim::solve [trim::ratio_correct $readings $solved $code]] gain_code offset_code
        lassign [trim::solve [ratio_part $gain $offset 0.0]] plain_gain_code plain_offset_code
        lappend differences [expr {abs($gain_code - $plain_gain_code) <= 1 && abs($offset_code - $plain_offset_code) <= 1}]
    }
    set differences
} {1 1 1 1}
case "a correction with a missing reading fails" {
    trim::ratio_correct [dict remove [ratio_part 1.03 0.002 0.083] 213] 0.083 15
} {error: *no reading for word 0xD5}
case "a correction with a garbled eps fails" {trim::ratio_correct [ratio_part 1.03 0.002 0.083] 0.08x 15} {error: *not a number}
case "RT 31 takes 31/192 of D1" {lmap share [trim::ratio_shares 31] {near $share 6}} {0.161458 0.000000}
case "RT -32 takes 32/192 of D2" {lmap share [trim::ratio_shares -32] {near $share 6}} {0.000000 0.166667}
case "RT 32 fails" {trim::ratio_shares 32} {error: *not a ratio code*}
case "RT -33 fails" {trim::ratio_shares -33} {error: *not a ratio code*}
case "RT 1.5 fails" {trim::ratio_shares 1.5} {error: *not a ratio code*}
case "RT -32 drives RTN5 alone" {line_bits [trim::ratio_lines -32]} {00000 100000}
case "RT -1 drives RTN0 alone" {line_bits [trim::ratio_lines -1]} {00000 000001}
case "RT 0 drives no line" {line_bits [trim::ratio_lines 0]} {00000 000000}
case "RT +31 drives RTP0 to RTP4" {line_bits [trim::ratio_lines 31]} {11111 000000}
case "lines of RT 32 fail" {trim::ratio_lines 32} {error: *not a ratio code*}
