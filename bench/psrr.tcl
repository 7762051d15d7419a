# Supply rejection bench

source [file join [file dirname [file normalize [info script]]] lib bench.tcl]

set corner [bench::corner]
set avdd [dict get $corner avdd]
set dvdd [dict get $corner dvdd]
set temp [dict get $corner temp]
set folder [bench::setting SIGNOFF_DIR]

# Take the trim codes, untrimmed where none are given
# The trim lines sit beside the D2 branch, so a run by hand at the codes' ends shows what they couple in.
set trims {}
if {[llength $argv] == 3} {
    foreach code $argv {
        if {![string is integer -strict $code]} {
            error "psrr: trim code '$code' is not a whole number"
        }
    }
    lassign $argv gain offset ratio
    set trims [dict create gain $gain offset $offset ratio $ratio]
    puts "psrr: trims GT $gain, OT $offset, RT $ratio"
} elseif {[llength $argv] != 0} {
    error "psrr: give no trim codes or three, as gain, offset and ratio"
}
set curves {}
set rejections [dict create 3k4 {} 1m {}]

# Levels of the sweep
# Half scale (chord 6 step 15) carries the specification's rows and the datasheet's curves.
# Code zero and full scale bound the rejection, which falls with the level where the ripple
# moves the gain.
set levels {half {6 15} zero {0 0} full {7 15}}

# Run each level in each sign
foreach {level position} $levels {
    lassign $position chord step
    foreach {label sign} {pos 1 neg 0} {
        set word [alaw::encode $sign $chord $step]
        set name [expr {$level eq "half" ? "psrr_$label" : "psrr_${level}_$label"}]
        lassign [bench::settled_nodeset ${name}_start $word $avdd $temp "" $trims] nodeset settled

        # Inject a unit AC signal on AVDD and read the differential output
        set analysis "ac dec 20 1k 10meg\nlet rejection = -db(v(outp) - v(outn))\n"
        append analysis "meas ac ${name}_3k4_db find rejection at=3.4k\nmeas ac ${name}_1m_db find rejection at=1meg\n"
        if {$level eq "half"} {
            append analysis "wrdata ${name}_curve.txt rejection\n"
        }
        set deck [bench::small_signal_deck "Olidec supply rejection, $level scale, $label sign" $word $avdd $dvdd $nodeset $analysis probe $trims]
        set values [bench::values [bench::run $name $deck 30]]

        # Check that the operating point is the powered-up state
        bench::check_state $name [bench::value $values vod_op] $settled
        foreach frequency {3k4 1m} {
            set rejection [bench::value $values ${name}_${frequency}_db]
            if {$level eq "half"} {
                bench::figure psrr_${frequency}_${label}_db $rejection
            } else {
                bench::figure psrr_${frequency}_${level}_${label}_db $rejection
            }
            dict set rejections $frequency "$level scale, $label sign" $rejection
        }
        if {$level ne "half"} {
            continue
        }

        # Keep the sweep's frequency and rejection columns
        set handle [open [file join $folder ${name}_curve.txt]]
        set lines [split [string trim [read $handle]] \n]
        close $handle
        foreach line $lines {
            if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]] || ![string is double -strict [lindex $line 1]]} {
                error "psrr: the $label sweep wrote an unreadable line: '$line'"
            }
            lappend curves [format "%s,%.9g,%.6f" $label {*}$line]
        }
        file delete [file join $folder ${name}_curve.txt]
    }
}

# Give the least rejection of every level and sign
foreach frequency {3k4 1m} {
    lassign [bench::least [dict get $rejections $frequency]] least where
    puts "psrr: least rejection at $frequency at $where"
    bench::figure psrr_${frequency}_worst_db $least
}

# Write both signs' rejection at half scale for the datasheet's curves
set handle [open [file join $folder psrr.csv] w]
puts $handle "sign,frequency_hz,rejection_db"
puts $handle [join $curves \n]
close $handle
puts "psrr: wrote [llength $curves] points to [file join $folder psrr.csv]"
