* Chord source block bench

* Figures and targets
* switch_rail_v: the block's SWITCH_RAIL output, 1.3 to 1.65 V.
* unit_ua, unit_error_pct: tail current at k = 1, 0.5 V on the tail and GT = 0, and its error
* against IREF/10, within 3%, a quarter of the gain trim's range.
* ratio_error_k*_pct: tail current at k = 2 to 64 against k times the unit, within 0.5%. A chord
* boundary's DNL reaches half a step of the finer chord at about 1.5%, which the quad and the
* step DAC share.
* return_error_max_pct: largest difference of the return from the tail over the seven weights,
* within 1%, which the converter's common-mode loop takes up.
* tail_drop_k64_pct: change of the k = 64 tail current from 0.5 V to 0.45 V, the tail_headroom
* row's level, within 0.1%.
* vds_margin_mirror_k64_v, vds_margin_cascode_k64_v: VDS above VDSAT of the k = 64 mirror and
* cascode at 0.45 V, at least 0.05 V.
* steer_idle_v, steer_selected_v: the k = 64 steer node while dumped and while selected, with the
* tail at 0.5 V, chord 7's level.
* steer_idle_above_tail_v: the idle level above the 0.5 V tail, at most 0.15 V, the level that the
* chord source's design note gives, so that selecting a branch shares little charge with the tail.
* steer_replica_v: the steer level of the rail's replica stack, for information.
* gain_trim_error_m16_pct, gain_trim_error_p15_pct: gain at GT = -16 and +15 against 1 + 0.008 GT,
* within 0.2%, a quarter of a trim step.
* supply_k1_ua, supply_k64_ua: the block's AVDD current, for the power budget. They differ by the
* 126 uA that k = 64 sends to the tail and the return rather than to AVDD, and have no target of
* their own.
* half_unit_error_pct: the mu-law half-unit tail against half the unit, within 0.5%, as the ratios.
* subtract_error_pct: the zero subtraction's sink against 33/64 of the half-unit tail, within
* 1.5%, so that the two mu-law zero words lie within half a chord-0 step of each other.
* subtract_return_error_pct: the return with the subtraction on, less the tail, against the sink,
* within 1%, the common-mode current that is left at the drains.
* sum_avalanche_na: drain-to-bulk current of the upper cascode whose drain is the sum diode, at
* most 1 nA, a tenth of a thousandth of the reference. Impact ionization makes it, and the sum
* diode counts it as reference.
* sum_avalanche_slope_na_per_v: its change per volt of AVDD from 0.05 V below to 0.05 V above the
* corner's supply, at most 1 nA/V, which alone would leave 80 dB of supply rejection.
* out_avalanche_na: the same current of the upper cascode into IBOUT, for information.
* pd_supply_na: the block's AVDD current in power-down, with IREF still flowing into its diode,
* at most 100 nA at tt.
* pd_tail_switch_kohm: resistance of the switch that joins the tail to the emitter node in
* power-down, at most 20 kOhm, so that a microamp left at the cut moves the tail by 20 mV.
* bad_points: operating points whose tail is not within 10% of k IREF/10, whose return is not within
* 10% of the tail, or whose switch rail lies outside 1.0 to 2.0 V, and avalanche reads that failed,
* 0. The other figures are printed only when it is 0.

.param vdd=3.3
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../spice/chord_source.spice

* Supply and block supply ammeter
VAVDD AVDD 0 {vdd}
VAMPSUPPLY AVDD AVDDBLOCK 0

* Reference current
* The macro makes IREF as a bandgap voltage across an rppd, so every current of the chain
* follows 1/R. The bench's currents are copies of the same reference, so that a resistor
* corner moves the block's resistor drops as it does in the macro.
VBANDGAP bandgap 0 1.2
XRREF bandgap reference_sense 0 rppd w=1u l=466.8u b=0 $ 10 uA at 1.2 V, the fixture's reference resistor
VREFSENSE reference_sense 0 0

* Reference into IREF with 1 GOhm to AVDD
FREF AVDD IREF VREFSENSE 1
RREF AVDD IREF 1G

