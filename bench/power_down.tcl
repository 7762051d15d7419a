# Power-down bench

source [file join [file dirname [file normalize [info script]]] lib bench.tcl]

set corner [bench::corner]
set avdd [dict get $corner avdd]
set dvdd [dict get $corner dvdd]
set temp [dict get $corner temp]

# Hold the largest positive word through a whole power-down cycle
# AVDD ramps up over 5 us while PD is high, so the chain starts from the discharged state that
# a long power-down ends in, since no node but the supplies' was ever charged. An operating
# point cannot stand in for it, because ngspice meets NaN in the HBTs' self-heating at zero
# current. PD falls at 30 us, the chain wakes for 30 us, and PD rises again at 60 us.
set word [alaw::encode 1 7 15]
set release 30e-6
set entry 60e-6
set stop 70e-6
set ramp 5e-6
set edge 200e-12
set pd_source [format "pwl(0 %g %.9g %g %.9g 0 %.9g 0 %.9g %g)" $dvdd $release $dvdd \
    [expr {$release + $edge}] $entry [expr {$entry + $edge}] $dvdd]

# Take the npn13G2 without self-heating, which stalls the transient at their zero current in
# power-down. They dissipate nothing there and under 4 uA at about 1 V after it.
set deck "* Olidec power-down cycle\n[bench::preamble {} [bench::without_self_heating]]\n"
append deck [bench::fixture $avdd $dvdd "pwl(0 0 [format %.9g $ramp] $avdd)" $pd_source]
append deck [bench::static_lines $word]

# Run the transient from the control block, saving only what the measures read
# This bench keeps the default solver, since with KLU its transient stalled at tt at the
# default step and at the tighter tolerance alike.
append deck ".option method = gear\n"
append deck ".control\nset num_threads=1\noption temp=$temp\n"
append deck [bench::save_line [concat v(outp) v(outn) i(vavdd) i(virefpin) [bench::hbt_nets]]]

# Take a largest step of 20 ns, since at 100 ns the transient often stalls in the quad's pair
# while its collectors and tail float at almost no current before LATE falls.
append deck "tran 10n [format %.9g $stop] 0 20n uic\n"
append deck [bench::vce_measures $ramp $stop]
append deck [bench::vbe_measures $ramp $stop]

# Take the macro's own AVDD current in power-down, without the IREF pin
append deck "let supply = -i(vavdd) - i(virefpin)\n"
append deck "meas tran supply_pd avg supply from = [format %.9g [expr {$release - 2e-6}]] to = [format %.9g $release]\n"

# Time from PD falling until the output stays within 0.5% of full scale of its woken level
append deck "let vod = v(outp) - v(outn)\nlet vod_size = abs(vod)\n"
append deck "meas tran vod_pd_max max vod_size from = [format %.9g $ramp] to = [format %.9g $release]\n"
append deck "meas tran vod_entry_max max vod_size from = [format %.9g [expr {$entry + 2e-6}]] to = [format %.9g $stop]\n"
append deck "meas tran woken avg vod from = [format %.9g [expr {$entry - 2e-6}]] to = [format %.9g $entry]\n"
append deck "meas tran woken_early avg vod from = [format %.9g [expr {$entry - 6e-6}]] to = [format %.9g [expr {$entry - 4e-6}]]\n"
append deck "let band = abs(vod - woken)\n"
append deck "meas tran leave when band = 5m fall = last from = [format %.9g $release] to = [format %.9g $entry]\n"
append deck "let wake_us = (leave - [format %.9g $release]) * 1e6\nprint wake_us\n.endc\n.end\n"

# Run it and give the figures
puts "power_down: word 0x[format %02X $word] through power-down, wake-up and power-down again at [dict get $corner name]"
set values [bench::values [bench::run power_down $deck 30]]
set woken [bench::value $values woken]
set drift [expr {abs($woken - [bench::value $values woken_early])}]
puts [format "power_down: woken level %.4f mV against %.4f mV ideal, %.4f mV drift over its last 6 us" \
    [expr {$woken * 1000}] [expr {[alaw::volts $word] * 1000}] [expr {$drift * 1000}]]

# Refuse a wake-up time taken against a level that still moves
if {$drift > 0.5e-3} {
    error "power_down: the woken level still moves by [format %.3f [expr {$drift * 1000}]] mV, no wake-up time"
}
bench::figure pd_current_ua [expr {[bench::value $values supply_pd] * 1e6}]
bench::figure pd_output_max_mv [expr {[bench::value $values vod_pd_max] * 1000}]
bench::figure pd_entry_output_max_mv [expr {[bench::value $values vod_entry_max] * 1000}]
bench::figure wake_time_us [bench::value $values wake_us]
bench::figure pd_vce_max_v [bench::vce_max $values]
bench::figure pd_vbe_min_v [bench::vbe_min $values]
