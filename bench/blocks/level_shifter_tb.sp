* Level shifter block bench

* Three shifters take the same input. The first has its AVDD pin at AVDD and drives the
* sign lines' load. The other two run from the chord switch rail at the ends of its range,
* 1.3 and 1.65 V, and drive the gates of the two k = 64 chord switches on a line.

* Figures and targets, for each shifter (suffix avdd, rail_low, rail_high)
* delay_*_ns: from IN crossing DVDD/2 to OUT and OUTB crossing half their supply, rising and
* falling, at most 20 ns, under half a percent of the 5 us settle row.
* out_high_*, out_low_*: OUT while high and low, within 1% of its supply and of AVSS.
* static_na_*: current from the AVDD pin and the DVDD pin with IN high and with IN low, the
* larger, at most 100 nA, so that the 30 shifters of the macro draw under 3 uA.
* failed_measures: measures that found nothing, 0. The other figures are printed only when it is 0.

.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../spice/level_shifter.spice
.param vdd=3.3 dvdd=1.2
.param rail_low=1.3 rail_high=1.65

* Supplies and supply ammeters
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}
VRAIL_LOW RAIL_LOW 0 {rail_low}
VRAIL_HIGH RAIL_HIGH 0 {rail_high}
VAMPA_AVDD AVDD SUPPLY_AVDD 0
VAMPA_RAIL_LOW RAIL_LOW SUPPLY_RAIL_LOW 0
VAMPA_RAIL_HIGH RAIL_HIGH SUPPLY_RAIL_HIGH 0
VAMPD_AVDD DVDD DIGITAL_AVDD 0
VAMPD_RAIL_LOW DVDD DIGITAL_RAIL_LOW 0
VAMPD_RAIL_HIGH DVDD DIGITAL_RAIL_HIGH 0

* Standard cell drive, 200 ps edges through 3 kOhm
VIN drive 0 pulse(0 {dvdd} 100n 200p 200p 400n 1u)
RIN drive IN 3k

XAVDD DIGITAL_AVDD SUPPLY_AVDD 0 IN OUT_AVDD OUTB_AVDD level_shifter
XRAIL_LOW DIGITAL_RAIL_LOW SUPPLY_RAIL_LOW 0 IN OUT_RAIL_LOW OUTB_RAIL_LOW level_shifter
XRAIL_HIGH DIGITAL_RAIL_HIGH SUPPLY_RAIL_HIGH 0 IN OUT_RAIL_HIGH OUTB_RAIL_HIGH level_shifter

* Sign line load
* Wire and a driver gate on each output.
XCOUT OUT_AVDD 0 cap_cmim w=5.8u l=5.8u $ 50 fF of wire
XCOUTB OUTB_AVDD 0 cap_cmim w=5.8u l=5.8u $ 50 fF of wire
XMLP load_out OUT_AVDD AVDD AVDD sg13_hv_pmos w=2u l=0.45u $ driver gate
XMLN load_out OUT_AVDD 0 0 sg13_hv_nmos w=2u l=0.45u $ driver gate
XMLBP load_outb OUTB_AVDD AVDD AVDD sg13_hv_pmos w=2u l=0.45u $ driver gate
XMLBN load_outb OUTB_AVDD 0 0 sg13_hv_nmos w=2u l=0.45u $ driver gate

* Chord line loads
* Each output drives the selecting or the dumping switches of the tail and the return
* branch of k = 64, with their channels near the steer level.
VSTEER STEER 0 0.6
XCOUTLOW OUT_RAIL_LOW 0 cap_cmim w=5.8u l=5.8u $ 50 fF of wire
XCOUTBLOW OUTB_RAIL_LOW 0 cap_cmim w=5.8u l=5.8u $ 50 fF of wire
XMSWLOW STEER OUT_RAIL_LOW STEER 0 sg13_hv_nmos w=128u l=0.45u ng=16 $ two k = 64 chord switches
XMSWBLOW STEER OUTB_RAIL_LOW STEER 0 sg13_hv_nmos w=128u l=0.45u ng=16 $ two k = 64 chord switches
XCOUTHIGH OUT_RAIL_HIGH 0 cap_cmim w=5.8u l=5.8u $ 50 fF of wire
XCOUTBHIGH OUTB_RAIL_HIGH 0 cap_cmim w=5.8u l=5.8u $ 50 fF of wire
XMSWHIGH STEER OUT_RAIL_HIGH STEER 0 sg13_hv_nmos w=128u l=0.45u ng=16 $ two k = 64 chord switches
XMSWBHIGH STEER OUTB_RAIL_HIGH STEER 0 sg13_hv_nmos w=128u l=0.45u ng=16 $ two k = 64 chord switches

