# Bench helper cases

source [file join $here .. bench lib bench.tcl]

set deck "* bench\n.control\ntran 50n 84u 0 100n uic\n.endc\n.end\n"

case "100n is 1e-7" {near [expr {[bench::spice_number 100n] * 1e9}]} 100.0000
case "1meg is a million, not a thousandth" {bench::spice_number 1meg} 1000000.0
case "1m is a thousandth" {bench::spice_number 1m} 0.001
case "a bare number stays" {bench::spice_number 2.5e-6} 2.5e-6
case "a garbled number fails" {bench::spice_number 10x} {error: *not a SPICE number}
case "the largest step falls from 100n to 20n" {
    regexp -inline {tran \S+ \S+ \S+ \S+ uic} [bench::finer_step $deck]
} {{tran 50n 84u 0 2e-08 uic}}
case "the stop time stays at 84u" {lindex [regexp -inline {tran \S+ (\S+)} [bench::finer_step $deck]] 1} 84u
case "a deck without a largest step fails" {
    bench::finer_step "* bench\n.control\ntran 50n 84u\n.endc\n"
} {error: *no transient with a largest step}
case "the tighter retry sets reltol 1e-4 ahead of the control block" {
    regexp -inline {\.option reltol = 1e-4\n\.control} [bench::tighter_tolerance $deck]
} {{.option reltol = 1e-4
.control}}
case "a deck without a control block fails the tighter retry" {
    bench::tighter_tolerance "* bench\ntran 50n 84u\n"
} {error: *no control block}
case "ratio code -21 sets RTN4, RTN2 and RTN0 and no RTP line" {
    set lines [bench::lines 0xD5 {ratio -21}]
    list [dict get $lines RTN5][dict get $lines RTN4][dict get $lines RTN3][dict get $lines RTN2][dict get $lines RTN1][dict get $lines RTN0] \
        [dict get $lines RTP4][dict get $lines RTP3][dict get $lines RTP2][dict get $lines RTP1][dict get $lines RTP0]
} {010101 00000}
case "gain code -1 sets GT0 to GT4 and leaves the ratio lines low" {
    set lines [bench::lines 0xAA {gain -1}]
    list [dict get $lines GT4][dict get $lines GT0] [dict get $lines RTP0][dict get $lines RTN0] [dict get $lines K64]
} {11 00 1}
case "A-law word 0xD5 sets K1 and neither KH, SUB nor LEAD" {
    set lines [bench::lines 0xD5]
    list [dict get $lines K1] [dict get $lines KH] [dict get $lines SUB] [dict get $lines LEAD] [dict get $lines HALF]
} {1 0 0 0 1}
case "mu-law word 0xFF sets KH, SUB and LEAD, with no K line and the positive sign" {
    set lines [bench::lines 0xFF {law mulaw}]
    list [dict get $lines KH] [dict get $lines SUB] [dict get $lines LEAD] [dict get $lines SIGN] \
        [lmap k {1 2 4 8 16 32 64} {dict get $lines K$k}] [lmap b {0 1 2 3} {dict get $lines Q$b}]
} {1 1 1 1 {0 0 0 0 0 0 0} {0 0 0 0}}
case "mu-law word 0x00 is chord 7 step 15 in the negative sign" {
    set lines [bench::lines 0x00 {law mulaw}]
    list [dict get $lines SIGN] [dict get $lines K64] [dict get $lines KH] [lmap b {0 1 2 3} {dict get $lines Q$b}]
} {0 1 0 {1 1 1 1}}
case "an unknown law fails" {bench::lines 0xD5 {law nokit}} {error: *}
case "the mu-law zero words sort negative first, between -1 and +1, in either order" {
    list [bench::by_level {0xFE 0xFF 0x7F 0x7E} mulaw] [bench::by_level {0x7E 0x7F 0xFF 0xFE} mulaw]
} {{0x7E 0x7F 0xFF 0xFE} {0x7E 0x7F 0xFF 0xFE}}
case "the A-law words sort by level in either order" {
    list [bench::by_level {0xAA 0x2A 0xD5 0x55}] [bench::by_level {0x55 0xD5 0x2A 0xAA}]
} {{0x2A 0x55 0xD5 0xAA} {0x2A 0x55 0xD5 0xAA}}

case "a save line takes each v() and i() vector once, in the order met" {
    bench::save_line {{v(outp) - v(outn)} {-i(VAVDD)} {v(OUTP) + v(xdut.tail)}}
} "save v(outp) v(outn) i(vavdd) v(xdut.tail)\n"
case "a save line with no vector fails" {bench::save_line {{1 + 2}}} {error: *no vector to save*}
case "the HBT nets hold each position's collector, base and emitter once" {
    bench::hbt_nets
} {v(xdut.xcore.d1) v(xdut.emitter) v(xdut.xcore.d2) v(xdut.xcore.collector_p) v(xdut.tail) v(xdut.xcore.collector_n)}

