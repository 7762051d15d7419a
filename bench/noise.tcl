# Output noise bench

source [file join [file dirname [file normalize [info script]]] lib bench.tcl]

set corner [bench::corner]
set avdd [dict get $corner avdd]
set dvdd [dict get $corner dvdd]
set temp [dict get $corner temp]

# Give each noise source's output density from a log, as a dict of name and V per root Hz
# A device's total is printed under its own name, and its parts under that name and a suffix.
proc noise_sources {log} {
    set found {}
    set taking 0
    foreach line [split $log \n] {
        if {[string match "noise: sources at 1 kHz*" $line]} {
            set taking 1
        } elseif {$taking && [regexp {^(onoise_.+?)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set found $name $value
        }
    }
    return $found
}

# Give the device totals among the sources
# A part's name is its device's name, an underscore and a suffix.
proc device_totals {sources} {
    set totals {}
    dict for {name value} $sources {
        if {$name eq "onoise_spectrum"} {
            continue
        }
        set part 0
        foreach other [dict keys $sources] {
            if {$other ne $name && [string first "${other}_" $name] == 0} {
                set part 1
                break
            }
        }
        if {!$part} {
            dict set totals $name $value
        }
    }
    return $totals
}

# Run each sign's smallest level, the two words of code zero
set powers_1k {}
set powers_band {}
foreach {label sign} {pos 1 neg 0} {
    set word [alaw::encode $sign 0 0]
    lassign [bench::settled_nodeset noise_${label}_start $word $avdd $temp] nodeset settled

    # Integrate the output noise over the voice band, then take each source at 1 kHz
    # ngspice integrates only up to the sweep's last point, so the linear grid ends at 3.4 kHz
    # exactly. The input source needs an AC value, though the input-referred noise is unused.
    # The deck keeps ngspice's default solver, since KLU gives wrong noise.
    set analysis "noise v(outp,outn) vavdd lin 311 300 3400\nlet noise_band_v = onoise_total\nprint noise_band_v\n"
    append analysis "noise v(outp,outn) vavdd lin 1 1k 1k 1\necho noise: sources at 1 kHz\nprint all\n"
    set deck [bench::small_signal_deck "Olidec output noise, $label sign" $word $avdd $dvdd $nodeset $analysis]
    set log [bench::run noise_$label $deck 30]
    set values [bench::values $log]

    # Check that the operating point is the powered-up state
    bench::check_state noise_$label [bench::value $values vod_op] $settled

    # Read the band's noise and the output density at 1 kHz
    set band [bench::value $values noise_band_v]
    set sources [noise_sources $log]
    if {![dict exists $sources onoise_spectrum]} {
        error "noise: the 1 kHz analysis of the $label sign printed no output density"
    }
    set density [dict get $sources onoise_spectrum]

    # Check every source, and that the device totals add up to the output density
    # A source below zero or not a number would make the estimate read low. The kit's resistor
    # subcircuits name their r3_cmc instance NR1, which marks the poly resistors.
    set totals [device_totals $sources]
    set sum 0.0
    set poly 0.0
    dict for {name value} $sources {
        if {![string is double -strict $value] || $value < 0} {
            error "noise: the source $name of the $label sign reads '$value'"
        }
    }
    dict for {name value} $totals {
        set sum [expr {$sum + $value * $value}]
        if {[string match *.nr1 $name]} {
            set poly [expr {$poly + $value * $value}]
        }
    }
    if {abs($sum - $density * $density) > 0.01 * $density * $density} {
        error [format "noise: the %d device totals give %.4g V/rtHz, the output %.4g V/rtHz" \
            [dict size $totals] [expr {sqrt($sum)}] $density]
    }
    if {$poly <= 0} {
        error "noise: the poly resistors give no noise at the $label sign"
    }
    puts [format "noise: word 0x%02X, %.2f nV/rtHz at 1 kHz, %.3f uV from 300 Hz to 3.4 kHz" \
        $word [expr {$density * 1e9}] [expr {$band * 1e6}]]
    puts [format "noise: %d devices, %.1f%% of the power at 1 kHz from the poly resistors" \
        [dict size $totals] [expr {100 * $poly / $sum}]]

    # Name the five largest sources
    set ranked [lsort -real -decreasing -stride 2 -index 1 $totals]
    foreach {name value} [lrange $ranked 0 9] {
        puts [format "noise:   %-50s %.1f%%" [string range $name 7 end] [expr {100 * $value * $value / $sum}]]
    }
    lappend powers_1k [expr {$density * $density}]
    lappend powers_band [expr {$band * $band}]
}

# Give the root mean square of the two words
bench::figure noise_density_1k_nv [expr {sqrt(([lindex $powers_1k 0] + [lindex $powers_1k 1]) / 2) * 1e9}]
bench::figure noise_rms_300_3400_uv [expr {sqrt(([lindex $powers_band 0] + [lindex $powers_band 1]) / 2) * 1e6}]
