# Bench helpers

source [file join [file dirname [file normalize [info script]]] .. .. scripts alaw.tcl]
source [file join [file dirname [file normalize [info script]]] .. .. scripts mulaw.tcl]
source [file join [file dirname [file normalize [info script]]] .. .. scripts trim.tcl]

namespace eval bench {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

# Give an environment variable that the sign-off run sets, or stop
proc bench::setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "bench: $name is not set; run this bench through signoff"
    }
    return $::env($name)
}

# Give the corner's supplies and temperature
proc bench::corner {} {
    return [dict create avdd [setting SIGNOFF_VDD] temp [setting SIGNOFF_TEMP] \
        dvdd [setting SIGNOFF_DVDD] name [setting SIGNOFF_CORNER]]
}

# Give the lines that load the models, the cells and the level above them
# The core is a listed cell, drawn and extracted, so it comes with the netlist. A bench that
# probes inside the analog top gives its own copy of olidec_dac.
proc bench::preamble {{top ""} {netlist ""}} {
    variable root
    if {$top eq ""} {
        set top [file join $root spice olidec_dac.spice]
    }
    if {$netlist eq ""} {
        set netlist [setting SIGNOFF_NETLIST]
    }
    set lines {}
    lappend lines ".include \"[setting SIGNOFF_HEADER]\""
    lappend lines ".include \"$netlist\""
    lappend lines ".include \"$top\""
    return [join $lines \n]
}

# Write a copy of the sign-off's netlist whose npn13G2 run without self-heating, and give its path
# The kit's self-heating stalls a transient where an npn13G2 passes through zero current, as
# the quad's pair does in power-down. The copy in the run folder sets selft=0 on every
# instance and fails unless it finds the quad's 64.
proc bench::without_self_heating {} {
    set source [setting SIGNOFF_NETLIST]
    set handle [open $source]
    set text [read $handle]
    close $handle
    set count [regsub -all -line -nocase {^(x\S+(\s+\S+){4}\s+npn13g2)(?=\s|$)} $text {\1 selft=0} text]
    if {$count != 64} {
        error "bench: $count npn13G2 instances in $source, not the quad's 64"
    }
    set path [file join [setting SIGNOFF_DIR] netlist_without_self_heating.spice]
    set handle [open $path w]
    puts $handle $text
    close $handle
    puts "bench: wrote $path with self-heating off in $count npn13G2"
    return $path
}

# Give the supply source, the power-down drive, the fixture and the macro
# The header already holds the corner's parameters vdd and dvdd.
proc bench::fixture {avdd dvdd {avdd_source ""} {pd_source "dc 0"}} {
    variable root
    if {$avdd_source eq ""} {
        set avdd_source "dc $avdd"
    }
    set text "VAVDD avdd_source 0 $avdd_source\nVPD pd_drive 0 $pd_source\n"
    append text ".include \"[file join $root bench fixture.inc]\"\n"
    return $text
}

# Give the decoded line levels of a word and trim codes, as a dict of line and 0 or 1
# The trims are a dict of gain, offset and ratio codes, each zero where it is left out, and
# of the law that decodes the word, alaw where it is left out.
proc bench::lines {word {trims {}}} {
    set trims [dict merge {gain 0 offset 0 ratio 0 law alaw} $trims]
    set law [dict get $trims law]
    lassign [${law}::decode $word] sign chord step
    set weight [${law}::weight $chord]
    if {$law eq "mulaw"} {
        set result [dict create SIGN $sign HALF 1 LEAD 1 SUB 1]
    } else {
        set result [dict create SIGN $sign HALF 1 LEAD [expr {$chord > 0}] SUB 0]
    }
    dict set result KH [expr {$weight == 0.5}]
    foreach k {1 2 4 8 16 32 64} {
        dict set result K$k [expr {$k == $weight}]
    }
    for {set bit 0} {$bit < 4} {incr bit} {
        dict set result Q$bit [expr {($step >> $bit) & 1}]
    }
    foreach {prefix code} [list GT [dict get $trims gain] OT [dict get $trims offset]] {
        set bits [lreverse [trim::bits $code]]
        for {set bit 0} {$bit < 5} {incr bit} {
            dict set result $prefix$bit [lindex $bits $bit]
        }
    }
    return [dict merge $result [trim::ratio_lines [dict get $trims ratio]]]
}

