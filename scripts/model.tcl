# Model runs

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable names {
        tail_k1 tail_k2 tail_k4 tail_k8 tail_k16 tail_k32 tail_k64 gain_step x_gain x_offset
        area_ratio ratio_unit transimpedance output_offset offset_step time_constant slew_rate common_mode
        tail_kh subtract wake_delay
    }
}

# Compile the register and the model with their driver into a folder, and give the program
proc model::build {folder} {
    variable root
    file mkdir $folder
    set program [file join $folder model.vvp]
    set sources [list [file join $root rtl olidec_reg.sv] [file join $root model olidec_model.sv] [file join $root model model_tb.sv]]
    if {[catch {exec iverilog -g2012 -Wall -o $program {*}$sources 2>@1} message]} {
        error "model: iverilog failed: $message"
    }
    return $program
}

# Write a parameter file from a dict of name and value, which must hold every parameter
proc model::write_parameters {path parameters} {
    variable names
    set handle [open $path w]
    foreach name $names {
        if {![dict exists $parameters $name]} {
            close $handle
            error "model: no value for parameter $name"
        }
        set value [dict get $parameters $name]
        if {![string is double -strict $value]} {
            close $handle
            error "model: parameter $name is '$value', not a number"
        }
        puts $handle [format "%s %.12g" $name $value]
    }
    close $handle
    return $path
}

# Play words through the model and give the settled outputs as a list of word and volts
# Each entry is {word gain offset ratio hold_ns}.
# The word list is written beside the program.
proc model::run {program parameters entries} {
    set list [file join [file dirname $program] model_words.txt]
    set lines {}
    foreach entry $entries {
        if {[llength $entry] != 5} {
            error "model: '$entry' is not word, gain, offset, ratio and hold"
        }
        foreach value [lrange $entry 0 3] {
            if {![string is integer -strict $value]} {
                error "model: '$entry' holds a code that is not an integer"
            }
        }
        lassign $entry word gain offset ratio hold
        if {![string is double -strict $hold] || $hold <= 0} {
            error "model: '$entry' holds no positive hold time"
        }
        lappend lines [format "%d %d %d %d %.6g" $word $gain $offset $ratio $hold]
    }
    set handle [open $list w]
    puts $handle [join $lines \n]
    close $handle
    if {[catch {exec vvp -n $program +params=$parameters +words=$list 2>@1} output]} {
        error "model: the model run failed: $output"
    }
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^word (\d+) vod (\S+)$} $line -> word volts]} {
            lappend result $word $volts
        } elseif {[regexp -nocase {error|fatal} $line]} {
            error "model: $line"
        }
    }
    if {[llength $result] != 2 * [llength $entries]} {
        error "model: the model gave [expr {[llength $result] / 2}] readings for [llength $entries] words"
    }
    return $result
}
