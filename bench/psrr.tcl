# Supply rejection bench

source [file join [file dirname [file normalize [info script]]] lib bench.tcl]

set corner [bench::corner]
set avdd [dict get $corner avdd]
set dvdd [dict get $corner dvdd]
set temp [dict get $corner temp]
set folder [bench::setting SIGNOFF_DIR]
set curves {}

# Run each sign at chord 6 step 15, half of full scale
foreach {label sign} {pos 1 neg 0} {
    set word [alaw::encode $sign 6 15]
    lassign [bench::settled_nodeset psrr_${label}_start $word $avdd $temp] nodeset settled

    # Inject a unit AC signal on AVDD and read the differential output
    set analysis "ac dec 20 1k 10meg\nlet rejection = -db(v(outp) - v(outn))\n"
    append analysis "meas ac psrr_3k4_${label}_db find rejection at=3.4k\nmeas ac psrr_1m_${label}_db find rejection at=1meg\n"
    append analysis "wrdata psrr_${label}_curve.txt rejection\n"
    set deck [bench::small_signal_deck "Olidec supply rejection, $label sign" $word $avdd $dvdd $nodeset $analysis]
    set values [bench::values [bench::run psrr_$label $deck 30]]

    # Check that the operating point is the powered-up state
    bench::check_state psrr_$label [bench::value $values vod_op] $settled
    bench::figure psrr_3k4_${label}_db [bench::value $values psrr_3k4_${label}_db]
    bench::figure psrr_1m_${label}_db [bench::value $values psrr_1m_${label}_db]

    # Keep the sweep's frequency and rejection columns
    set handle [open [file join $folder psrr_${label}_curve.txt]]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    foreach line $lines {
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]] || ![string is double -strict [lindex $line 1]]} {
            error "psrr: the $label sweep wrote an unreadable line: '$line'"
        }
        lappend curves [format "%s,%.9g,%.6f" $label {*}$line]
    }
    file delete [file join $folder psrr_${label}_curve.txt]
}

# Write both signs' rejection for the datasheet's curves
set handle [open [file join $folder psrr.csv] w]
puts $handle "sign,frequency_hz,rejection_db"
puts $handle [join $curves \n]
close $handle
puts "psrr: wrote [llength $curves] points to [file join $folder psrr.csv]"
