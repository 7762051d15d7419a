* I/V converter settling

* The signal currents step from 0 to +63 uA at 1 us, reverse at 6 us and come back at 11 us,
* with 10 ns edges, into the shared summing-node and output loads.

* Figures and targets
* settle_step_us, settle_fall_us, settle_rise_us: from each step until the output stays within
* 5 mV of its final level, at most 2.5 us, half the settle row, which leaves the other half to
* the quad and the commutator.
* vsum_peak_mv: largest difference of the summing nodes.
* node_excursion_mv: largest move of either summing node from its level before the step, at
* most 100 mV, half the quad cascodes' 0.2 V of margin, since the commutator passes it to
* their drains.
* vod_final_rise_v, vod_final_fall_v: the settled output at +63 and -63 uA.
* bad_states: the operating point before the step with its output common mode more than 50 mV
* from 1.65 V, or a settled output more than 5% from 63 uA times 15.625 kOhm, 0. The other
* figures are printed only when it and failed_measures are 0.

.param vdd=3.3
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../spice/iv_converter.spice

* Supply
VAVDD AVDD 0 {vdd}

* Reference current
* The macro makes IREF as a bandgap voltage across an rppd, so every current of the chain
* follows 1/R. The bench's currents are copies of the same reference, so that a resistor
* corner moves the block's resistor drops as it does in the macro.
VBANDGAP bandgap 0 1.2
XRREF bandgap reference_sense 0 rppd w=1u l=466.8u b=0 $ 10 uA at 1.2 V, the fixture's reference resistor
VREFSENSE reference_sense 0 0

* Bias and common-mode references
FBIAS AVDD IBIAS VREFSENSE 1
RBIAS AVDD IBIAS 1G
VOCMSRC ocm_source 0 1.65
ROCM ocm_source VOCM 1k

* Signal currents
* VSHAPE gives the waveform in units of 31.5 uA, which the reference scales.
VSHAPE shape 0 pwl(0 0 1u 0 1.01u 1 6u 1 6.01u -1 11u -1 11.01u 1)
BINP 0 INP i = 3.15*v(shape)*i(VREFSENSE)
BINN 0 INN i = -3.15*v(shape)*i(VREFSENSE)
.include ../summing_load.inc

* Offset trim lines, code 0
VOT0 OT0 0 0
VOT0B OT0B 0 {vdd}
VOT1 OT1 0 0
VOT1B OT1B 0 {vdd}
VOT2 OT2 0 0
VOT2B OT2B 0 {vdd}
VOT3 OT3 0 0
VOT3B OT3B 0 {vdd}
VOT4 OT4 0 0
VOT4B OT4B 0 {vdd}

.include ../load.inc

* Power-down lines, awake
VEARLY EARLY 0 0
VEARLYB EARLYB 0 {vdd}

XDUT AVDD 0 INP INN OUTP OUTN VOCM IBIAS OT0 OT0B OT1 OT1B OT2 OT2B OT3 OT3B OT4 OT4B EARLY EARLYB
+ iv_converter

* Starting guess of the settled converter
.include ../iv_nodeset.inc

.control
set num_threads=1
* Keep the configuration's reltol. At 1e-4 the operating point at slow_cold converges only
* through the transient fallback.
option method=gear
save OUTP OUTN INP INN
echo "iv_settle_tb: transient to 16 us"
tran 2n 16u 0 5n
let vod = v(OUTP) - v(OUTN)
let vsum = v(INP) - v(INN)
let vocm_start = (v(OUTP)[0] + v(OUTN)[0])/2

* Take each final value near the end of its segment.
* Preset each measure, since a failed one keeps the value it held.
let missing = -1e30
let final_rise = missing
let final_fall = missing
let final_back = missing
meas tran final_rise find vod at=5.95u
meas tran final_fall find vod at=10.95u
meas tran final_back find vod at=15.95u
let failed_measures = (final_rise eq missing) + (final_fall eq missing) + (final_back eq missing)

* Check the states
let ideal = 63e-6*15625
let bad_states = abs(vocm_start - 1.65) gt 0.05
if failed_measures = 0
  let bad_states = bad_states + (abs(final_rise/ideal - 1) gt 0.05) + (abs(final_fall/ideal + 1) gt 0.05)
  let bad_states = bad_states + (abs(final_back/ideal - 1) gt 0.05)
end

* Find the last time outside the 5 mV band in each segment.
let out_rise = (abs(vod - final_rise) gt 5e-3) * (time gt 1e-6) * (time lt 6e-6)
let out_fall = (abs(vod - final_fall) gt 5e-3) * (time gt 6e-6) * (time lt 11e-6)
let out_back = (abs(vod - final_back) gt 5e-3) * (time gt 11e-6) * (time lt 16e-6)

* Figures
print failed_measures bad_states
if (failed_measures = 0) & (bad_states = 0)
  let settle_step_us = (vecmax(out_rise * time) - 1u) / 1u
  let settle_fall_us = (vecmax(out_fall * time) - 6u) / 1u
  let settle_rise_us = (vecmax(out_back * time) - 11u) / 1u
  let vsum_peak_mv = 1000 * vecmax(abs(vsum))
  let excursion_p = vecmax(abs(v(INP) - v(INP)[0]))
  let excursion_n = vecmax(abs(v(INN) - v(INN)[0]))
  let node_excursion_mv = 1000 * (excursion_p + excursion_n + abs(excursion_p - excursion_n))/2
  let vod_final_rise_v = final_rise
  let vod_final_fall_v = final_fall
  print settle_step_us settle_fall_us settle_rise_us vsum_peak_mv node_excursion_mv
  print vod_final_rise_v vod_final_fall_v
else
  echo "iv_settle_tb: a measure found nothing or the converter left its intended state, no figures"
end
.endc
.end