case "one slot length gives evenly spaced ends" {
    lmap time [bench::slot_ends 20e-6 3 1e-6] {near [expr {$time * 1e6}]}
} {21.0000 22.0000 23.0000}
case "a slot list of unequal lengths gives each word its own end" {
    lmap time [bench::slot_ends 20e-6 3 {3e-6 1e-6 2e-6}] {near [expr {$time * 1e6}]}
} {23.0000 24.0000 26.0000}
case "the same lengths in the other order end at the same time" {
    near [expr {[lindex [bench::slot_ends 20e-6 3 {2e-6 1e-6 3e-6}] end] * 1e6}]
} 26.0000
case "a slot list of the wrong length fails" {bench::slot_ends 20e-6 3 {1e-6 1e-6}} {error: *2 slot lengths for 3 words}
case "a garbled slot length fails" {bench::slot_ends 20e-6 2 {1e-6 1u}} {error: *not a time*}

# Operating point probe
proc with_settings {{corner tt}} {
    foreach {name value} [list SIGNOFF_HEADER h.spice SIGNOFF_NETLIST n.spice SIGNOFF_DVDD 1.2 SIGNOFF_CORNER $corner] {
        if {[info exists ::env($name)]} {
            error "test: $name is set already"
        }
        set ::env($name) $value
    }
}
proc without_settings {} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DVDD SIGNOFF_CORNER} {
        unset ::env($name)
    }
}
proc probe_reading {} {
    set folder [file join [pwd] build probe_case]
    file mkdir $folder
    set deck "* probe case\nVAVDD avdd 0 dc 3.3 ac 1\nR1 avdd outp 1k\nR2 outp 0 2k\nR3 avdd outn 2k\nR4 outn 0 1k\n"
    append deck [bench::state_probe]
    append deck ".control\nset num_threads=1\nac lin 1 1k 1k\nlet vod_op = mean(real(v(state_probe)))\nprint vod_op\n.endc\n.end\n"
    set handle [open [file join $folder probe.sp] w]
    puts $handle $deck
    close $handle
    set log [exec sh -c "cd '$folder' && ngspice -b probe.sp 2>&1"]
    return [bench::value [bench::values $log] vod_op]
}
case "the probe gives a divider pair's 2.2 V less 1.1 V, not its AC value or the opposite sign" {near [probe_reading]} 1.1000
case "a probe deck reads the state after its analysis" {
    with_settings
    set deck [bench::small_signal_deck title 0xD5 3.3 1.2 nodes.inc "ac dec 20 1k 10meg\n" probe]
    without_settings
    list [regexp {BSTATEPROBE} $deck] [regexp {\nop\n} $deck] [regexp {ac dec 20 1k 10meg\nlet vod_op = mean\(real\(v\(state_probe\)\)\)} $deck]
} {1 0 1}
case "an unknown state fails" {
    with_settings
    set refused [catch {bench::small_signal_deck title 0xD5 3.3 1.2 nodes.inc "" nokit} message]
    without_settings
    list $refused $message
} {1 {bench: state 'nokit' is not op or probe}}

# Operating point options
case "fast_hot goes straight to source stepping" {
    with_settings fast_hot
    set options [bench::operating_point_options]
    without_settings
    set options
} ".option gminsteps=0 noopiter\n"
case "tt keeps Newton's iteration" {
    with_settings tt
    set options [bench::operating_point_options]
    without_settings
    set options
} ".option gminsteps=0\n"

# Endpoint slots
case "the 23 mV from chord 6 to chord 7 and chord 7's span hold 1.6 us" {
    bench::endpoint_slots [list [alaw::encode 1 6 15] [alaw::encode 1 7 0] [alaw::encode 1 7 15]]
} {1.6e-6 1.6e-6 1.6e-6}
case "chord 1's boundary to chord 2 holds 1.2 us in either order" {
    list [bench::endpoint_slots [list [alaw::encode 1 1 15] [alaw::encode 1 2 0]]] \
        [bench::endpoint_slots [list [alaw::encode 1 2 0] [alaw::encode 1 1 15]]]
} {{1.6e-6 1.2e-6} {1.6e-6 1.2e-6}}
case "the sign change at code zero holds 1.2 us" {
    bench::endpoint_slots [list [alaw::encode 0 0 0] [alaw::encode 1 0 0]]
} {1.6e-6 1.2e-6}
case "a span of fifteen steps of chord 6 holds 1.6 us" {
    bench::endpoint_slots [list [alaw::encode 0 6 15] [alaw::encode 0 6 0]]
} {1.6e-6 1.6e-6}
case "a mu-law sweep takes the mu-law levels" {
    bench::endpoint_slots [list [mulaw::encode 1 0 15] [mulaw::encode 1 1 0]] mulaw
} {1.6e-6 1.2e-6}

# Least reading
case "the least of 35 and 39 dB is 35, in either order" {
    list [bench::least {full 35.0 half 39.0}] [bench::least {half 39.0 full 35.0}]
} {{35.0 full} {35.0 full}}
case "a negative reading is less than a positive one" {bench::least {a 2.0 b -3.0}} {-3.0 b}
case "no reading fails" {bench::least {}} {error: *no reading*}
case "a garbled reading fails" {bench::least {a 2.0 b x}} {error: *not a number}
