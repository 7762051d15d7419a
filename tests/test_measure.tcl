# Endpoint and DNL measurement cases

source [file join $here .. scripts measure.tcl]

# Give ideal readings of every word
proc ideal_readings {} {
    set readings {}
    for {set word 0} {$word < 256} {incr word} {
        dict set readings $word [alaw::volts $word]
    }
    return $readings
}

# Move one reading by a share of its endpoint limit
proc moved {readings word ratio} {
    set limit [expr {0.015 * abs([alaw::volts $word]) + 0.001}]
    dict set readings $word [expr {[dict get $readings $word] + $ratio * $limit}]
    return $readings
}

set top [alaw::encode 1 7 15]
set start [alaw::encode 0 7 0]

case "ideal endpoints give zero error" {near [lindex [measure::worst_endpoint [ideal_readings]] 0]} 0.0000
case "an endpoint at its limit gives 1" {near [lindex [measure::worst_endpoint [moved [ideal_readings] $top 1.0]] 0]} 1.0000
case "twice the limit gives 2, not 1" {near [lindex [measure::worst_endpoint [moved [ideal_readings] $top -2.0]] 0]} 2.0000
case "worst of 0.5 and 0.8 is 0.8 at chord 7 start" {
    lrange [measure::worst_endpoint [moved [moved [ideal_readings] $top 0.5] $start -0.8]] 0 1
} [list 0.8000000000000* $start]
case "worst of 0.8 and 0.5 is 0.8 at the top" {
    lrange [measure::worst_endpoint [moved [moved [ideal_readings] $top 0.8] $start -0.5]] 0 1
} [list 0.8000000000000* $top]
case "the limit is 1.5% of 0.984 V plus 1 mV" {
    near [measure::endpoint_ratio $top [expr {[alaw::volts $top] + 0.01576563}]]
} 1.0000
case "a missing endpoint fails" {
    set readings [ideal_readings]
    dict unset readings $top
    measure::worst_endpoint $readings
} {error: *no reading for word 0xAA}
case "a garbled endpoint fails" {measure::worst_endpoint [dict replace [ideal_readings] $top abc]} {error: *not a number*}
case "a NaN endpoint fails" {measure::worst_endpoint [dict replace [ideal_readings] $top nan]} {error: *not a number*}
case "code zero is the mean of the two smallest codes" {
    near [expr {1000 * [measure::code_zero [dict replace [ideal_readings] 213 0.0012 85 -0.0002]]}]
} 0.5000
case "ideal readings give zero DNL" {near [lindex [measure::worst_dnl [ideal_readings]] 0]} 0.0000
case "a code 0.3 step high in chord 3 gives 0.3" {
    set word [alaw::encode 1 3 7]
    set readings [ideal_readings]
    dict set readings $word [expr {[dict get $readings $word] + 0.3 * 8 * $alaw::unit_volts}]
    near [lindex [measure::worst_dnl $readings] 0]
} 0.3000
case "the chord 1 to 2 boundary is held in chord 1 steps" {
    set word [alaw::encode 1 2 0]
    set readings [ideal_readings]
    foreach later [lrange [alaw::magnitudes 1] 32 end] {
        dict set readings $later [expr {[dict get $readings $later] + $alaw::unit_volts}]
    }
    lrange [measure::worst_dnl $readings] 0 2
} [list 0.5 [alaw::encode 1 1 15] [alaw::encode 1 2 0]]
case "the worst of two DNL errors is found in both orders" {
    set readings [ideal_readings]
    set small [alaw::encode 0 4 3]
    set large [alaw::encode 1 5 9]
    dict set readings $small [expr {[dict get $readings $small] + 0.2 * 16 * $alaw::unit_volts}]
    dict set readings $large [expr {[dict get $readings $large] + 0.4 * 32 * $alaw::unit_volts}]
    set first [near [lindex [measure::worst_dnl $readings] 0]]
    dict set readings $small [expr {[alaw::volts $small] + 0.4 * 16 * $alaw::unit_volts}]
    dict set readings $large [expr {[alaw::volts $large] + 0.2 * 32 * $alaw::unit_volts}]
    list $first [near [lindex [measure::worst_dnl $readings] 0]]
} {0.4000 0.4000}
case "swapped output leads give a DNL above 1" {
    set readings {}
    dict for {word volts} [ideal_readings] {
        dict set readings $word [expr {-$volts}]
    }
    expr {[lindex [measure::worst_dnl $readings] 0] > 1}
} 1
case "a missing DNL reading fails" {
    set readings [ideal_readings]
    dict unset readings 0
    measure::worst_dnl $readings
} {error: *no reading for word 0x00}
