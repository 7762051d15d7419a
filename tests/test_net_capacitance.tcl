# Net capacitance cases

source [file join $here .. layout net_capacitance.tcl]

set netlist "C0 collector_n d2 143f\nC1 AVSS collector_n 0.104p\nC2 collector_p d1 5f\nX1 collector_n a b npn\n"
set reversed "C1 AVSS collector_n 0.104p\nC0 collector_n d2 143f\nC2 collector_p d1 5f\n"

case "a net sums its capacitors by neighbour" {
    set sums [dict get [net_capacitance $netlist collector_n] collector_n]
    list [near [expr {[dict get $sums d2] * 1e15}]] [near [expr {[dict get $sums avss] * 1e15}]]
} {143.0000 104.0000}
case "the order of the lines does not change the sums" {
    set sums [dict get [net_capacitance $reversed collector_n] collector_n]
    list [near [expr {[dict get $sums d2] * 1e15}]] [near [expr {[dict get $sums avss] * 1e15}]]
} {143.0000 104.0000}
case "a capacitor on another net is not counted" {
    dict keys [dict get [net_capacitance $netlist collector_p] collector_p]
} d1
case "names match without case" {
    dict keys [dict get [net_capacitance $netlist COLLECTOR_N] collector_n]
} {d2 avss}
case "a garbled value fails" {net_capacitance "C0 collector_n d2 big\n" collector_n} {error: *no capacitance*}
case "a net with no capacitor fails the report" {
    set path [file join [pwd] build net_capacitance_case.spice]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle $netlist
    close $handle
    net_capacitance_report $path {collector_n nowhere}
} {error: *no capacitor on nowhere*}