* Tail held by a bench source used as an ammeter
VTAIL TAIL 0 0.5

* Emitter node and the subtraction's CN drain
* In power-down the tail switch joins TAIL to EMITTER, so the bench moves the tail source
* onto a resistor there.
VEMITTER EMITTER 0 0.5
VSUBTRACT SUBTRACT 0 1.65

* Return and IBOUT held near AVDD - 1 V
VRET AVDD RET 1.0
VIBOUT AVDD IBOUT 1.0

* Chord lines
* In the macro the chord level shifters run from SWITCH_RAIL, so each line swings from AVSS
* to the rail. Each line here is a VCVS of gain 1 or 0 from the block's own rail. It follows
* the rail at every corner and draws no current, as a shifter output draws none at DC, so the
* rail keeps the load of the macro. One weight is selected at a time.
EKH KH 0 SWITCH_RAIL 0 0
EKBH KHB 0 SWITCH_RAIL 0 1
EK1 K1 0 SWITCH_RAIL 0 1
EKB1 K1B 0 SWITCH_RAIL 0 0
EK2 K2 0 SWITCH_RAIL 0 0
EKB2 K2B 0 SWITCH_RAIL 0 1
EK4 K4 0 SWITCH_RAIL 0 0
EKB4 K4B 0 SWITCH_RAIL 0 1
EK8 K8 0 SWITCH_RAIL 0 0
EKB8 K8B 0 SWITCH_RAIL 0 1
EK16 K16 0 SWITCH_RAIL 0 0
EKB16 K16B 0 SWITCH_RAIL 0 1
EK32 K32 0 SWITCH_RAIL 0 0
EKB32 K32B 0 SWITCH_RAIL 0 1
EK64 K64 0 SWITCH_RAIL 0 0
EKB64 K64B 0 SWITCH_RAIL 0 1
ESUB SUB 0 SWITCH_RAIL 0 0
ESUBB SUBB 0 SWITCH_RAIL 0 1

* Power-down lines, awake
VEARLY EARLY 0 0
VEARLYB EARLYB 0 {vdd}
VLATE LATE 0 0
VLATEB LATEB 0 {vdd}

* Gain trim lines at GT = 0
* Their level shifters run from AVDD. GT4B high is the offset-binary zero.
VGT0 GT0 0 0
VGT0B GT0B 0 {vdd}
VGT1 GT1 0 0
VGT1B GT1B 0 {vdd}
VGT2 GT2 0 0
VGT2B GT2B 0 {vdd}
VGT3 GT3 0 0
VGT3B GT3B 0 {vdd}
VGT4 GT4 0 0
VGT4B GT4B 0 {vdd}

XDUT AVDDBLOCK 0 IREF KH KHB K1 K1B K2 K2B K4 K4B K8 K8B K16 K16B K32 K32B K64 K64B SUB SUBB
+ GT0 GT0B GT1 GT1B GT2 GT2B GT3 GT3B GT4 GT4B TAIL RET SUBTRACT EMITTER IBOUT SWITCH_RAIL
+ EARLY EARLYB LATE LATEB chord_source

.control
set num_threads=1

* Keep the results in the constant plot, since each analysis plot is destroyed after
* reading, so that a failed analysis leaves nothing earlier to read.
setplot const
let bad_points = 0
let vdd = 0
let reference = 0
let unit = 0
let rail_level = 0
let ratio = vector(7)
let return_error = vector(7)
let tail_k64_high = 0
let tail_drop = 0
let margin_mirror = 0
let margin_cascode = 0
let steer_idle = 0
let steer_selected = 0
let steer_replica = 0
let supply_k1 = 0
let supply_k64 = 0
let tail_trim_zero = 0
let trim_error_m16 = 0
let trim_error_p15 = 0
let tail_half = 0
let sink = 0
let return_subtract = 0
let pd_supply = 0
let pd_tail = 0
* An avalanche read that fails leaves -1, which counts as a bad point.
let avalanche_low = -1
let avalanche = -1
let avalanche_high = -1
let avalanche_out = -1

