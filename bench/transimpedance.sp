* Olidec I/V converter transimpedance
* AVDD comes from {vdd}. The corner's models replace the .lib lines below.
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/iv_converter.spice

* Supply
VAVDD AVDD 0 {vdd}

* Bias current returned to AVDD
IBIAS AVDD IBIAS dc 10u
RBIAS AVDD IBIAS 1G

* Signal currents into the summing nodes
IINP 0 INP dc 0
IINN 0 INN dc 0
.include summing_load.inc

* Common-mode reference
VOCMSRC ocm_source 0 1.65
ROCM ocm_source VOCM 1k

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

.include load.inc

* Power-down lines, awake
VEARLY EARLY 0 0
VEARLYB EARLYB 0 {vdd}

XDUT AVDD 0 INP INN OUTP OUTN VOCM IBIAS OT0 OT0B OT1 OT1B OT2 OT2B OT3 OT3B OT4 OT4B EARLY EARLYB
+ iv_converter

* Starting guess of the settled converter
* Without it the operating point needs source stepping, which can end in the state with
* both outputs near AVSS. The figures below are printed only when each op lands near it.
.include iv_nodeset.inc

.control
set num_threads=1
option method=gear
* Each op makes a new plot, so figures are kept as variables. The plots are destroyed
* before each later op, so that a failed op leaves no earlier voltages to read.

* Count the operating points that miss the settled state.
let bad_states = 0

* Measure the zero-input operating point.
echo "transimpedance: operating point at zero input"
op
if abs((v(OUTP) + v(OUTN)) / 2 - 1.65) > 0.05
  let bad_states = bad_states + 1
end
let avdd = v(AVDD)
let vod = v(OUTP) - v(OUTN)
let vocm_out_v = (v(OUTP) + v(OUTN)) / 2
let iavdd_ua = -1e6 * i(VAVDD)
set avdd = "$&avdd"
set vod0 = "$&vod"
set vocm_out_v = "$&vocm_out_v"
set iavdd_ua = "$&iavdd_ua"
print v(xdut.xamp.tail) v(xdut.xamp.fold_p) v(xdut.xamp.first_p) v(xdut.xamp.first_n) v(xdut.xamp.sink_p) v(xdut.xamp.load_p) v(xdut.xamp.cmfb_gate) v(INP) v(INN)

* Drive 33 uA differential.
echo "transimpedance: 33 uA differential"
alter IINP = 16.5u
alter IINN = -16.5u
destroy all
op
if abs((v(OUTP) + v(OUTN)) / 2 - 1.65) > 0.05
  let bad_states = bad_states + 1
end
let rt_err = 100 * ((v(OUTP) - v(OUTN)) / 33u / 15625 - 1)
set rt_err_33ua_pct = "$&rt_err"

* Drive 63 uA differential.
echo "transimpedance: 63 uA differential"
alter IINP = 31.5u
alter IINN = -31.5u
destroy all
op
if abs((v(OUTP) + v(OUTN)) / 2 - 1.65) > 0.05
  let bad_states = bad_states + 1
end
let vod = v(OUTP) - v(OUTN)
let rt_err = 100 * (vod / 63u / 15625 - 1)
let vsum = v(INP) - v(INN)
let vsum_uv = 1e6 * vsum
let loop_gain = vod / vsum
let vocm63 = (v(OUTP) + v(OUTN)) / 2
set rt_err_63ua_pct = "$&rt_err"
set vsum_diff_63ua_uv = "$&vsum_uv"
set loop_gain_63ua = "$&loop_gain"
let loop_error = 100 * abs(vsum / vod)
set transimpedance_error_63ua_pct = "$&loop_error"
set vocm_out_63ua_v = "$&vocm63"
print v(OUTP) v(OUTN) v(xdut.xamp.first_p) v(xdut.xamp.first_n)

* Set the offset trim to +15 at zero input.
echo "transimpedance: offset trim +15"
alter IINP = 0
alter IINN = 0
alter VOT0 = $avdd
alter VOT0B = 0
alter VOT1 = $avdd
alter VOT1B = 0
alter VOT2 = $avdd
alter VOT2B = 0
alter VOT3 = $avdd
alter VOT3B = 0
destroy all
op
if abs((v(OUTP) + v(OUTN)) / 2 - 1.65) > 0.05
  let bad_states = bad_states + 1
end
let step = 1000 * (v(OUTP) - v(OUTN) - $vod0) / 15
set trim_step_p15_mv = "$&step"

* Set the offset trim to -16.
echo "transimpedance: offset trim -16"
alter VOT0 = 0
alter VOT0B = $avdd
alter VOT1 = 0
alter VOT1B = $avdd
alter VOT2 = 0
alter VOT2B = $avdd
alter VOT3 = 0
alter VOT3B = $avdd
alter VOT4 = $avdd
alter VOT4B = 0
destroy all
op
if abs((v(OUTP) + v(OUTN)) / 2 - 1.65) > 0.05
  let bad_states = bad_states + 1
end
let step = 1000 * (v(OUTP) - v(OUTN) - $vod0) / (-16)
set trim_step_m16_mv = "$&step"

* Report the figures only where every operating point is the settled state.
let vod0_mv = 1000 * $vod0
set vod0_mv = "$&vod0_mv"
if bad_states > 0
  echo "transimpedance: an operating point missed the settled state, no figures"
else
  echo "transimpedance: figures"
  echo "rt_err_33uA_pct = $rt_err_33ua_pct"
  echo "rt_err_63uA_pct = $rt_err_63ua_pct"
  echo "vsum_diff_63uA_uV = $vsum_diff_63ua_uv"
  echo "loop_gain_63uA = $loop_gain_63ua"
  echo "transimpedance_error_pct = $transimpedance_error_63ua_pct"
  echo "vocm_out_V = $vocm_out_v"
  echo "vocm_out_63uA_V = $vocm_out_63ua_v"
  echo "vod_zero_mV = $vod0_mv"
  echo "trim_step_p15_mV = $trim_step_p15_mv"
  echo "trim_step_m16_mV = $trim_step_m16_mv"
  echo "iavdd_uA = $iavdd_ua"
end
.endc
.end
