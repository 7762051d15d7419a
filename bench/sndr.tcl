# Model SNDR bench

source [file join [file dirname [file normalize [info script]]] lib blocks.tcl]
source [file join $bench::root scripts sndr.tcl]

# Test signal
# A 1 kHz sine at -6 dBFS of the 1.0 V peak full scale, 64 samples at 8 kHz. The phase of
# 0.3 rad keeps every sample off the zero crossings, where the encoder's choice is a tie.
set frequency 1000.0
set rate 8000.0
set amplitude [expr {10 ** (-6.0 / 20)}]
set count 64
set phase 0.3

# Block runs and parameters
set corner [bench::corner]
set folder [bench::setting SIGNOFF_DIR]
set parameter_file [model::write_parameters [file join $folder olidec_model.params] [blocks::parameters $corner]]

# Encode the sine with an ideal A-law encoder
set pi [expr {acos(-1)}]
set words {}
set ideal {}
for {set i 0} {$i < $count} {incr i} {
    set volts [expr {$amplitude * sin(2 * $pi * $frequency * $i / $rate + $phase)}]
    set word [alaw::nearest_word $volts]
    lappend words $word
    lappend ideal [alaw::volts $word]
}

# Play the words through the model, one sample period each
puts "sndr: $count samples through the model"
set entries {}
foreach word $words {
    lappend entries [list $word 0 0 0 [expr {1e9 / $rate}]]
}
set program [model::build [file join $folder model]]
set outputs {}
foreach {word volts} [model::run $program $parameter_file $entries] {
    lappend outputs $volts
}

set ideal_db [sndr::measure $ideal $frequency $rate]
set model_db [sndr::measure $outputs $frequency $rate]
puts [format "sndr: ideal quantizer %.3f dB, model %.3f dB" $ideal_db $model_db]
bench::figure sndr_ideal_db $ideal_db
bench::figure sndr_model_db $model_db
bench::figure sndr_gap_db [expr {$ideal_db - $model_db}]