# Run a deck in the run folder and give its log, stopping on any ngspice error
# A transient whose timestep falls too small is run again with reltol at 1e-4, then also
# with a fifth of its largest step. The configuration's reltol of 5e-4 halves the run time
# against 1e-4, and a few edges need the tighter tolerance to converge.
proc bench::run {name deck {minutes 20}} {
    set started [clock milliseconds]
    set retries [list tighter_tolerance finer_step]
    while {[catch {attempt $name $deck $minutes} log]} {
        if {[llength $retries] == 0 || ![string match -nocase "*timestep too small*" $log]} {
            error $log
        }
        set retries [lassign $retries retry]
        set deck [$retry $deck]
        puts "bench: $name stalled, running it again with [string map {_ { }} $retry]"
    }
    puts "bench: $name took [expr {([clock milliseconds] - $started) / 1000.0}] s"
    return $log
}

# Give a deck whose run takes reltol at 1e-4
proc bench::tighter_tolerance {deck} {
    if {![regsub {\n\.control\n} $deck "\n.option reltol = 1e-4\n.control\n" deck]} {
        error "bench: the deck has no control block"
    }
    return $deck
}

# Give a deck whose transient takes a fifth of its largest step
proc bench::finer_step {deck} {
    set pattern {(\ntran\s+\S+\s+\S+\s+\S+\s+)(\S+)(\s+uic)}
    if {![regexp -nocase $pattern $deck -> head step tail]} {
        error "bench: the deck has no transient with a largest step"
    }
    set finer [format %.3g [expr {[spice_number $step] / 5}]]
    regsub -nocase $pattern $deck "\\1$finer\\3" deck
    return $deck
}

# Run a deck once and give its log
proc bench::attempt {name deck minutes} {
    set folder [setting SIGNOFF_DIR]
    set path [file join $folder $name.sp]
    set handle [open $path w]
    puts $handle $deck
    close $handle
    puts "bench: running $name"
    set failed [catch {exec sh -c "cd '$folder' && exec timeout --foreground [expr {$minutes * 60}] ngspice -b '$path' 2>&1"} log]
    set handle [open [file join $folder $name.log] w]
    puts $handle $log
    close $handle

    # Name the first error line of a failed run, or its last lines
    if {$failed} {
        set reason [lrange [split [string trim $log] \n] end-3 end]
        foreach line [split $log \n] {
            if {[regexp -nocase {timestep too small|^\s*error\b} $line]} {
                set reason [list [string trim $line]]
                break
            }
        }
        error "bench: ngspice failed on $name: [join $reason { }]"
    }
    # Pass a failed gmin step only where a later stepping completed the operating point
    set completed [regexp -nocase {stepping completed} $log]
    foreach line [split $log \n] {
        if {$completed && [regexp -nocase {gmin stepping failed$} $line]} {
            continue
        }
        if {[regexp -nocase {^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|failed!?$} $line]} {
            error "bench: ngspice on $name: [string trim $line]"
        }
        if {[regexp -nocase {transient op} $line]} {
            error "bench: the operating point of $name converged only by the transient fallback: [string trim $line]"
        }
    }
    return $log
}

# Give a SPICE number with a scale suffix as a plain number
proc bench::spice_number {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    if {[regexp -nocase {^([-+0-9.eE]+?)(f|p|n|u|m|k|meg|g)?$} $text -> number suffix]
            && [string is double -strict $number]} {
        if {$suffix eq ""} {
            return $number
        }
        return [expr {$number * [dict get $scales [string tolower $suffix]]}]
    }
    error "bench: $text is not a SPICE number"
}

# Give the values printed as 'name = number', each name once
# A measure adds its window or time after the number.
proc bench::values {log} {
    set result {}
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)(\s+(at|from|with)=.*)?\s*$} $line -> name value]} {
            dict set result [string tolower $name] $value
        }
    }
    return $result
}

