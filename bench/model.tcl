# Model agreement bench

source [file join [file dirname [file normalize [info script]]] lib blocks.tcl]

# Trim codes of the comparison
# Every trim is away from zero, so that the model's three trim equations are judged too.
set comparison_trims {gain 11 offset -5 ratio 7}

# Block runs and parameters
set corner [bench::corner]
set folder [bench::setting SIGNOFF_DIR]
set parameter_file [model::write_parameters [file join $folder olidec_model.params] [blocks::parameters $corner]]

# Model at the 32 chord endpoints of both signs
set words [bench::by_level [alaw::endpoints]]
set entries {}
foreach word $words {
    lappend entries [list $word [dict get $comparison_trims gain] [dict get $comparison_trims offset] [dict get $comparison_trims ratio] 5000]
}
puts "model: the model at [llength $words] endpoints"
set program [model::build [file join $folder model]]
set model_readings [model::run $program $parameter_file $entries]

# Transistors at the same endpoints and trims
puts "model: the transistor chain at the same endpoints"
set transistor_readings [bench::sweep model_chain $words [dict get $corner avdd] [dict get $corner temp] $comparison_trims \
    [bench::endpoint_slots $words]]

lassign [model_fit::worst_difference $model_readings $transistor_readings] worst worst_word
foreach word $words {
    puts [format "model: 0x%02X model %+.6f V transistors %+.6f V" $word [dict get $model_readings $word] [dict get $transistor_readings $word]]
}
bench::figure model_error_pct_fs [expr {100.0 * $worst / 1.0}]
bench::figure model_worst_word $worst_word
