* Power control block bench

* Two copies of the block, each behind a level shifter as in the macro. The first runs from a
* steady AVDD and takes one power-down pulse from 2 to 4 us. The second holds PD low while
* its AVDD ramps from 0 to vdd in 5 us, as at power-up.

* Figures and targets
* early_delay_ns: from PD crossing AVDD/2 to EARLY and EARLYB crossing it, both edges, the
* longest, at most 20 ns.
* late_rise_ns: from PD rising to LATE rising and LATEB falling, the longer, at most 300 ns.
* late_delay_us: from PD falling to LATE falling, 2 to 8 us at every corner, near 3 to 4 us at tt.
* early_skew_ns, late_skew_ns: largest time between an output's crossing and its complement's,
* at most 5 ns for EARLY and 50 ns for LATE.
* edge_ns: longest 10 to 90% edge of EARLY and EARLYB into 0.5 pF, at most 50 ns.
* late_edge_min_ns, late_edge_max_ns: shortest and longest 10 to 90% edge of LATE and LATEB into 0.5 pF, 100 to 1000 ns,
* slow so that they release the quad's floating collectors and tail gently.
* crowbar_ua: largest AVDD current of the block while the delay node falls towards the
* Schmitt trigger's threshold, at most 20 uA.
* static_avdd_na: AVDD current of the block with PD low and with PD high, the larger, at most
* 10 nA at tt and 100 nA at fast_hot, so that the macro draws under 1 uA in power-down.
* extra_edges: output crossings of half AVDD beyond one rise and one fall of each output, 0.
* powerup_early_v: EARLY, and AVDD less EARLYB, once the ramping AVDD passes 2 V, the
* larger, at most 0.2 V.
* powerup_late_release_us: from the ramp's start to LATEB less LATE passing half of vdd for
* the last time, at most 12 us, so that the chain's 20 us power-up still settles.
* failed_measures: measures that found nothing, 0. The other figures are printed only when it is 0.

.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../spice/level_shifter.spice
.include ../../spice/power_control.spice
.param vdd=3.3 dvdd=1.2

* Supplies and supply ammeter
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}
VAMP AVDD SUPPLY 0

* Standard cell drive, 200 ps edges through 2 kOhm
VIN drive 0 pulse(0 {dvdd} 2u 200p 200p 2u 100u)
RIN drive IN 2k

* Pulsed copy
XSHIFT DVDD AVDD 0 IN PD PDB level_shifter
XCPD PD 0 cap_cmim w=5.8u l=5.8u $ 50 fF of wire
XCPDB PDB 0 cap_cmim w=5.8u l=5.8u $ 50 fF of wire
XDUT SUPPLY 0 PD PDB EARLY EARLYB LATE LATEB power_control
XCEARLY EARLY 0 cap_cmim w=18.2u l=18.2u $ 0.5 pF of switch gates and wire
XCEARLYB EARLYB 0 cap_cmim w=18.2u l=18.2u $ 0.5 pF of switch gates and wire
XCLATE LATE 0 cap_cmim w=18.2u l=18.2u $ 0.5 pF of switch gates and wire
XCLATEB LATEB 0 cap_cmim w=18.2u l=18.2u $ 0.5 pF of switch gates and wire

* Power-up copy
* DVDD is present and PD is held low while AVDD ramps.
VAVDD_RAMP AVDD_RAMP 0 pwl(0 0 5u {vdd})
VIN_RAMP drive_ramp 0 0
RIN_RAMP drive_ramp IN_RAMP 2k
XSHIFT_RAMP DVDD AVDD_RAMP 0 IN_RAMP PD_RAMP PDB_RAMP level_shifter
XCPD_RAMP PD_RAMP 0 cap_cmim w=5.8u l=5.8u $ 50 fF of wire
XCPDB_RAMP PDB_RAMP 0 cap_cmim w=5.8u l=5.8u $ 50 fF of wire
XDUT_RAMP AVDD_RAMP 0 PD_RAMP PDB_RAMP EARLY_RAMP EARLYB_RAMP LATE_RAMP LATEB_RAMP power_control
XCEARLY_RAMP EARLY_RAMP 0 cap_cmim w=18.2u l=18.2u $ 0.5 pF of switch gates and wire
XCEARLYB_RAMP EARLYB_RAMP 0 cap_cmim w=18.2u l=18.2u $ 0.5 pF of switch gates and wire
XCLATE_RAMP LATE_RAMP 0 cap_cmim w=18.2u l=18.2u $ 0.5 pF of switch gates and wire
XCLATEB_RAMP LATEB_RAMP 0 cap_cmim w=18.2u l=18.2u $ 0.5 pF of switch gates and wire

