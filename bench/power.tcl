# Power bench

source [file join [file dirname [file normalize [info script]]] lib bench.tcl]

set corner [bench::corner]
set avdd [dict get $corner avdd]

# Hold chord 6 step 15 after power-up and average the AVDD current
set word [alaw::encode 1 6 15]
set values [bench::stepped power [list $word] $avdd [dict get $corner temp] {} {current {-i(vavdd)}}]
set current [dict get $values current $word]
bench::figure avdd_current_ua [expr {$current * 1e6}]
bench::figure power_mw [expr {$current * $avdd * 1000}]
