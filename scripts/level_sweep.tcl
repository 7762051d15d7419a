# Model level sweep

# Usage: tclsh scripts/level_sweep.tcl PARAMETERS [RESULT]
# Plays a 1020 Hz sine sampled at 8 kHz through an ideal A-law encoder and the real-number
# model at levels from +3 to -55 dBm0, by the sinusoidal method of ITU-T Recommendation G.712
# (Transmission performance characteristics of pulse code modulation channels), and gives the
# gain against the gain at -10 dBm0 and the signal to total distortion at each level, for the
# model and for the ideal quantizer. The limits are the ones that the recommendation gives for
# the sinusoidal method, typed in below. The result table, in Markdown, goes to RESULT.

source [file join [file dirname [file normalize [info script]]] model.tcl]
source [file join [file dirname [file normalize [info script]]] sndr.tcl]
source [file join [file dirname [file normalize [info script]]] alaw.tcl]

namespace eval level_sweep {
    variable frequency 1020.0
    variable rate 8000.0
    # 400 samples hold 51 whole periods of 1020 Hz.
    variable count 400
    # A sine of +3.14 dBm0 just reaches the A-law's largest level of 4096 units.
    variable zero_dbm0_volts [expr {4096.0 / 4096 * 10 ** (-3.14 / 20)}]
    variable levels {3 0 -5 -10 -15 -20 -25 -30 -35 -40 -45 -50 -55}
}

# Give the gain tracking limit in dB at a level in dBm0
proc level_sweep::gain_limit {level} {
    if {$level >= -40} {
        return 0.3
    }
    if {$level >= -50} {
        return 0.6
    }
    return 1.6
}

# Give the least signal to total distortion ratio in dB at a level in dBm0
proc level_sweep::distortion_limit {level} {
    if {$level >= -30} {
        return 35.0
    }
    if {$level >= -40} {
        return [expr {35.0 + 0.6 * ($level + 30)}]
    }
    if {$level >= -45} {
        return [expr {29.0 + ($level + 40)}]
    }
    return ""
}

# Encode one level's sine and give {words ideal_volts amplitude}
proc level_sweep::encode {level} {
    variable frequency
    variable rate
    variable count
    variable zero_dbm0_volts
    set amplitude [expr {$zero_dbm0_volts * 10 ** ($level / 20.0)}]
    set pi [expr {acos(-1)}]
    set words {}
    set ideal {}
    for {set i 0} {$i < $count} {incr i} {
        set word [alaw::nearest_word [expr {$amplitude * sin(2 * $pi * $frequency * $i / $rate + 0.3)}]]
        lappend words $word
        lappend ideal [alaw::volts $word]
    }
    return [list $words $ideal $amplitude]
}

# Run the sweep and give one row a level: {level gain_model gain_ideal sd_model sd_ideal}
proc level_sweep::run {program parameters} {
    variable frequency
    variable rate
    variable levels
    set rows {}
    foreach level $levels {
        puts "level_sweep: $level dBm0"
        flush stdout
        lassign [encode $level] words ideal amplitude
        set entries {}
        foreach word $words {
            lappend entries [list $word 0 0 0 [expr {1e9 / $rate}]]
        }
        set outputs {}
        foreach {word volts} [model::run $program $parameters $entries] {
            lappend outputs $volts
        }
        lassign [sndr::fit $outputs $frequency $rate] model_amplitude model_sd
        lassign [sndr::fit $ideal $frequency $rate] ideal_amplitude ideal_sd
        lappend rows [list $level [expr {20 * log10($model_amplitude / $amplitude)}] \
            [expr {20 * log10($ideal_amplitude / $amplitude)}] $model_sd $ideal_sd]
    }
    return $rows
}

# Refer the gains to -10 dBm0 and judge every row
proc level_sweep::judge {rows} {
    set reference {}
    foreach row $rows {
        if {[lindex $row 0] == -10} {
            set reference $row
        }
    }
    if {$reference eq ""} {
        error "level_sweep: no row at -10 dBm0"
    }
    set judged {}
    foreach row $rows {
        lassign $row level gain_model gain_ideal sd_model sd_ideal
        set tracking_model [expr {$gain_model - [lindex $reference 1]}]
        set tracking_ideal [expr {$gain_ideal - [lindex $reference 2]}]
        set gain_bound [gain_limit $level]
        set sd_bound [distortion_limit $level]
        set verdict met
        if {abs($tracking_model) > $gain_bound || ($sd_bound ne "" && $sd_model < $sd_bound)} {
            set verdict missed
        }
        lappend judged [list $level $tracking_model $tracking_ideal $gain_bound $sd_model $sd_ideal $sd_bound $verdict]
    }
    return $judged
}

# Write the judged rows as a Markdown table
proc level_sweep::table {judged} {
    set lines [list "| Level (dBm0) | Gain tracking, model (dB) | Gain tracking, ideal (dB) | Limit (dB) | S/D, model (dB) | S/D, ideal (dB) | Least S/D (dB) | Verdict |" \
        "|---|---|---|---|---|---|---|---|"]
    foreach row $judged {
        lassign $row level tracking_model tracking_ideal gain_bound sd_model sd_ideal sd_bound verdict
        set least [expr {$sd_bound eq "" ? "none" : [format %.1f $sd_bound]}]
        lappend lines [format "| %+d | %+.3f | %+.3f | ±%.1f | %.2f | %.2f | %s | %s |" \
            $level $tracking_model $tracking_ideal $gain_bound $sd_model $sd_ideal $least $verdict]
    }
    return [join $lines \n]
}

proc level_sweep::main {arguments} {
    variable levels
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        error "usage: tclsh scripts/level_sweep.tcl PARAMETERS ?RESULT?"
    }
    lassign $arguments parameters result
    if {![file isfile $parameters]} {
        error "level_sweep: no parameter file $parameters"
    }
    set folder [file normalize [file join [file dirname [info script]] .. build level_sweep]]
    set program [model::build $folder]
    set text [table [judge [run $program [file normalize $parameters]]]]
    puts $text
    if {$result ne ""} {
        set handle [open $result w]
        puts $handle "# Level sweep of the model\n"
        puts $handle "Written by scripts/level_sweep.tcl (`make level_sweep`) from the model's parameters in $parameters. A 1020 Hz sine sampled at 8 kHz, 400 samples a level, goes through an ideal A-law encoder and the real-number model. Gain tracking is the fitted sine's gain against its gain at -10 dBm0, and S/D is the signal to total distortion ratio of the fit, by the sinusoidal method of ITU-T Recommendation G.712 (Transmission performance characteristics of pulse code modulation channels), whose limits for that method stand beside them. The ideal columns are the A-law quantizer alone.\n"
        puts $handle $text
        close $handle
        puts "level_sweep: wrote $result"
    }
}

if {[info exists argv0] && [file tail $argv0] eq "level_sweep.tcl"} {
    if {[catch {level_sweep::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