# Give one printed value, or stop when it is missing
proc bench::value {values name} {
    set key [string tolower $name]
    if {![dict exists $values $key] || ![string is double -strict [dict get $values $key]]} {
        error "bench: the simulation printed no value for $name"
    }
    return [dict get $values $key]
}

# Print a figure for signoff
proc bench::figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# Give DC sources for the decoded lines of one word
proc bench::static_lines {word {trims {}}} {
    set dvdd [setting SIGNOFF_DVDD]
    set text "* decoded lines\n"
    dict for {line level} [lines $word $trims] {
        append text "VIN_$line in_$line 0 dc [expr {$level * $dvdd}]\nRIN_$line in_$line $line 2k\n"
    }
    return $text
}

# Give a deck that powers the macro up and steps through the words, one slot each
# A full operating point of the chain does not converge in ngspice (gmin and source stepping
# fail, and the transient fallback meets NaN in the HBTs' self-heating), so the macro is powered
# up from zero in a transient and then steps through the words. Each probe is a name and an
# expression, averaged over the end of every word's slot as NAME_WORD. The slot is one length
# for every word, or a list with one length for each word.
proc bench::stepped_deck {name words avdd temp {trims {}} {probes {}} {after ""} {slot 1.2e-6} {top ""}} {
    set dvdd [setting SIGNOFF_DVDD]
    set start 20e-6
    set edge 200e-12
    set ends [slot_ends $start [llength $words] $slot]
    set stop [lindex $ends end]

    # Build one PWL source for each decoded line
    set levels {}
    foreach word $words {
        dict for {line level} [lines $word $trims] {
            dict lappend levels $line $level
        }
    }
    set deck "* Olidec $name\n[preamble $top]\n[fixture $avdd $dvdd "pwl(0 0 5u $avdd)"]\n* decoded lines\n"
    dict for {line sequence} $levels {
        set level [lindex $sequence 0]
        set points [list 0 [expr {$level * $dvdd}]]
        foreach next [lrange $sequence 1 end] time [lrange $ends 0 end-1] {
            if {$next != $level} {
                lappend points [format %.9g $time] [expr {$level * $dvdd}] \
                    [format %.9g [expr {$time + $edge}]] [expr {$next * $dvdd}]
                set level $next
            }
        }
        append deck "VIN_$line in_$line 0 pwl([join $points { }])\nRIN_$line in_$line $line 2k\n"
    }

    # Start the run from the control block alone, since ngspice -b would run a .tran line twice
    # KLU gives the same readings as the default solver here and runs a tenth faster.
    set probes [linsert $probes 0 vod {v(outp) - v(outn)}]
    append deck ".option method = gear klu\n"
    append deck ".control\nset num_threads=1\noption temp=$temp\n"
    append deck [save_line [dict values $probes]]
    append deck "tran 50n [format %.9g $stop] 0 100n uic\n"

    # Measure each word over the end of its slot
    # The probes are vectors, since ngspice allows only 99 par() expressions in a deck.
    foreach {probe expression} $probes {
        append deck "let $probe = $expression\n"
    }
    foreach word $words until $ends {
        foreach {probe expression} $probes {
            append deck [format "meas tran %s_%d avg %s from = %.9g to = %.9g\n" \
                $probe $word $probe [expr {$until - 0.2e-6}] $until]
        }
    }
    append deck "$after\n.endc\n.end\n"
    return $deck
}

# Give the end time of each word's slot
proc bench::slot_ends {start count slot} {
    if {[llength $slot] == 1} {
        set slot [lrepeat $count $slot]
    }
    if {[llength $slot] != $count} {
        error "bench: [llength $slot] slot lengths for $count words"
    }
    set ends {}
    set time $start
    foreach length $slot {
        if {![string is double -strict $length] || $length < 0.3e-6} {
            error "bench: slot length '$length' is not a time of at least 0.3 us"
        }
        set time [expr {$time + $length}]
        lappend ends $time
    }
    return $ends
}

