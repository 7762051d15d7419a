# Supply rejection bench

source [file join [file dirname [file normalize [info script]]] lib bench.tcl]

set corner [bench::corner]
set avdd [dict get $corner avdd]
set dvdd [dict get $corner dvdd]
set temp [dict get $corner temp]
set folder [bench::setting SIGNOFF_DIR]

# Give the log of an earlier run in the folder
proc read_log {folder name} {
    set handle [open [file join $folder $name.log]]
    set text [read $handle]
    close $handle
    return $text
}

# Run each sign at chord 6 step 15, half of full scale
foreach {label sign} {pos 1 neg 0} {
    set word [alaw::encode $sign 6 15]

    # Power up in a transient and keep its end as the operating point's starting guess
    # The chain's operating point converges only from such a guess (see bench::stepped_deck).
    set nodes [file join $folder nodes_$label.txt]
    bench::run psrr_${label}_start [bench::stepped_deck psrr_${label}_start [list $word] $avdd $temp 0 0 {} "wrnodev $nodes"] 60
    set handle [open $nodes]
    set text [read $handle]
    close $handle
    if {![regexp {\.ic } $text]} {
        error "psrr: the power-up run wrote no node voltages"
    }
    set nodeset [file join $folder nodeset_$label.inc]
    set handle [open $nodeset w]
    puts $handle [regsub -all -line {^\.ic } $text {.nodeset }]
    close $handle

    # Inject a unit AC signal on AVDD and read the differential output
    set deck "* Olidec supply rejection, $label sign\n[bench::preamble]\n"
    append deck [bench::fixture $avdd $dvdd "dc $avdd ac 1"]
    append deck [bench::static_lines $word]
    append deck ".include \"$nodeset\"\n"
    append deck ".control\nset num_threads=1\nop\nlet vod_op = v(outp) - v(outn)\nprint vod_op\nac dec 20 1k 10meg\nlet rejection = -db(v(outp) - v(outn))\n"
    append deck "let vod = v(outp) - v(outn)\n"
    append deck "meas ac psrr_3k4_${label}_db find rejection at=3.4k\nmeas ac psrr_1m_${label}_db find rejection at=1meg\n.endc\n.end\n"
    set values [bench::values [bench::run psrr_$label $deck 30]]

    # Check that the operating point is the powered-up state
    # The nodeset does not always hold at fast_hot, and ngspice then steps the sources from zero.
    set settled [bench::value [bench::values [read_log $folder psrr_${label}_start]] vod_$word]
    set found [bench::value $values vod_op]
    puts [format "psrr: %s operating point %.3f mV, powered-up level %.3f mV" $label [expr {$found * 1000}] [expr {$settled * 1000}]]
    if {abs($found - $settled) > 1e-3} {
        error "psrr: the operating point lies more than 1 mV from the powered-up level"
    }
    bench::figure psrr_3k4_${label}_db [bench::value $values psrr_3k4_${label}_db]
    bench::figure psrr_1m_${label}_db [bench::value $values psrr_1m_${label}_db]
}
