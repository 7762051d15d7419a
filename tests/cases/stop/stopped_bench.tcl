# Stopped bench
# Runs the stop test deck through the bench helpers, as a bench that signoff will stop.

source [file join [file dirname [file normalize [info script]]] .. .. .. bench lib bench.tcl]
set handle [open [lindex $argv 0]]
set deck [read $handle]
close $handle
bench::run stop_test $deck 10