# Give each probe of each word, as a dict of probe, word and value
proc bench::stepped {name words avdd temp {trims {}} {probes {}} {slot 1.2e-6}} {
    set values [values [run $name [stepped_deck $name $words $avdd $temp $trims $probes "" $slot] 60]]
    set result {}
    foreach {probe expression} [linsert $probes 0 vod {}] {
        foreach word $words {
            dict set result $probe $word [value $values ${probe}_$word]
        }
    }
    return $result
}

# Power the macro up at one word and give {nodeset_path vod}
# The chain's operating point converges only from such a guess (see bench::stepped_deck),
# so the end of the power-up transient becomes the nodeset of a later operating point.
proc bench::settled_nodeset {name word avdd temp {top ""} {trims {}}} {
    set folder [setting SIGNOFF_DIR]
    set nodes [file join $folder ${name}_nodes.txt]
    set deck [stepped_deck $name [list $word] $avdd $temp $trims {} "wrnodev $nodes" 1.2e-6 $top]
    set settled [value [values [run $name $deck 60]] vod_$word]
    set handle [open $nodes]
    set text [read $handle]
    close $handle
    if {![regexp {\.ic } $text]} {
        error "bench: the power-up run $name wrote no node voltages"
    }
    set nodeset [file join $folder ${name}_nodeset.inc]
    set handle [open $nodeset w]
    puts $handle [regsub -all -line {^\.ic } $text {.nodeset }]
    close $handle
    return [list $nodeset $settled]
}

# Give a small-signal deck at one static word and trim codes, started from a powered-up nodeset
# AVDD carries a unit AC value. With
# the state "op" the control block runs the operating point and prints its output as vod_op
# for check_state, then runs the analysis lines given, which must begin with an AC analysis
# where the state is "probe".
proc bench::small_signal_deck {title word avdd dvdd nodeset analysis {state op} {trims {}}} {
    set deck "* $title\n[preamble]\n"
    append deck [fixture $avdd $dvdd "dc $avdd ac 1"]
    append deck [static_lines $word $trims]
    append deck ".include \"$nodeset\"\n"
    append deck [operating_point_options]
    switch -- $state {
        op {
            append deck ".control\nset num_threads=1\nop\nlet vod_op = v(outp) - v(outn)\nprint vod_op\n"
            append deck "$analysis.endc\n.end\n"
        }
        probe {
            append deck [state_probe]
            append deck ".control\nset num_threads=1\n$analysis"
            append deck "let vod_op = mean(real(v(state_probe)))\nprint vod_op\n.endc\n.end\n"
        }
        default {
            error "bench: state '$state' is not op or probe"
        }
    }
    return $deck
}

# Give the options of an operating point started from a powered-up nodeset
# gmin stepping is skipped everywhere, since where Newton's iteration from the nodeset fails
# gmin stepping fails as well. At fast_hot Newton's iteration from the nodeset never converges
# (doc/notes/benches.md) and spends about 10 s failing, so there the operating point goes
# straight to source stepping, which gives the same state.
proc bench::operating_point_options {} {
    if {[setting SIGNOFF_CORNER] eq "fast_hot"} {
        return ".option gminsteps=0 noopiter\n"
    }
    return ".option gminsteps=0\n"
}

# Give a probe whose AC value is the differential output's operating point
# ngspice runs the operating point again before each AC analysis, and where that operating
# point steps its sources (fast_hot) each one costs about half a minute. The probe's
# linearised product is vod_op times the unit AC value of its gain line, since the line's
# DC value is zero, so the AC analysis gives the state for check_state without an op of its own.
proc bench::state_probe {} {
    set text "* operating point probe\n"
    append text "VSTATEGAIN state_gain 0 dc 0 ac 1\n"
    append text "BSTATEPROBE state_probe 0 V=(v(outp)-v(outn))*v(state_gain)\n"
    return $text
}

