# Minority collector recovery bench

source [file join [file dirname [file normalize [info script]]] lib bench.tcl]
source [file join $bench::root scripts measure.tcl]

set corner [bench::corner]

# Step from chord 2 step 0 to chord 1 step 15 in the negative sign
# Q4 falls from about 0.48 uA to about 7 nA, and the cascode recharges
# collector_n in weak inversion. Each word holds 10 us, so the second
# word's last 0.2 us give its final level.
set words [list [alaw::encode 0 2 0] [alaw::encode 0 1 15]]
set slot 10e-6
set change [expr {20e-6 + $slot}]
set probes {collector_n {v(xdut.xcore.collector_n)}}

# Read the output and the collector at 0.5 us and 1 us after the change
set after {}
foreach {label delay} {half 0.5e-6 one 1.0e-6} {
    set time [format %.9g [expr {$change + $delay}]]
    append after "meas tran vod_$label find vod at=$time\n"
    append after "meas tran collector_n_$label find collector_n at=$time\n"
}
puts [format "recovery: 0x%02X to 0x%02X at %s, %g us slots" {*}$words [dict get $corner name] [expr {$slot * 1e6}]]
set deck [bench::stepped_deck recovery $words [dict get $corner avdd] [dict get $corner temp] {} $probes $after $slot]
set values [bench::values [bench::run recovery $deck 30]]

set last [lindex $words end]
set output_final [bench::value $values vod_$last]
set collector_final [bench::value $values collector_n_$last]
set output_distance [expr {abs([bench::value $values vod_one] - $output_final)}]
set collector_half [expr {[bench::value $values collector_n_half] - $collector_final}]
set collector_one [expr {[bench::value $values collector_n_one] - $collector_final}]
set collector_rise [expr {$collector_final - [bench::value $values collector_n_[lindex $words 0]]}]
set tau [measure::time_constant $collector_half $collector_one 0.5e-6]

bench::figure recovery_output_1us_mv [expr {$output_distance * 1e3}]
bench::figure recovery_collector_n_rise_mv [expr {$collector_rise * 1e3}]
bench::figure recovery_collector_n_1us_mv [expr {abs($collector_one) * 1e3}]
bench::figure recovery_collector_n_tau_us [expr {$tau * 1e6}]