* Supply of the corner
op
let vdd = v(avdd)
let reference = i(vrefsense)
let avalanche = @n.xdut.xcsumupper.nsg13_hv_nmos[iavl]
let avalanche_out = @n.xdut.xcoutupper.nsg13_hv_nmos[iavl]
destroy all

* Avalanche current 0.05 V either side of the supply
* The return and IBOUT sources hang from AVDD and follow it.
echo "chord_source_tb: supply 0.05 V low and high"
let supply_low = vdd - 0.05
let supply_high = vdd + 0.05
alter vavdd dc = supply_low
op
let avalanche_low = @n.xdut.xcsumupper.nsg13_hv_nmos[iavl]
destroy all
alter vavdd dc = supply_high
op
let avalanche_high = @n.xdut.xcsumupper.nsg13_hv_nmos[iavl]
destroy all
alter vavdd dc = vdd

* Sweep the chord weights at two tail voltages
* Ratios are taken against k = 1 at 0.5 V.
foreach vt 0.5 0.45
  alter vtail dc = $vt
  let index = 0
  foreach k 1 2 4 8 16 32 64
    foreach j 1 2 4 8 16 32 64
      alter ek$j gain = 0
      alter ekb$j gain = 1
    end
    alter ek$k gain = 1
    alter ekb$k gain = 0
    echo "chord_source_tb: tail at $vt V, k = $k"
    op
    let itail = -i(vtail)
    let iret = i(vret)
    let rail = v(switch_rail)
    let bad_points = bad_points + (abs(itail/($k*reference/10) - 1) gt 0.1) + (abs(iret/itail - 1) gt 0.1)
    let bad_points = bad_points + (rail lt 1.0) + (rail gt 2.0)
    if $vt = 0.5
      if $k = 1
        let unit = itail
        let rail_level = rail
        let supply_k1 = i(vampsupply)
        let steer_idle = v(xdut.tail64_steer)
        let steer_replica = v(xdut.steer_replica)
      end
      if $k = 64
        let tail_k64_high = itail
        let supply_k64 = i(vampsupply)
        let steer_selected = v(xdut.tail64_steer)
      end
      let ratio[index] = itail/($k*unit) - 1
      let return_error[index] = iret/itail - 1
    else
      if $k = 64
        let tail_drop = itail/tail_k64_high - 1
        let margin_mirror = @n.xdut.xmtail64.nsg13_hv_nmos[vds] - @n.xdut.xmtail64.nsg13_hv_nmos[vdss]
        let margin_cascode = @n.xdut.xctail64.nsg13_hv_nmos[vds] - @n.xdut.xctail64.nsg13_hv_nmos[vdss]
      end
    end
    destroy all
    let index = index + 1
  end
end

* Gain trim at k = 1 and 0.5 V
alter vtail dc = 0.5
alter ek64 gain = 0
alter ekb64 gain = 1
alter ek1 gain = 1
alter ekb1 gain = 0
echo "chord_source_tb: gain trim at GT = 0"
op
let tail_trim_zero = -i(vtail)
let bad_points = bad_points + (abs(tail_trim_zero/(reference/10) - 1) gt 0.1)
destroy all
echo "chord_source_tb: gain trim at GT = -16"
alter vgt4 dc = vdd
alter vgt4b dc = 0
op
let trim_error_m16 = -i(vtail)/tail_trim_zero - (1 - 0.008*16)
let bad_points = bad_points + (abs(trim_error_m16) gt 0.05)
destroy all
echo "chord_source_tb: gain trim at GT = +15"
alter vgt4 dc = 0
alter vgt4b dc = vdd
foreach b 0 1 2 3
  alter vgt$b dc = vdd
  alter vgt{$b}b dc = 0
end
op
let trim_error_p15 = -i(vtail)/tail_trim_zero - (1 + 0.008*15)
let bad_points = bad_points + (abs(trim_error_p15) gt 0.05)
destroy all

