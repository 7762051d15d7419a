# Real-number model cases

source [file join $here .. scripts model.tcl]
source [file join $here .. scripts alaw.tcl]
source [file join $here .. scripts mulaw.tcl]
source [file join $here .. scripts trim.tcl]

set model_folder [file join $here .. build tests model]
set model_program [model::build $model_folder]
set nominal [file normalize [file join $here cases model nominal.params]]

# Give one word's settled output with the nominal parameters
proc nominal_output {word {gain 0} {offset 0} {ratio 0}} {
    return [lindex [model::run $::model_program $::nominal [list [list $word $gain $offset $ratio 5000]]] 1]
}

# Write a parameter file with one line changed or left out
proc spoiled {name text} {
    set path [file join $::model_folder $name.params]
    set handle [open $::nominal]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set handle [open $path w]
    foreach line $lines {
        if {[lindex $line 0] eq "x_gain"} {
            if {$text ne ""} {
                puts $handle $text
            }
        } else {
            puts $handle $line
        }
    }
    close $handle
    return $path
}

case "the smallest positive word 0xD5 gives +1 unit, 0.244 mV" {near [expr {[nominal_output 0xD5] * 1000}] 3} 0.244
case "full scale 0xAA gives +0.984375 V and 0x2A its negative" {
    list [near [nominal_output 0xAA] 6] [near [nominal_output 0x2A] 6]
} {0.984375 -0.984375}
case "chord 4 step 9 (0x9C) gives 51 units times 8, 99.6 mV" {
    list [alaw::units 0x9C] [near [expr {[nominal_output 0x9C] * 1000}] 2]
} {408 99.61}
case "the same bits in reverse order (0x39) give chord 6 step 12 negative, -445.3 mV" {
    near [expr {[nominal_output 0x39] * 1000}] 1
} -445.3
case "gain code +5 and offset code -3 give 1.04 times full scale less 3 mV" {
    near [nominal_output 0xAA 5 -3] 6
} 1.020750
case "gain code -16 scales full scale by 0.872" {near [nominal_output 0xAA -16] 6} 0.858375
case "ratio code +12 takes its share of D1 as the trim solver's index gives" {
    set expected [expr {[trim::modulation_index 63 0.0 12] * 64 * 1e-6 * 15625}]
    expr {abs([nominal_output 0xAA 0 0 12] - $expected) < 1e-6}
} 1
case "ratio code -20 takes its share of D2" {
    set expected [expr {[trim::modulation_index 33 0.0 -20] * 64 * 1e-6 * 15625}]
    expr {abs([nominal_output 0xA5 0 0 -20] - $expected) < 1e-6}
} 1
# Give the settled outputs of words in mu-law, {word volts ...}, through the driver's +law=1
# model::run plays A-law only, so this runs the program itself with the same word lines.
proc mu_outputs {words {gain 0} {offset 0} {law 1}} {
    set list [file join $::model_folder mu_words.txt]
    set handle [open $list w]
    foreach word $words {
        puts $handle [format "%d %d %d 0 5000" $word $gain $offset]
    }
    close $handle
    set output [exec vvp -n $::model_program +params=$::nominal +words=$list +law=$law 2>@1]
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^word (\d+) vod (\S+)$} $line -> word volts]} {
            lappend result $word $volts
        } elseif {[regexp -nocase {error|fatal} $line]} {
            error "model: $line"
        }
    }
    if {[llength $result] != 2 * [llength $words]} {
        error "model: [expr {[llength $result] / 2}] readings for [llength $words] words"
    }
    return $result
}

# Give the nominal parameters as a dict
proc nominal_parameters {} {
    set handle [open $::nominal]
    set parameters {}
    foreach line [split [string trim [read $handle]] \n] {
        dict set parameters {*}$line
    }
    close $handle
    return $parameters
}

case "mu-law 0x80 and 0x00 give +4015.5 and -4015.5 units, 0.980347 V" {
    lmap {word volts} [mu_outputs {0x80 0x00}] {near $volts 6}
} {0.980347 -0.980347}
case "mu-law zero words 0xFF and 0x7F give 0 mV, and 0xFE and 0x7E +1 and -1 unit" {
    lmap {word volts} [mu_outputs {0xFF 0x7F 0xFE 0x7E}] {near [expr {$volts * 1000}] 3}
} {0.000 0.000 0.244 -0.244}
case "mu-law chord 0 step 15 and chord 1 step 0 give 15 and 16.5 units" {
    lmap {word volts} [mu_outputs {0xF0 0xEF}] {near [expr {$volts * 4096}] 3}
} {15.000 16.500}
case "every mu-law word gives its level within 1 uV" {
    set words {}
    for {set word 0} {$word < 256} {incr word} {
        lappend words $word
    }
    set worst 0.0
    foreach {word volts} [mu_outputs $words] {
        set error [expr {abs($volts - [mulaw::volts $word])}]
        if {$error > $worst} {
            set worst $error
        }
    }
    expr {$worst < 1e-6}
} 1
case "gain code +5 and offset code -3 scale the mu-law tail and subtraction alike" {
    lmap {word volts} [mu_outputs {0x80 0xFF 0xFE} 5 -3] {near [expr {($volts + 0.003) * 4096}] 3}
} {4176.120 0.000 1.040}
case "+law=0 plays A-law, as without the argument" {
    lmap {word volts} [mu_outputs {0xD5 0xAA} 0 0 0] {near $volts 6}
} {0.000244 0.984375}
case "a law other than 0 and 1 fails" {mu_outputs {0xFF} 0 0 2} {error: *neither 0 (A-law) nor 1 (mu-law)*}
case "writing parameters without the wake delay fails" {
    model::write_parameters [file join $model_folder no_wake.params] [dict remove [nominal_parameters] wake_delay]
} {error: *no value for parameter wake_delay}
case "the nominal parameters write back whole" {
    set path [model::write_parameters [file join $model_folder written.params] [nominal_parameters]]
    lindex [model::run $model_program $path {{0xAA 0 0 0 5000}}] 1
} 0.984375000
case "a missing parameter file fails" {
    model::run $model_program [file join $model_folder none.params] {{213 0 0 0 5000}}
} {error: *cannot open*}
case "a parameter file without x_gain fails" {
    model::run $model_program [spoiled missing ""] {{213 0 0 0 5000}}
} {error: *lacks parameters*}
case "a garbled value fails" {
    model::run $model_program [spoiled garbled "x_gain one"] {{213 0 0 0 5000}}
} {error: *cannot read*}
case "an unknown parameter fails" {
    model::run $model_program [spoiled unknown "x_gains 1.0"] {{213 0 0 0 5000}}
} {error: *unknown parameter*}
case "writing parameters without a value fails" {
    model::write_parameters [file join $model_folder short.params] {x_gain 1.0}
} {error: *no value for parameter*}
