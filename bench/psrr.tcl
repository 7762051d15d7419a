# Supply rejection bench

source [file join [file dirname [file normalize [info script]]] lib bench.tcl]

set corner [bench::corner]
set avdd [dict get $corner avdd]
set dvdd [dict get $corner dvdd]
set temp [dict get $corner temp]
set folder [bench::setting SIGNOFF_DIR]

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
    append deck ".control\nset num_threads=1\nac dec 20 1k 10meg\nlet rejection = -db(v(outp) - v(outn))\n"
    append deck "let vod = v(outp) - v(outn)\n"
    append deck "meas ac psrr_3k4_${label}_db find rejection at=3.4k\nmeas ac psrr_1m_${label}_db find rejection at=1meg\n.endc\n.end\n"
    set values [bench::values [bench::run psrr_$label $deck 30]]
    bench::figure psrr_3k4_${label}_db [bench::value $values psrr_3k4_${label}_db]
    bench::figure psrr_1m_${label}_db [bench::value $values psrr_1m_${label}_db]
}