* Defined start of the pulsed copy, IN low
.ic v(xshift.latch_a)={vdd} v(xshift.latch_b)=0

.option method=gear reltol=1e-4
.control
set num_threads=1
echo "power_control_tb: transient, pulse and power-up"
tran 1n 20u uic
let vdd_value = v(avdd)[1]
let half = vdd_value/2
let low_level = 0.1*vdd_value
let high_level = 0.9*vdd_value

echo "power_control_tb: measures"

* Input edges
* Preset each measure, since a failed one keeps the value it held.
let missing = -1e30
let t_pd_rise = missing
let t_pd_fall = missing
meas tran t_pd_rise when v(pd)=$&half rise=1 td=0.5u
meas tran t_pd_fall when v(pd)=$&half fall=1 td=0.5u
let failed_measures = (t_pd_rise eq missing) + (t_pd_fall eq missing)

* Output edges
* Take each output's crossings of 10, 50 and 90% of AVDD on both edges.
foreach name early earlyb late lateb
  let t_rise_low_$name = missing
  let t_rise_half_$name = missing
  let t_rise_high_$name = missing
  let t_fall_high_$name = missing
  let t_fall_half_$name = missing
  let t_fall_low_$name = missing
  meas tran t_rise_low_$name when v($name)=$&low_level rise=1 td=0.5u
  meas tran t_rise_half_$name when v($name)=$&half rise=1 td=0.5u
  meas tran t_rise_high_$name when v($name)=$&high_level rise=1 td=0.5u
  meas tran t_fall_high_$name when v($name)=$&high_level fall=1 td=0.5u
  meas tran t_fall_half_$name when v($name)=$&half fall=1 td=0.5u
  meas tran t_fall_low_$name when v($name)=$&low_level fall=1 td=0.5u
  let failed_measures = failed_measures + (t_rise_low_$name eq missing) + (t_rise_half_$name eq missing)
  let failed_measures = failed_measures + (t_rise_high_$name eq missing) + (t_fall_high_$name eq missing)
  let failed_measures = failed_measures + (t_fall_half_$name eq missing) + (t_fall_low_$name eq missing)
end

* Count the crossings
* Count every change of each output's side of half AVDD after the start.
let late_start = time gt 0.5u
let sample_count = length(time)
let last_index = sample_count - 1
let before_last = sample_count - 2
let crossings = 0
foreach name early earlyb late lateb
  let side = v($name) gt half
  let change = abs(side[1,$&last_index] - side[0,$&before_last])*late_start[1,$&last_index]
  let crossings = crossings + floor(mean(change)*length(change) + 0.5)
end

* Static current
* The late window starts 12 us after PD falls, when the delay node has fallen below 0.1 V.
let static_low_start = missing
let static_high = missing
let static_low_end = missing
meas tran static_low_start avg i(vamp) from=1.5u to=1.95u
meas tran static_high avg i(vamp) from=3.5u to=3.95u
meas tran static_low_end avg i(vamp) from=16u to=19.9u
let failed_measures = failed_measures + (static_low_start eq missing) + (static_high eq missing)
let failed_measures = failed_measures + (static_low_end eq missing)

* Crowbar current
* Stop when the Schmitt trigger's output has risen by a tenth of AVDD, before the output
* drivers switch.
let crowbar = missing
let t_schmitt = missing
if t_pd_fall ne missing
  let schmitt_level = 0.1*v(avdd)[0]
  meas tran t_schmitt when v(xdut.delay_bar)=$&schmitt_level rise=1 from=$&t_pd_fall