* Defined start, IN low
.ic v(xavdd.latch_a)={vdd} v(xavdd.latch_b)=0
.ic v(xrail_low.latch_a)={rail_low} v(xrail_low.latch_b)=0
.ic v(xrail_high.latch_a)={rail_high} v(xrail_high.latch_b)=0

.option method=gear reltol=1e-4
.control
set num_threads=1
echo "level_shifter_tb: transient"
tran 20p 1000n uic
let half_d = v(dvdd)[1]/2

* Input edges
* Preset each measure, since a failed one keeps the value it held.
let missing = -1e30
let t_in_rise = missing
let t_in_fall = missing
meas tran t_in_rise when v(in)=$&half_d rise=1 td=50n
meas tran t_in_fall when v(in)=$&half_d fall=1 td=50n
let failed_measures = (t_in_rise eq missing) + (t_in_fall eq missing)

* Measure each shifter
foreach name avdd rail_low rail_high
  let half = v(supply_$name)[1]/2
  let t_rise_$name = missing
  let t_fall_$name = missing
  let t_b_fall_$name = missing
  let t_b_rise_$name = missing
  let high_$name = missing
  let low_$name = missing
  let ia_in_low_$name = missing
  let ia_in_high_$name = missing
  let id_in_low_$name = missing
  let id_in_high_$name = missing
  meas tran t_rise_$name when v(out_$name)=$&half rise=1 td=50n
  meas tran t_fall_$name when v(out_$name)=$&half fall=1 td=50n
  meas tran t_b_fall_$name when v(outb_$name)=$&half fall=1 td=50n
  meas tran t_b_rise_$name when v(outb_$name)=$&half rise=1 td=50n
  meas tran high_$name min v(out_$name) from=450n to=495n
  meas tran low_$name max v(out_$name) from=900n to=995n
  meas tran ia_in_low_$name avg i(vampa_$name) from=80n to=95n
  meas tran ia_in_high_$name avg i(vampa_$name) from=450n to=495n
  meas tran id_in_low_$name avg i(vampd_$name) from=80n to=95n
  meas tran id_in_high_$name avg i(vampd_$name) from=450n to=495n
  let failed_measures = failed_measures + (t_rise_$name eq missing) + (t_fall_$name eq missing)
  let failed_measures = failed_measures + (t_b_rise_$name eq missing) + (t_b_fall_$name eq missing)
  let failed_measures = failed_measures + (high_$name eq missing) + (low_$name eq missing)
  let failed_measures = failed_measures + (ia_in_low_$name eq missing) + (ia_in_high_$name eq missing)
  let failed_measures = failed_measures + (id_in_low_$name eq missing) + (id_in_high_$name eq missing)
end

* Figures
print failed_measures
if failed_measures = 0
  foreach name avdd rail_low rail_high
    let delay_rise_ns_$name = (t_rise_$name - t_in_rise)*1e9
    let delay_fall_ns_$name = (t_fall_$name - t_in_fall)*1e9
    let delay_b_fall_ns_$name = (t_b_fall_$name - t_in_rise)*1e9
    let delay_b_rise_ns_$name = (t_b_rise_$name - t_in_fall)*1e9
    let out_high_v_$name = high_$name
    let out_low_v_$name = low_$name
    let quiet_low = abs(ia_in_low_$name) + abs(id_in_low_$name)
    let quiet_high = abs(ia_in_high_$name) + abs(id_in_high_$name)
    let static_na_$name = 1e9*(quiet_low + quiet_high + abs(quiet_low - quiet_high))/2
    print delay_rise_ns_$name delay_fall_ns_$name delay_b_rise_ns_$name delay_b_fall_ns_$name
    print out_high_v_$name out_low_v_$name static_na_$name
  end
else
  echo "level_shifter_tb: a measure found nothing, no figures"
end
.endc
.end
