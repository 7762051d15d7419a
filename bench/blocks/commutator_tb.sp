* Sign commutator block bench

* The sign line comes through a level shifter on AVDD, and the cascode drains are stand-ins
* that carry full scale. The sign turns positive at 100 ns and negative at 500 ns.

* Figures and targets
* r_on_*_ohm: on-resistance of each switch at full scale, at most 2 kOhm, so that the drain
* stands at most 63 mV off the summing node, a third of the quad cascodes' 0.2 V of margin.
* break_ns: time with all four switches off over both sign changes, 0.
* overlap_rise_ns, overlap_fall_ns: time with all four switches on at each sign change, above 0.
* drain_excursion_mv: largest swing of a cascode drain from its settled level during a sign
* change, at most 100 mV, half the quad cascodes' margin.
* bad_states: settled windows in which the pair that should conduct does not, 0.
* failed_measures: measures that found nothing, 0. The other figures are printed only when
* both are 0.

.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../spice/level_shifter.spice
.include ../../spice/commutator.spice
.param vdd=3.3 dvdd=1.2
.param ifull=31.5u

* Supplies
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}

* Sign bit from a standard cell, 200 ps edges through 3 kOhm
VIN drive 0 pulse(0 {dvdd} 100n 200p 200p 400n 1u)
RIN drive IN 3k
XSHIFT DVDD AVDD 0 IN S SB level_shifter

* Cascode drain stand-ins
* CP sinks full scale through an NMOS cascode, CN sources it through a PMOS cascode.
VGN gate_n 0 2.0
XMCASN CP gate_n source_n 0 sg13_hv_nmos w=40u l=0.5u ng=4 $ the quad's collector cascode
ISINK source_n 0 {ifull}
RSINK source_n 0 1G
VGP gate_p 0 1.2
XMCASP CN gate_p source_p AVDD sg13_hv_pmos w=40u l=1u ng=4 $ the quad's return cascode
ISOURCE AVDD source_p {ifull}
RSOURCE AVDD source_p 1G

* Summing nodes as ammeters
VSP SP 0 1.65
VSN SN 0 1.65

XDUT AVDD 0 CP CN SP SN S SB commutator

* Defined start, sign negative
.ic v(xshift.latch_a)={vdd} v(xshift.latch_b)=0

.option method=gear reltol=1e-4
.control
set num_threads=1
echo "commutator_tb: transient"
tran 20p 1000n uic

* Count a pair as off when its gate is within 0.6 V of the summing nodes,
* and as on when its gate lies below 0.5 V.
let off_straight = v(xdut.gate_straight) gt 1.05
let off_cross = v(xdut.gate_cross) gt 1.05
let all_off = off_straight * off_cross
let on_straight = v(xdut.gate_straight) lt 0.5
let on_cross = v(xdut.gate_cross) lt 0.5
let all_on = on_straight * on_cross

* Preset each measure, since a failed one keeps the value it held.
let missing = -1e30
foreach name cp_negative cn_negative cp_positive cn_positive cp_max_rise cp_min_rise cn_max_rise cn_min_rise cp_max_fall cp_min_fall cn_max_fall cn_min_fall break_rise break_fall overlap_rise overlap_fall straight_negative cross_negative straight_positive cross_positive
  let $name = missing
end

* Settled levels and switch states
meas tran cp_negative avg v(cp) from=80n to=95n
meas tran cn_negative avg v(cn) from=80n to=95n
meas tran cp_positive avg v(cp) from=450n to=495n
meas tran cn_positive avg v(cn) from=450n to=495n
meas tran straight_negative max on_straight from=80n to=95n
meas tran cross_negative min on_cross from=80n to=95n
meas tran straight_positive min on_straight from=450n to=495n
meas tran cross_positive max on_cross from=450n to=495n

* Drain excursions at each sign change
meas tran cp_max_rise max v(cp) from=95n to=200n
meas tran cp_min_rise min v(cp) from=95n to=200n
meas tran cn_max_rise max v(cn) from=95n to=200n
meas tran cn_min_rise min v(cn) from=95n to=200n
meas tran cp_max_fall max v(cp) from=495n to=600n
meas tran cp_min_fall min v(cp) from=495n to=600n
meas tran cn_max_fall max v(cn) from=495n to=600n
meas tran cn_min_fall min v(cn) from=495n to=600n

* Break and overlap at each sign change
meas tran break_rise integ all_off from=95n to=200n
meas tran break_fall integ all_off from=495n to=600n
meas tran overlap_rise integ all_on from=95n to=200n
meas tran overlap_fall integ all_on from=495n to=600n

* Check the measures and the states
let failed_measures = 0
foreach name cp_negative cn_negative cp_positive cn_positive cp_max_rise cp_min_rise cn_max_rise cn_min_rise cp_max_fall cp_min_fall cn_max_fall cn_min_fall break_rise break_fall overlap_rise overlap_fall straight_negative cross_negative straight_positive cross_positive
  let failed_measures = failed_measures + ($name eq missing)
end
let bad_states = 0
if failed_measures = 0
  let bad_states = (straight_negative ne 0) + (cross_negative ne 1) + (straight_positive ne 1) + (cross_positive ne 0)
end

* Figures
print failed_measures bad_states
if (failed_measures = 0) & (bad_states = 0)
  let r_on_cp_ohm = (1.65 - cp_positive)/31.5e-6
  let r_on_cn_ohm = (cn_positive - 1.65)/31.5e-6
  let r_on_cp_cross_ohm = (1.65 - cp_negative)/31.5e-6
  let r_on_cn_cross_ohm = (cn_negative - 1.65)/31.5e-6
  let break_ns = (break_rise + break_fall)*1e9
  let overlap_rise_ns = overlap_rise*1e9
  let overlap_fall_ns = overlap_fall*1e9
  let excursion = vector(8)
  let excursion[0] = abs(cp_max_rise - cp_negative)
  let excursion[1] = abs(cp_min_rise - cp_negative)
  let excursion[2] = abs(cn_max_rise - cn_negative)
  let excursion[3] = abs(cn_min_rise - cn_negative)
  let excursion[4] = abs(cp_max_fall - cp_positive)
  let excursion[5] = abs(cp_min_fall - cp_positive)
  let excursion[6] = abs(cn_max_fall - cn_positive)
  let excursion[7] = abs(cn_min_fall - cn_positive)
  let drain_excursion_mv = 1e3*vecmax(excursion)
  print r_on_cp_ohm r_on_cn_ohm r_on_cp_cross_ohm r_on_cn_cross_ohm
  print break_ns overlap_rise_ns overlap_fall_ns drain_excursion_mv
else
  echo "commutator_tb: a measure found nothing or a pair did not conduct, no figures"
end
.endc
.end