* Half unit and zero subtraction at GT = 0
foreach b 0 1 2 3
  alter vgt$b dc = 0
  alter vgt{$b}b dc = vdd
end
alter ek1 gain = 0
alter ekb1 gain = 1
alter ekh gain = 1
alter ekbh gain = 0
echo "chord_source_tb: half unit"
op
let tail_half = -i(vtail)
let bad_points = bad_points + (abs(tail_half/(unit/2) - 1) gt 0.1)
destroy all
alter esub gain = 1
alter esubb gain = 0
echo "chord_source_tb: half unit with the zero subtraction"
op
let sink = -i(vsubtract)
let return_subtract = i(vret) + i(vtail)
let bad_points = bad_points + (abs(sink/(tail_half*33/64) - 1) gt 0.1)
let bad_points = bad_points + (avalanche lt 0) + (avalanche_low lt 0) + (avalanche_high lt 0) + (avalanche_out lt 0)
destroy all

* Power-down
* The return pin goes to AVDD, where the block's own switch holds it, and the tail to AVSS,
* so that the tail switch's current gives its resistance.
alter vret dc = 0
alter vearly dc = vdd
alter vearlyb dc = 0
alter vlate dc = vdd
alter vlateb dc = 0
alter vtail dc = 0
echo "chord_source_tb: power-down"
op
let pd_supply = i(vampsupply)
let pd_tail = v(emitter)/i(vtail)
destroy all

* Figures
print bad_points
if bad_points = 0
  let switch_rail_v = rail_level
  let unit_ua = 1e6*unit
  let unit_error_pct = 100*(unit/(reference/10) - 1)
  let ratio_error_k2_pct = 100*ratio[1]
  let ratio_error_k4_pct = 100*ratio[2]
  let ratio_error_k8_pct = 100*ratio[3]
  let ratio_error_k16_pct = 100*ratio[4]
  let ratio_error_k32_pct = 100*ratio[5]
  let ratio_error_k64_pct = 100*ratio[6]
  let return_error_max_pct = 100*vecmax(abs(return_error))
  let tail_drop_k64_pct = 100*tail_drop
  let vds_margin_mirror_k64_v = margin_mirror
  let vds_margin_cascode_k64_v = margin_cascode
  let steer_idle_v = steer_idle
  let steer_selected_v = steer_selected
  let steer_idle_above_tail_v = steer_idle - 0.5
  let steer_replica_v = steer_replica
  let gain_trim_error_m16_pct = 100*trim_error_m16
  let gain_trim_error_p15_pct = 100*trim_error_p15
  let supply_k1_ua = 1e6*supply_k1
  let supply_k64_ua = 1e6*supply_k64
  let half_unit_error_pct = 100*(tail_half/(unit/2) - 1)
  let subtract_error_pct = 100*(sink/(tail_half*33/64) - 1)
  let subtract_return_error_pct = 100*(return_subtract/sink - 1)
  let pd_supply_na = 1e9*pd_supply
  let pd_tail_switch_kohm = 1e-3*pd_tail
  let sum_avalanche_na = 1e9*avalanche
  let sum_avalanche_slope_na_per_v = 1e9*(avalanche_high - avalanche_low)/0.1
  let out_avalanche_na = 1e9*avalanche_out
  print switch_rail_v unit_ua unit_error_pct
  print ratio_error_k2_pct ratio_error_k4_pct ratio_error_k8_pct ratio_error_k16_pct ratio_error_k32_pct ratio_error_k64_pct
  print return_error_max_pct tail_drop_k64_pct vds_margin_mirror_k64_v vds_margin_cascode_k64_v
  print steer_idle_v steer_selected_v steer_idle_above_tail_v steer_replica_v
  print gain_trim_error_m16_pct gain_trim_error_p15_pct supply_k1_ua supply_k64_ua
  print half_unit_error_pct subtract_error_pct subtract_return_error_pct pd_supply_na pd_tail_switch_kohm
  print sum_avalanche_na sum_avalanche_slope_na_per_v out_avalanche_na
else
  echo "chord_source_tb: an operating point left its intended state, no figures"
end
.endc
.end