end
if (t_pd_fall ne missing) & (t_schmitt ne missing)
  let crowbar_start = t_pd_fall + 100n
  let crowbar_end = t_schmitt
  meas tran crowbar max i(vamp) from=$&crowbar_start to=$&crowbar_end
end
let failed_measures = failed_measures + (t_schmitt eq missing) + (crowbar eq missing)

* Power-up copy
let t_ramp_2v = missing
let early_ramp_high = missing
let earlyb_ramp_low = missing
let t_release = missing
meas tran t_ramp_2v when v(avdd_ramp)=2 rise=1
let earlyb_ramp_short = v(avdd_ramp) - v(earlyb_ramp)
let late_released = v(lateb_ramp) - v(late_ramp)
if t_ramp_2v ne missing
  meas tran early_ramp_high max v(early_ramp) from=$&t_ramp_2v to=20u
  meas tran earlyb_ramp_low max earlyb_ramp_short from=$&t_ramp_2v to=20u
end
meas tran t_release when late_released=$&half rise=last
let failed_measures = failed_measures + (t_ramp_2v eq missing) + (early_ramp_high eq missing)
let failed_measures = failed_measures + (earlyb_ramp_low eq missing) + (t_release eq missing)

* Hold a release that did not last until the end as no release.
let released_at_end = late_released[$&last_index] gt half

* Figures
print failed_measures
if failed_measures = 0
  let early_delays = vector(4)
  let early_delays[0] = t_rise_half_early - t_pd_rise
  let early_delays[1] = t_fall_half_early - t_pd_fall
  let early_delays[2] = t_fall_half_earlyb - t_pd_rise
  let early_delays[3] = t_rise_half_earlyb - t_pd_fall
  let early_delay_ns = 1e9*vecmax(early_delays)
  let late_rise = t_rise_half_late - t_pd_rise
  let lateb_fall = t_fall_half_lateb - t_pd_rise
  let late_rise_ns = 1e9*(late_rise + lateb_fall + abs(late_rise - lateb_fall))/2
  let late_delay_us = 1e6*(t_fall_half_late - t_pd_fall)
  let skews = vector(2)
  let skews[0] = abs(t_rise_half_early - t_fall_half_earlyb)
  let skews[1] = abs(t_fall_half_early - t_rise_half_earlyb)
  let early_skew_ns = 1e9*vecmax(skews)
  let skews[0] = abs(t_rise_half_late - t_fall_half_lateb)
  let skews[1] = abs(t_fall_half_late - t_rise_half_lateb)
  let late_skew_ns = 1e9*vecmax(skews)
  let edges = vector(4)
  let index = 0
  foreach name early earlyb
    let next = index + 1
    let edges[$&index] = t_rise_high_$name - t_rise_low_$name
    let edges[$&next] = t_fall_low_$name - t_fall_high_$name
    let index = index + 2
  end
  let edge_ns = 1e9*vecmax(edges)
  let index = 0
  foreach name late lateb
    let next = index + 1
    let edges[$&index] = t_rise_high_$name - t_rise_low_$name
    let edges[$&next] = t_fall_low_$name - t_fall_high_$name
    let index = index + 2
  end
  let late_edge_min_ns = 1e9*vecmin(edges)
  let late_edge_max_ns = 1e9*vecmax(edges)
  let crowbar_ua = 1e6*crowbar
  let static_currents = vector(3)
  let static_currents[0] = abs(static_low_start)
  let static_currents[1] = abs(static_high)
  let static_currents[2] = abs(static_low_end)
  let static_avdd_na = 1e9*vecmax(static_currents)
  let extra_edges = crossings - 8
  let powerup_early_v = (early_ramp_high + earlyb_ramp_low + abs(early_ramp_high - earlyb_ramp_low))/2
  let powerup_late_release_us = 1e6*t_release
  if released_at_end = 0
    let powerup_late_release_us = 1e6*time[$&last_index]
  end
  print early_delay_ns late_rise_ns late_delay_us early_skew_ns late_skew_ns edge_ns late_edge_min_ns late_edge_max_ns
  print crowbar_ua static_avdd_na extra_edges
  print powerup_early_v powerup_late_release_us
else
  echo "power_control_tb: a measure found nothing, no figures"
end
.endc
.end
