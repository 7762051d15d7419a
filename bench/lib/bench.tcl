# Bench helpers

source [file join [file dirname [file normalize [info script]]] .. .. scripts alaw.tcl]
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

# Give the lines that load the models, the cells and the levels above them
proc bench::preamble {} {
    variable root
    set lines {}
    lappend lines ".include \"[setting SIGNOFF_HEADER]\""
    lappend lines ".include \"[setting SIGNOFF_NETLIST]\""
    foreach level {olidec_core olidec_dac} {
        lappend lines ".include \"[file join $root spice $level.spice]\""
    }
    return [join $lines \n]
}

# Give the supply source, the fixture and the macro
# The header already holds the corner's parameters vdd and dvdd.
proc bench::fixture {avdd dvdd {avdd_source ""}} {
    variable root
    if {$avdd_source eq ""} {
        set avdd_source "dc $avdd"
    }
    set text "VAVDD avdd_source 0 $avdd_source\n"
    append text ".include \"[file join $root bench fixture.inc]\"\n"
    return $text
}

# Give the decoded line levels of a word and trim codes, as a dict of line and 0 or 1
proc bench::lines {word {gain_code 0} {offset_code 0}} {
    lassign [alaw::decode $word] sign chord step
    set result [dict create SIGN $sign HALF 1 LEAD [expr {$chord > 0}]]
    set weight [alaw::weight $chord]
    foreach k {1 2 4 8 16 32 64} {
        dict set result K$k [expr {$k == $weight}]
    }
    for {set bit 0} {$bit < 4} {incr bit} {
        dict set result Q$bit [expr {($step >> $bit) & 1}]
    }
    foreach {prefix code} [list GT $gain_code OT $offset_code] {
        set bits [lreverse [trim::bits $code]]
        for {set bit 0} {$bit < 5} {incr bit} {
            dict set result $prefix$bit [lindex $bits $bit]
        }
    }
    return $result
}

# Give static sources for the decoded lines, set for a word and trim codes
proc bench::static_inputs {word {gain_code 0} {offset_code 0}} {
    variable root
    set text ".include \"[file join $root bench static_lines.inc]\"\n.param"
    dict for {line level} [lines $word $gain_code $offset_code] {
        append text " l_[string tolower $line]=$level"
    }
    return "$text\n"
}

# Give the alter commands that set the decoded lines for a word
proc bench::alter_inputs {word dvdd {gain_code 0} {offset_code 0}} {
    set text ""
    dict for {line level} [lines $word $gain_code $offset_code] {
        append text "alter vin_[string tolower $line] dc = [expr {$level * $dvdd}]\n"
    }
    return $text
}

# Run a deck in the run folder and give its log, stopping on any ngspice error
proc bench::run {name deck {minutes 20}} {
    set folder [setting SIGNOFF_DIR]
    set path [file join $folder $name.sp]
    set handle [open $path w]
    puts $handle $deck
    close $handle
    puts "bench: running $name"
    set started [clock milliseconds]
    if {[catch {exec sh -c "cd '$folder' && exec timeout [expr {$minutes * 60}] ngspice -b '$path' 2>&1"} log options]} {
        set log [dict get $options -errorinfo]
        error "bench: ngspice failed on $name: [string range $log 0 600]"
    }
    set handle [open [file join $folder $name.log] w]
    puts $handle $log
    close $handle
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|failed!?$} $line]} {
            error "bench: ngspice on $name: [string trim $line]"
        }
    }
    puts "bench: $name took [expr {([clock milliseconds] - $started) / 1000.0}] s"
    return $log
}

# Give the values printed as 'name = number', each name once
proc bench::values {log} {
    set result {}
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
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

# Give the differential output of each word from operating points, as a dict of word and volts
# Every point runs at the given supply and temperature with fixed trim codes.
proc bench::sweep {name words avdd temp {gain_code 0} {offset_code 0}} {
    set dvdd [setting SIGNOFF_DVDD]
    set deck "* Olidec $name\n[preamble]\n[fixture $avdd $dvdd]\n"
    append deck [static_inputs [lindex $words 0] $gain_code $offset_code]
    append deck ".control\nset num_threads=1\noption temp=$temp\n"
    foreach word $words {
        append deck [alter_inputs $word $dvdd $gain_code $offset_code]
        append deck "op\nlet vod_$word = v(outp) - v(outn)\nprint vod_$word\n"
    }
    append deck ".endc\n.end\n"
    set values [values [run $name $deck]]
    set result {}
    foreach word $words {
        dict set result $word [value $values vod_$word]
    }
    return $result
}

# Give the register, its bridges and the clock, with PCM bits as PWL sources
# Each word is presented at the start of its slot and taken on the rising edge half a clock later.
proc bench::register {words slot_clocks start dvdd} {
    variable root
    set period 488.28125e-9
    set edge 200e-12
    set vvp [file join $root build rtl olidec_reg.vvp]
    if {![file exists $vvp]} {
        error "bench: $vvp is missing; run make first"
    }
    set text "* register clock and reset\n"
    append text "VCLK clk 0 pulse(0 $dvdd [expr {$start + $period / 2}] $edge $edge [expr {$period / 2 - $edge}] $period)\n"
    append text "VRST rst_n 0 pwl(0 $dvdd 10n $dvdd [expr {10e-9 + $edge}] 0 100n 0 [expr {100e-9 + $edge}] $dvdd)\n"
    append text "VLOAD load 0 dc $dvdd\n"

    # Present each bit of each word for its slot
    for {set bit 7} {$bit >= 0} {incr bit -1} {
        set points [list 0 0]
        set time $start
        set level 0
        foreach word $words {
            set next [expr {(($word >> $bit) & 1) * $dvdd}]
            if {$next != $level} {
                lappend points $time $level [expr {$time + $edge}] $next
                set level $next
            }
            set time [expr {$time + $slot_clocks * $period}]
        }
        append text "VPCM$bit pcm$bit 0 pwl([join $points { }])\n"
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

# Collector and emitter nets of every npn13G2 position in the quad
variable hbt_positions {
    diode_d1 xdut.xcore.d1 xdut.xcore.xquad.emitter
    diode_d2 xdut.xcore.d2 xdut.xcore.xquad.emitter
    pair_q3 xdut.xcore.xquad.collector_p xdut.tail
    pair_q4 xdut.xcore.xquad.collector_n xdut.tail
}

# Give the measures of the largest VCE of each position over a window
proc bench::vce_measures {from to} {
    variable hbt_positions
    set text ""
    foreach {name collector emitter} $hbt_positions {
        append text ".meas tran vce_$name max par('v($collector) - v($emitter)') from = $from to = [format %.6g $to]\n"
    }
    return $text
}

# Give the largest VCE of any position
proc bench::vce_max {values} {
    variable hbt_positions
    set largest -1e9
    foreach {name collector emitter} $hbt_positions {
        set largest [expr {max($largest, [value $values vce_$name])}]
    }
    return $largest
}
