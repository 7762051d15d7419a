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

# Mu-law
# Give ideal mu-law readings of every word
proc mu_readings {} {
    set readings {}
    for {set word 0} {$word < 256} {incr word} {
        dict set readings $word [mulaw::volts $word]
    }
    return $readings
}

# Move the readings of a list of words by a number of units
proc shifted {readings words units} {
    foreach word $words {
        dict set readings $word [expr {[dict get $readings $word] + $units * $mulaw::unit_volts}]
    }
    return $readings
}

# Move one mu-law reading by a share of its endpoint limit
proc mu_moved {readings word ratio} {
    set limit [expr {0.015 * abs([mulaw::volts $word]) + 0.001}]
    dict set readings $word [expr {[dict get $readings $word] + $ratio * $limit}]
    return $readings
}

set mu_top [mulaw::encode 1 7 15]
set mu_start [mulaw::encode 0 7 0]

case "an unknown law fails in every measure" {
    lmap body {
        {measure::worst_endpoint [ideal_readings] 0.015 ulaw}
        {measure::worst_dnl [ideal_readings] ulaw}
        {measure::steps ulaw}
        {measure::local_step 0xD5 0x55 ulaw}
        {measure::code_zero [ideal_readings] ulaw}
        {measure::endpoint_ratio 0xD5 0.0 0.015 ulaw}
    } {
        catch $body message
        string match "*unknown law 'ulaw'*" $message
    }
} {1 1 1 1 1 1}
case "A-law named as its law gives the same endpoint and DNL as by default" {
    set readings [moved [ideal_readings] $top 0.7]
    expr {[measure::worst_endpoint $readings 0.015 alaw] eq [measure::worst_endpoint $readings]
        && [measure::worst_dnl $readings alaw] eq [measure::worst_dnl $readings]}
} 1
case "an A-law word read twice under one spelling fails" {measure::worst_dnl [concat [ideal_readings] {213 0.0}]} {error: *word 0xD5 is read twice}

# Mu-law endpoints and code zero
case "ideal mu-law endpoints give zero error" {near [lindex [measure::worst_endpoint [mu_readings] 0.015 mulaw] 0]} 0.0000
case "a mu-law endpoint at twice its limit gives 2, not 1" {
    near [lindex [measure::worst_endpoint [mu_moved [mu_readings] $mu_top -2.0] 0.015 mulaw] 0]
} 2.0000
case "the mu-law limit at 0x80 is 1.5% of 0.98035 V plus 1 mV" {
    near [measure::endpoint_ratio 0x80 [expr {[mulaw::volts 0x80] + 0.0157052}] 0.015 mulaw]
} 1.0000
case "worst of mu-law 0.5 and 0.8 is 0.8 at chord 7 start" {
    lassign [measure::worst_endpoint [mu_moved [mu_moved [mu_readings] $mu_top 0.5] $mu_start -0.8] 0.015 mulaw] ratio word
    list [near $ratio] $word
} [list 0.8000 $mu_start]
case "worst of mu-law 0.8 and 0.5 is 0.8 at the top" {
    lassign [measure::worst_endpoint [mu_moved [mu_moved [mu_readings] $mu_top 0.8] $mu_start -0.5] 0.015 mulaw] ratio word
    list [near $ratio] $word
} [list 0.8000 $mu_top]
case "a zero word 1 mV off is one limit off" {
    lassign [measure::worst_endpoint [dict replace [mu_readings] 127 -0.001] 0.015 mulaw] ratio word
    list [near $ratio] [format 0x%02X $word]
} {1.0000 0x7F}
case "a missing mu-law endpoint fails" {
    set readings [mu_readings]
    dict unset readings $mu_top
    measure::worst_endpoint $readings 0.015 mulaw
} {error: *no reading for word 0x80}
case "a duplicated mu-law endpoint fails" {
    measure::worst_endpoint [concat [mu_readings] [list 0x80 [mulaw::volts 0x80]]] 0.015 mulaw
} {error: *word 0x80 is read twice}
case "a garbled mu-law endpoint fails" {measure::worst_endpoint [dict replace [mu_readings] $mu_top abc] 0.015 mulaw} {error: *not a number*}
case "mu-law code zero is the mean of 0xFF and 0x7F" {
    near [expr {1000 * [measure::code_zero [dict replace [mu_readings] 255 0.0012 127 -0.0002 254 0.5 213 0.5] mulaw]}]
} 0.5000
case "a missing mu-law zero word fails code zero" {
    set readings [mu_readings]
    dict unset readings 127
    measure::code_zero $readings mulaw
} {error: *no reading for word 0x7F}

# Zero gap
case "the zero gap is V(0xFF) - V(0x7F) in units, signed" {
    set readings [mu_readings]
    list [near [measure::zero_gap [shifted $readings 255 0.7]]] [near [measure::zero_gap [shifted $readings 255 -0.3]]] \
        [near [measure::zero_gap [shifted $readings 127 0.3]]]
} {0.7000 -0.3000 -0.3000}
case "a missing zero word fails the zero gap" {
    set readings [mu_readings]
    dict unset readings 255
    measure::zero_gap $readings
} {error: *no reading for word 0xFF}
case "a duplicated zero word fails the zero gap" {measure::zero_gap [concat [mu_readings] {255 0.0}]} {error: *word 0xFF is read twice}
case "a garbled zero word fails the zero gap" {measure::zero_gap [dict replace [mu_readings] 127 x]} {error: *not a number*}

