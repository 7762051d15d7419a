# Switching supply bench

source [file join [file dirname [file normalize [info script]]] lib bench.tcl]
source [file join [file dirname [file normalize [info script]]] .. scripts supply_noise.tcl]

set corner [bench::corner]
set avdd [dict get $corner avdd]
set dvdd [dict get $corner dvdd]
set temp [dict get $corner temp]

# Disturbance of a DSP on the shared supply
# AVDD steps to a new level at every edge of a 100 MHz clock, uniform within 50 mV of the corner's
# supply, behind the fixture's 0.5 Ohm supply resistance.
set disturbance_seed 16001
set amplitude 0.05
set interval 5e-9
set edge 0.5e-9

# Play chord 6 step 15 and chord 0 step 0 in both signs, twice
# The register resets to 0xD5, which ends the sequence, so each word follows the same word on
# the quiet and the noisy supply, and any settling left at the end of a slot cancels.
set words [list [alaw::encode 1 6 15] [alaw::encode 0 6 15] [alaw::encode 0 0 0] [alaw::encode 1 0 0]]
set sequence [concat $words $words]
set slot_clocks 3
set start 20e-6
set period 488.28125e-9
set window 0.5e-6

# Switch the disturbance on for the noisy words alone
# Each of its steps costs the transient several time points, so it stays off over the power-up.
set on [expr {$start + [llength $words] * $slot_clocks * $period}]
set stop [bench::load_time [llength $sequence] $slot_clocks $start]
set count [expr {int(ceil(($stop - $on) / $interval))}]
set points [concat 0 0 5e-6 $avdd [supply_noise::disturbance $disturbance_seed $on $count $interval $edge $avdd $amplitude]]

# Write the source eight points a line
set lines {}
for {set i 0} {$i < [llength $points]} {incr i 16} {
    lappend lines [join [lmap {time level} [lrange $points $i [expr {$i + 15}]] {format "%s %.9g" $time $level}] " "]
}
set supply "pwl([join $lines "\n+ "])"
puts [format "supply_noise: seed %d, %d levels within %.0f mV of %.2f V every %.0f ns from %.4f us" \
    $disturbance_seed $count [expr {$amplitude * 1000}] $avdd [expr {$interval * 1e9}] [expr {$on * 1e6}]]

# Build the deck
set deck "* Olidec switching supply\n[bench::preamble]\n"
append deck [bench::fixture $avdd $dvdd $supply]
append deck [bench::register $sequence $slot_clocks $start $dvdd]

# Run the transient from the control block, saving only what the measures read
append deck ".option method = gear klu\n"
append deck ".control\nset num_threads=1\noption temp=$temp\n"
append deck [bench::save_line {v(outp) v(outn) v(avdd)}]
append deck "tran 50n [format %.9g $stop] 0 100n uic\nlet vod = v(outp) - v(outn)\n"

# Average each slot's end, quiet then noisy
set slot 0
foreach word $sequence {
    set label [expr {$slot < [llength $words] ? "quiet" : "noisy"}]
    set until [expr {[bench::load_time [expr {$slot + 1}] $slot_clocks $start] - 20e-9}]
    set from [expr {$until - $window}]
    append deck [format "meas tran %s_%d avg vod from = %.9g to = %.9g\n" $label $word $from $until]
    append deck [format "meas tran %s_avdd_%d avg v(avdd) from = %.9g to = %.9g\n" $label $word $from $until]
    incr slot
}

# Take the supply pin's span on the quiet and the noisy slots
foreach {label from until} [list quiet $start $on noisy $on $stop] {
    append deck [format "meas tran %s_avdd_max max v(avdd) from = %.9g to = %.9g\n" $label $from $until]
    append deck [format "meas tran %s_avdd_min min v(avdd) from = %.9g to = %.9g\n" $label $from $until]
}
append deck ".endc\n.end\n"

# Run it and read both supplies
puts "supply_noise: [llength $words] words quiet, then noisy, [format %.3f [expr {$slot_clocks * $period * 1e6}]] us slots at [dict get $corner name]"
set values [bench::values [bench::run supply_noise $deck 30]]

# Check that the disturbance reached the macro on the noisy slots alone
set spans [lmap label {quiet noisy} {expr {[bench::value $values ${label}_avdd_max] - [bench::value $values ${label}_avdd_min]}}]
supply_noise::check_spans {*}$spans $amplitude
puts [format "supply_noise: AVDD pin spans %.3f mV on the quiet slots and %.3f mV on the noisy slots" \
    [expr {[lindex $spans 0] * 1000}] [expr {[lindex $spans 1] * 1000}]]

# Read each word on both supplies
set quiet {}
set noisy {}
set ideal {}
foreach word $words {
    dict set quiet $word [bench::value $values quiet_$word]
    dict set noisy $word [bench::value $values noisy_$word]
    dict set ideal $word [alaw::volts $word]
    set ratio [supply_noise::shift_ratio [dict get $quiet $word] [dict get $noisy $word] [dict get $ideal $word]]
    puts [format "supply_noise: word 0x%02X ideal %9.3f mV quiet %9.4f mV noisy %9.4f mV shift %8.4f mV ratio %.4f, AVDD %.4f V quiet %.4f V noisy" \
        $word [expr {[dict get $ideal $word] * 1000}] [expr {[dict get $quiet $word] * 1000}] [expr {[dict get $noisy $word] * 1000}] \
        [expr {([dict get $noisy $word] - [dict get $quiet $word]) * 1000}] $ratio \
        [bench::value $values quiet_avdd_$word] [bench::value $values noisy_avdd_$word]]
}

# Give the worst word's share of its limit
lassign [supply_noise::worst $quiet $noisy $ideal] ratio word shift
puts [format "supply_noise: worst word 0x%02X, shift %.4f mV" $word [expr {$shift * 1000}]]
bench::figure supply_noise_ratio $ratio
bench::figure supply_noise_shift_max_mv [expr {abs($shift) * 1000}]
