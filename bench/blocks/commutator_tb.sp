* Sign commutator block bench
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
XMCASN CP gate_n source_n 0 sg13_hv_nmos w=40u l=0.5u ng=4
ISINK source_n 0 {ifull}
RSINK source_n 0 1G
VGP gate_p 0 1.2
XMCASP CN gate_p source_p AVDD sg13_hv_pmos w=40u l=1u ng=4
ISOURCE AVDD source_p {ifull}
RSOURCE AVDD source_p 1G

* Summing nodes as ammeters
VSP SP 0 1.65
VSN SN 0 1.65

XDUT AVDD 0 CP CN SP SN S SB commutator

* Defined start, sign negative
.ic v(xshift.latch_a)={vdd} v(xshift.latch_b)=0

.option method=gear reltol=1e-4
.temp 27
.control
set num_threads=1
echo "commutator_tb: transient"
tran 20p 1000n uic
* Preset every figure so that a failed measure shows as -1.
let cp_negative = -1
let cn_negative = -1
let cp_positive = -1
let cn_positive = -1
let cp_max_rise = -1
let cp_min_rise = -1
let cn_max_rise = -1
let cn_min_rise = -1
let cp_max_fall = -1
let cp_min_fall = -1
let cn_max_fall = -1
let cn_min_fall = -1
let break_rise = -1
let break_fall = -1
let overlap_rise = -1
let overlap_fall = -1
* Count a pair as off when its gate is within 0.6 V of the summing nodes.
let off_straight = v(xdut.gate_straight) gt 1.05
let off_cross = v(xdut.gate_cross) gt 1.05
let all_off = off_straight * off_cross
let on_straight = v(xdut.gate_straight) lt 0.5
let on_cross = v(xdut.gate_cross) lt 0.5
let all_on = on_straight * on_cross
meas tran cp_negative avg v(cp) from=80n to=95n
meas tran cn_negative avg v(cn) from=80n to=95n
meas tran cp_positive avg v(cp) from=450n to=495n
meas tran cn_positive avg v(cn) from=450n to=495n
meas tran cp_max_rise max v(cp) from=95n to=200n
meas tran cp_min_rise min v(cp) from=95n to=200n
meas tran cn_max_rise max v(cn) from=95n to=200n
meas tran cn_min_rise min v(cn) from=95n to=200n
meas tran cp_max_fall max v(cp) from=495n to=600n
meas tran cp_min_fall min v(cp) from=495n to=600n
meas tran cn_max_fall max v(cn) from=495n to=600n
meas tran cn_min_fall min v(cn) from=495n to=600n
meas tran break_rise integ all_off from=95n to=200n
meas tran break_fall integ all_off from=495n to=600n
meas tran overlap_rise integ all_on from=95n to=200n
meas tran overlap_fall integ all_on from=495n to=600n
let r_on_cp_ohm = (1.65 - cp_positive)/31.5e-6
let r_on_cn_ohm = (cn_positive - 1.65)/31.5e-6
let r_on_cp_cross_ohm = (1.65 - cp_negative)/31.5e-6
let r_on_cn_cross_ohm = (cn_negative - 1.65)/31.5e-6
let break_ns = (break_rise + break_fall)*1e9
let overlap_rise_ns = overlap_rise*1e9
let overlap_fall_ns = overlap_fall*1e9
let e1 = abs(cp_max_rise - cp_negative)
let e2 = abs(cp_min_rise - cp_negative)
let e3 = abs(cn_max_rise - cn_negative)
let e4 = abs(cn_min_rise - cn_negative)
let e5 = abs(cp_max_fall - cp_positive)
let e6 = abs(cp_min_fall - cp_positive)
let e7 = abs(cn_max_fall - cn_positive)
let e8 = abs(cn_min_fall - cn_positive)
let ea = (e1 + e2 + abs(e1 - e2))/2
let eb = (e3 + e4 + abs(e3 - e4))/2
let ec = (e5 + e6 + abs(e5 - e6))/2
let ed = (e7 + e8 + abs(e7 - e8))/2
let ee = (ea + eb + abs(ea - eb))/2
let ef = (ec + ed + abs(ec - ed))/2
let drain_excursion_mv = 1e3*(ee + ef + abs(ee - ef))/2
if (cp_negative gt 0) & (cp_positive gt 0) & (break_rise ge 0) & (break_fall ge 0) & (overlap_rise ge 0) & (overlap_fall ge 0) & (cp_min_rise gt 0) & (cp_min_fall gt 0) & (cn_min_rise gt 0) & (cn_min_fall gt 0)
  print r_on_cp_ohm r_on_cn_ohm r_on_cp_cross_ohm r_on_cn_cross_ohm break_ns overlap_rise_ns overlap_fall_ns drain_excursion_mv
else
  echo "commutator_tb: a measure failed"
end
.endc
.end
