# Level sweep cases

source [file join $here .. scripts level_sweep.tcl]

case "gain tracking limits are 0.3 dB to -40 dBm0, 0.6 dB to -50 and 1.6 dB below" {
    list [level_sweep::gain_limit 3] [level_sweep::gain_limit -40] [level_sweep::gain_limit -45] [level_sweep::gain_limit -55]
} {0.3 0.3 0.6 1.6}
case "S/D limits are 35 dB to -30 dBm0, 29 dB at -40, 24 dB at -45 and none below" {
    list [level_sweep::distortion_limit 0] [near [level_sweep::distortion_limit -35] 1] \
        [near [level_sweep::distortion_limit -40] 1] [near [level_sweep::distortion_limit -45] 1] [level_sweep::distortion_limit -50]
} {35.0 32.0 29.0 24.0 {}}
case "gains are referred to -10 dBm0, whatever the row order" {
    set rows {{0 0.10 0.0 40.0 39.0} {-10 0.05 0.0 38.0 38.0} {-20 -0.20 0.0 37.0 37.0}}
    set forward [lmap row [level_sweep::judge $rows] {near [lindex $row 1] 2}]
    set backward [lmap row [level_sweep::judge [lreverse $rows]] {near [lindex $row 1] 2}]
    list $forward $backward
} {{0.05 0.00 -0.25} {-0.25 0.00 0.05}}
case "a gain 0.4 dB off at -20 dBm0 is missed, and 0.2 dB is met" {
    lmap row [level_sweep::judge {{-10 0.0 0.0 38.0 38.0} {-20 0.4 0.0 37.0 37.0} {-30 0.2 0.0 36.0 36.0}}] {lindex $row end}
} {met missed met}
case "an S/D of 34 dB at -20 dBm0 is missed" {
    lindex [level_sweep::judge {{-10 0.0 0.0 38.0 38.0} {-20 0.0 0.0 34.0 38.0}}] 1 end
} missed
case "rows without -10 dBm0 fail" {level_sweep::judge {{0 0.1 0.0 40.0 40.0}}} {error: *no row at -10 dBm0}
case "a missing parameter file fails" {level_sweep::main [list [file join $here cases model none.params]]} {error: *no parameter file*}
