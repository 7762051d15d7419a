# Chain bench

source [file join [file dirname [file normalize [info script]]] lib bench.tcl]

set mode [lindex $argv 0]
set corner [bench::corner]
set avdd [dict get $corner avdd]
set dvdd [dict get $corner dvdd]

# Choose the sequence, its tolerance and the supply start
switch -- $mode {
    long {
        # Four steps of every chord in both signs, reordered so that neighbours differ widely
        set ordered {}
        foreach sign {1 0} {
            for {set chord 0} {$chord < 8} {incr chord} {
                foreach step {0 5 10 15} {
                    lappend ordered [alaw::encode $sign $chord $step]
                }
            }
        }
        set words {}
        for {set i 0} {$i < 64} {incr i} {
            lappend words [lindex $ordered [expr {($i * 37) % 64}]]
        }
        set laws [lrepeat 64 alaw]
        set share 0.03
        set floor 0.001
        set slot_clocks 3
        set start 20e-6
        set supply "pwl(0 0 5u $avdd)"
    }
    short {
        # Sixteen A-law words, then sixteen mu-law words with both zero words
        # The law pin changes with the first mu-law word, as the register takes it with the word.
        set words {}
        set laws {}
        foreach {sign chord step} {1 0 0  0 1 15  1 2 7  0 3 0  1 4 15  0 5 8  1 6 0  0 7 15
                                   1 7 0  0 6 15  1 5 3  0 4 12  1 3 15  0 2 0  1 1 9  0 0 15} {
            lappend words [alaw::encode $sign $chord $step]
            lappend laws alaw
        }
        foreach {sign chord step} {1 0 0  0 1 15  1 2 7  0 3 0  1 4 15  0 5 8  1 6 0  0 7 15
                                   1 7 0  0 6 15  1 5 3  0 4 12  1 3 15  0 2 0  1 0 9  0 0 0} {
            lappend words [mulaw::encode $sign $chord $step]
            lappend laws mulaw
        }
        set share 0.128
        set floor 0.002
        set slot_clocks 3
        set start 20e-6
        set supply "pwl(0 0 10u $avdd)"
    }
    default {
        error "chain: give the mode long or short"
    }
}

# Build the deck
set period 488.28125e-9
set stop [bench::load_time [llength $words] $slot_clocks $start]
set deck "* Olidec chain, $mode sequence\n[bench::preamble]\n"
append deck [bench::fixture $avdd $dvdd $supply]
append deck [bench::register $words $slot_clocks $start $dvdd [lmap law $laws {expr {$law eq "mulaw"}}]]
# Run the transient from the control block, saving only what the measures read
append deck ".option method = gear klu\n"
append deck ".control\nset num_threads=1\n"
append deck [bench::save_line [concat v(outp) v(outn) v(xdut.tail) [bench::hbt_nets]]]
append deck "tran 50n [format %.6g $stop] 0 100n uic\nlet vod = v(outp) - v(outn)\n"

# Measure each word over the end of its slot
set slot 0
foreach word $words {
    set until [expr {[bench::load_time [expr {$slot + 1}] $slot_clocks $start] - 20e-9}]
    append deck "meas tran vod_$slot avg vod from = [format %.6g [expr {$until - 0.3e-6}]] to = [format %.6g $until]\n"
    incr slot
}
append deck [bench::vce_measures 0 $stop]

# Watch the quad's tail and junctions from the first word on, after the supply ramp
append deck "meas tran tail_peak max v(xdut.tail) from = [format %.6g $start] to = [format %.6g $stop]\n"
append deck [bench::vbe_measures $start $stop]
append deck ".endc\n.end\n"

# Run it and judge each word against its companded level
set values [bench::values [bench::run chain_$mode $deck 40]]
set errors [dict create alaw 0 mulaw 0]
set slot 0
foreach word $words law $laws {
    set measured [bench::value $values vod_$slot]
    set ideal [${law}::volts $word]
    set limit [expr {$share * abs($ideal) + $floor}]
    set verdict [expr {abs($measured - $ideal) <= $limit ? "ok" : "MISS"}]
    if {$verdict ne "ok"} {
        dict incr errors $law
    }
    puts [format "chain: slot %2d %-5s word 0x%02X ideal %9.3f mV measured %9.3f mV error %8.3f mV %s" \
        $slot $law $word [expr {$ideal * 1000}] [expr {$measured * 1000}] [expr {($measured - $ideal) * 1000}] $verdict]
    incr slot
}
bench::figure code_errors [dict get $errors alaw]
if {"mulaw" in $laws} {
    bench::figure mulaw_code_errors [dict get $errors mulaw]
}
bench::figure vce_max_v [bench::vce_max $values]
bench::figure tail_peak_v [bench::value $values tail_peak]
bench::figure vbe_min_v [bench::vbe_min $values]
bench::figure reverse_vbe_max_v [expr {-[bench::vbe_min $values]}]