# Mu-law steps
case "the mu-law transfer has 255 steps from 0x00 to 0x80 through 0x7F to 0xFF" {
    set steps [measure::steps mulaw]
    list [llength $steps] [lmap word [lindex $steps 0] {format 0x%02X $word}] [lmap word [lindex $steps 127] {format 0x%02X $word}] \
        [lmap word [lindex $steps end] {format 0x%02X $word}]
} {255 {0x00 0x01} {0x7F 0xFF} {0x81 0x80}}
case "the mu-law ideal steps at zero, at chord 0 to 1 and at chord 6 to 7 are 0, 1.5 and 96 units" {
    lmap pair {{0x7F 0xFF} {0xF0 0xEF} {0x90 0x8F}} {
        lassign $pair lower upper
        expr {[mulaw::units $upper] - [mulaw::units $lower]}
    }
} {0.0 1.5 96.0}
case "the mu-law local steps at zero, at chord 0 to 1 and at chord 6 to 7 are 1, 1 and 64 units" {
    list [measure::local_step 0x7F 0xFF mulaw] [measure::local_step 0xF0 0xEF mulaw] [measure::local_step 0x90 0x8F mulaw]
} {1.0 1.0 64}

# Mu-law DNL
case "ideal mu-law readings give zero DNL" {near [lindex [measure::worst_dnl [mu_readings] mulaw] 0]} 0.0000
case "positive chord 1 and above 0.5 unit high give 0.5 at chord 0 step 15 to chord 1 step 0" {
    set readings [shifted [mu_readings] [lrange [mulaw::magnitudes 1] 16 end] 0.5]
    lmap value [measure::worst_dnl $readings mulaw] {format %.4g $value}
} {0.5 240 239}
case "negative chord 1 and above 0.5 unit low give 0.5 at chord 1 step 0 to chord 0 step 15" {
    set readings [shifted [mu_readings] [lrange [mulaw::magnitudes 0] 16 end] -0.5]
    lmap value [measure::worst_dnl $readings mulaw] {format %.4g $value}
} {0.5 111 112}
case "the positive side 0.7 unit high gives 0.7 at the zero step" {
    set readings [shifted [mu_readings] [mulaw::magnitudes 1] 0.7]
    lmap value [measure::worst_dnl $readings mulaw] {format %.4g $value}
} {0.7 127 255}
case "a mu-law code 0.3 step high in chord 3 gives 0.3" {
    set readings [shifted [mu_readings] [mulaw::encode 1 3 7] [expr {0.3 * 8}]]
    near [lindex [measure::worst_dnl $readings mulaw] 0]
} 0.3000
case "the worst of two mu-law DNL errors is found in both orders" {
    set small [mulaw::encode 0 4 3]
    set large [mulaw::encode 1 5 9]
    set first [lindex [measure::worst_dnl [shifted [shifted [mu_readings] $small 3.2] $large 12.8] mulaw] 0]
    set second [lindex [measure::worst_dnl [shifted [shifted [mu_readings] $small 6.4] $large 6.4] mulaw] 0]
    list [near $first] [near $second]
} {0.4000 0.4000}
case "swapped mu-law output leads give a DNL above 1" {
    set readings {}
    dict for {word volts} [mu_readings] {
        dict set readings $word [expr {-$volts}]
    }
    expr {[lindex [measure::worst_dnl $readings mulaw] 0] > 1}
} 1
case "a missing mu-law DNL reading fails" {
    set readings [mu_readings]
    dict unset readings 0
    measure::worst_dnl $readings mulaw
} {error: *no reading for word 0x00}
case "a duplicated mu-law DNL reading fails" {measure::worst_dnl [concat [mu_readings] {0x00 -0.98}] mulaw} {error: *word 0x00 is read twice}
case "a garbled mu-law DNL reading fails" {measure::worst_dnl [dict replace [mu_readings] 200 0.1x] mulaw} {error: *not a number*}

# Decay time constant
case "distances of 2 and 1 mV over 0.5 us give 0.721 us" {near [expr {[measure::time_constant 2e-3 1e-3 0.5e-6] * 1e6}]} 0.7213
case "distances of 4 and 1 mV give half that, not the same" {near [expr {[measure::time_constant 4e-3 1e-3 0.5e-6] * 1e6}]} 0.3607
case "a negative decay gives the same time constant" {near [expr {[measure::time_constant -2e-3 -1e-3 0.5e-6] * 1e6}]} 0.7213
case "distances in the wrong order fail" {measure::time_constant 1e-3 2e-3 0.5e-6} {error: *no decay}
case "distances of opposite sign fail" {measure::time_constant 2e-3 -1e-3 0.5e-6} {error: *no decay}
case "a garbled distance fails" {measure::time_constant 2e-3 x 0.5e-6} {error: *not a number}