# Check that an operating point's output is the powered-up level
# A nodeset may not hold, and ngspice then steps the sources from zero.
proc bench::check_state {name found settled} {
    puts [format "bench: %s operating point %.4f mV, powered-up level %.4f mV" $name [expr {$found * 1000}] [expr {$settled * 1000}]]
    if {abs($found - $settled) > 1e-3} {
        error "bench: the operating point of $name lies more than 1 mV from the powered-up level"
    }
}

# Give the differential output of each word, as a dict of word and volts
# Give the words in an order with small steps between neighbours, or a slot long enough
# for the largest step to settle.
proc bench::sweep {name words avdd temp {trims {}} {slot 1.2e-6}} {
    return [dict get [stepped $name $words $avdd $temp $trims {} $slot] vod]
}

# Give each word of a level-ordered endpoint sweep its slot
# A word within 16 mV of the previous one holds 1.2 us, and every other word, the first
# included, holds 1.6 us, which the span of chord 7 needs. A step of 16 mV settles within
# 0.03 mV in 1.0 us, where the reading's window starts, against an endpoint limit of at
# least 1 mV.
proc bench::endpoint_slots {words {law alaw}} {
    set slots {}
    set previous ""
    foreach word $words {
        set level [${law}::volts $word]
        if {$previous ne "" && abs($level - $previous) <= 0.016} {
            lappend slots 1.2e-6
        } else {
            lappend slots 1.6e-6
        }
        set previous $level
    }
    return $slots
}

# Give the least of a dict of readings and its key, as {value key}
# An empty dict or a reading that is not a number stops the bench.
proc bench::least {readings} {
    if {[dict size $readings] == 0} {
        error "bench: no reading to take the least of"
    }
    set least ""
    dict for {key value} $readings {
        if {![string is double -strict $value]} {
            error "bench: reading '$value' of $key is not a number"
        }
        if {$least eq "" || $value < $least} {
            set least $value
            set where $key
        }
    }
    return [list $least $where]
}

# Sort words by their ideal level
# The two zero words of mu-law share a level, so ties go by sign, negative first.
proc bench::by_level {words {law alaw}} {
    set compare [list apply {{law a b} {
        set difference [expr {[${law}::units $a] - [${law}::units $b]}]
        if {$difference == 0} {
            return [expr {[lindex [${law}::decode $a] 0] - [lindex [${law}::decode $b] 0]}]
        }
        return [expr {$difference < 0 ? -1 : 1}]
    }} $law]
    return [lsort -command $compare $words]
}

# Give the register, its bridges and the clock, with PCM bits as PWL sources
# Each word is presented at the start of its slot and taken on the rising edge half a clock later.
# The laws are one 0 (A-law) or 1 (mu-law) for each word, all A-law where left out. The law
# pin changes with the word, since the register takes it with the word.
proc bench::register {words slot_clocks start dvdd {laws {}}} {
    variable root
    set period 488.28125e-9
    set edge 200e-12
    set vvp [file join $root build rtl olidec_reg.vvp]
    if {![file exists $vvp]} {
        error "bench: $vvp is missing; run make first"
    }
    if {$laws eq ""} {
        set laws [lrepeat [llength $words] 0]
    }
    if {[llength $laws] != [llength $words]} {
        error "bench: [llength $laws] laws for [llength $words] words"
    }
    set text "* register clock and reset\n"
    append text "VCLK clk 0 pulse(0 $dvdd [expr {$start + $period / 2}] $edge $edge [expr {$period / 2 - $edge}] $period)\n"
    append text "VRST rst_n 0 pwl(0 $dvdd 10n $dvdd [expr {10e-9 + $edge}] 0 100n 0 [expr {100e-9 + $edge}] $dvdd)\n"
    append text "VLOAD load 0 dc $dvdd\n"

    # Present each bit of each word, and its law, for its slot
    foreach {name bit} {pcm7 7 pcm6 6 pcm5 5 pcm4 4 pcm3 3 pcm2 2 pcm1 1 pcm0 0 law law} {
        set points [list 0 0]
        set time $start
        set level 0
        foreach word $words law $laws {
            if {$bit eq "law"} {
                if {$law ni {0 1}} {
                    error "bench: law '$law' is not 0 or 1"
                }
                set next [expr {$law * $dvdd}]
            } else {
                set next [expr {(($word >> $bit) & 1) * $dvdd}]
            }
            if {$next != $level} {
                lappend points $time $level [expr {$time + $edge}] $next
                set level $next
            }
            set time [expr {$time + $slot_clocks * $period}]
        }
        append text "V[string toupper $name] $name 0 pwl([join $points { }])\n"
    }

    # Take the register and its bridges from the include that the plain decks use
    # ngspice lowers the case of a path in sim_args, so the model is linked into the run folder.
    set link [file join [setting SIGNOFF_DIR] olidec_reg.vvp]
    file delete $link
    file link -symbolic $link $vvp
    set handle [open [file join $root bench register.inc]]
    append text [string map [list {$ROOT/build/rtl/olidec_reg.vvp} ./olidec_reg.vvp] [read $handle]]
    close $handle
    return $text
}

# Give the time at which a slot's word is taken
proc bench::load_time {slot slot_clocks start} {
    set period 488.28125e-9
    return [expr {$start + $slot * $slot_clocks * $period + $period / 2}]
}

# Collector, base and emitter nets of every npn13G2 position in the quad
namespace eval bench {
    variable hbt_positions {
        diode_d1 xdut.xcore.d1 xdut.xcore.d1 xdut.emitter
        diode_d2 xdut.xcore.d2 xdut.xcore.d2 xdut.emitter
        pair_q3 xdut.xcore.collector_p xdut.xcore.d1 xdut.tail
        pair_q4 xdut.xcore.collector_n xdut.xcore.d2 xdut.tail
    }
}

# Give the control lines that measure the largest VCE of each position over a window
# The lines run after the transient, on vectors of the saved nets (bench::hbt_nets).
proc bench::vce_measures {from to} {
    variable hbt_positions
    set text ""
    foreach {name collector base emitter} $hbt_positions {
        append text "let vce_${name}_wave = v($collector) - v($emitter)\n"
        append text "meas tran vce_$name max vce_${name}_wave from = [format %.6g $from] to = [format %.6g $to]\n"
    }
    return $text
}

# Give the control lines that measure the smallest VBE of each position over a window
proc bench::vbe_measures {from to} {
    variable hbt_positions
    set text ""
    foreach {name collector base emitter} $hbt_positions {
        append text "let vbe_${name}_wave = v($base) - v($emitter)\n"
        append text "meas tran vbe_$name min vbe_${name}_wave from = [format %.6g $from] to = [format %.6g $to]\n"
    }
    return $text
}

# Give the nets of every npn13G2 position, as v() vectors to save
proc bench::hbt_nets {} {
    variable hbt_positions
    set nets {}
    foreach {name collector base emitter} $hbt_positions {
        foreach net [list $collector $base $emitter] {
            if {"v($net)" ni $nets} {
                lappend nets "v($net)"
            }
        }
    }
    return $nets
}

# Give a save line for the v() and i() vectors that some expressions read
# Saving only these keeps ngspice from storing every node at every time point, which took
# a twentieth of a sweep's run time.
proc bench::save_line {expressions} {
    set vectors {}
    foreach expression $expressions {
        foreach vector [regexp -all -inline {[vi]\([^()]+\)} $expression] {
            set vector [string tolower $vector]
            if {$vector ni $vectors} {
                lappend vectors $vector
            }
        }
    }
    if {[llength $vectors] == 0} {
        error "bench: no vector to save in '$expressions'"
    }
    return "save [join $vectors { }]\n"
}

# Give the largest VCE of any position
proc bench::vce_max {values} {
    variable hbt_positions
    set largest -1e9
    foreach {name collector base emitter} $hbt_positions {
        set largest [expr {max($largest, [value $values vce_$name])}]
    }
    return $largest
}

# Give the smallest VBE of any position, negative where a junction was reverse biased
proc bench::vbe_min {values} {
    variable hbt_positions
    set smallest 1e9
    foreach {name collector base emitter} $hbt_positions {
        set smallest [expr {min($smallest, [value $values vbe_$name])}]
    }
    return $smallest
}
