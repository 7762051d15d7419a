* Bias block bench

* Figures and targets
* i_step_ua, i_quad_ua, i_ota_ua, i_ratio_ua: each output at the corner's supply.
* copy_error_max_pct: largest difference of an output from IBIN, within 2%.
* *_pct_per_v: change of each output from 3.0 to 3.6 V, within 0.5 %/V, half the 1 %/V of gain
* change that the 46 dB supply rejection rows allow at half full scale.
* rout_*_mohm: output resistance at 3.0 V with the pin near the low and the high end of its
* range, at least 100 MOhm, so that a pin swing of 0.5 V moves its current by under 0.05%.
* pd_supply_na: the block's AVDD current in power-down, with IBIN no longer drawn, as the
* chord source cuts it, at most 100 nA at tt.
* bad_points: operating points whose outputs are not all within 20% of IBIN, 0. The other
* figures are printed only when it is 0.

.param vdd=3.3
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../spice/bias.spice

* Supply
VAVDD AVDD 0 {vdd}

* Reference current
* The macro makes IREF as a bandgap voltage across an rppd, so every current of the chain
* follows 1/R. The bench's currents are copies of the same reference, so that a resistor
* corner moves the block's resistor drops as it does in the macro.
VBANDGAP bandgap 0 1.2
XRREF bandgap reference_sense 0 rppd w=1u l=466.8u b=0 $ 10 uA at 1.2 V, the fixture's reference resistor
VREFSENSE reference_sense 0 0

* Reference pulled out of IBIN
FBIN IBIN 0 VREFSENSE 1
RBIN IBIN 0 1G

* Power-down lines, awake
* EARLYB follows AVDD, as a level shifter's output does.
VEARLY EARLY 0 0
EEARLYB EARLYB 0 AVDD 0 1
VLATE LATE 0 0

XDUT AVDD 0 IBIN ISTEP IQUAD IOTA IRATIO EARLY EARLYB LATE bias

* Step DAC stand-in
VAMPSTEP STEPLOAD ISTEP 0
XPSTEP STEPLOAD STEPLOAD AVDD AVDD sg13_hv_pmos w=40u l=6u ng=4 $ PMOS diode at the step DAC's reference density

* Quad replica stand-in
* Each load's bench source lifts it to move the pin across its range.
VAMPQUAD IQUAD QUADLOAD 0
XNQUAD QUADLOAD QUADLOAD QUADBASE 0 sg13_hv_nmos w=4u l=4u $ NMOS diode, about 1 V at 10 uA
VQUADBASE QUADBASE 0 dc 0 ac 0

* Converter bias stand-in
VAMPOTA IOTA OTALOAD 0
XNOTA OTALOAD OTALOAD OTABASE 0 sg13_hv_nmos w=4u l=4u $ NMOS diode, about 1 V at 10 uA
VOTABASE OTABASE 0 dc 0 ac 0

* Ratio trim stand-in
VAMPRATIO IRATIO RATIOLOAD 0
XRRATIO RATIOLOAD RATIOBASE 0 rppd w=0.5u l=180u b=0 $ the ratio trim's 92 kOhm gate divider
VRATIOBASE RATIOBASE 0 dc 0 ac 0

.control
set num_threads=1

* Keep the results in the constant plot, since each analysis plot is destroyed after
* reading, so that a failed analysis leaves nothing earlier to read.
setplot const
let bad_points = 0
let vdd_corner = 0
let reference = 0
let current = vector(4)
let low = vector(4)
let high = vector(4)
let reading = vector(4)
let pins = vector(3)
let rout = vector(3)
let pin_low = vector(3)
let pin_high = vector(3)
let rout_low = vector(3)
let rout_high = vector(3)
let pd_supply = 0

* Outputs at the corner's supply
echo "bias_tb: outputs at the corner's supply"
op
let current[0] = i(vampstep)
let current[1] = i(vampquad)
let current[2] = i(vampota)
let current[3] = i(vampratio)
let vdd_corner = v(avdd)
let reference = i(vrefsense)
let bad_points = bad_points + (vecmax(abs(current/reference - 1)) gt 0.2)
print v(ibin) v(istep) v(iquad) v(iota) v(iratio)
destroy all

* Supply sensitivity
foreach supply 3.0 3.6
  echo "bias_tb: supply at $supply V"
  alter vavdd dc = $supply
  op
  let reading[0] = i(vampstep)
  let reading[1] = i(vampquad)
  let reading[2] = i(vampota)
  let reading[3] = i(vampratio)
  let bad_points = bad_points + (vecmax(abs(reading/reference - 1)) gt 0.2)
  if $supply = 3.0
    let low = reading
  else
    let high = reading
  end
  destroy all
end
let sensitivity = 100*(high/low - 1)/0.6

* Output resistance at 3.0 V
* A 1 Hz AC run from one lifting source at a time gives the small-signal current,
* which a difference of two operating points, a few pA, would not resolve.
alter vavdd dc = 3.0
foreach end 0 1
  if $end = 0
    echo "bias_tb: pins at the low end of their ranges"
    alter vquadbase dc = 0
    alter votabase dc = 0
    alter vratiobase dc = 0
  else
    echo "bias_tb: pins at the high end of their ranges"
    alter vquadbase dc = 1.1
    alter votabase dc = 0.3
    alter vratiobase dc = 0.3
  end
  op
  let reading[0] = i(vampstep)
  let reading[1] = i(vampquad)
  let reading[2] = i(vampota)
  let reading[3] = i(vampratio)
  let bad_points = bad_points + (vecmax(abs(reading/reference - 1)) gt 0.2)
  let pins[0] = v(iquad)
  let pins[1] = v(iota)
  let pins[2] = v(iratio)
  destroy all
  alter vquadbase acmag = 1
  ac lin 1 1 1
  let rout[0] = 1/abs(i(vampquad))
  destroy all
  alter vquadbase acmag = 0
  alter votabase acmag = 1
  ac lin 1 1 1
  let rout[1] = 1/abs(i(vampota))
  destroy all
  alter votabase acmag = 0
  alter vratiobase acmag = 1
  ac lin 1 1 1
  let rout[2] = 1/abs(i(vampratio))
  destroy all
  alter vratiobase acmag = 0
  if $end = 0
    let pin_low = pins
    let rout_low = rout
  else
    let pin_high = pins
    let rout_high = rout
  end
end

* Power-down at the corner's supply
echo "bias_tb: power-down"
alter vavdd dc = vdd_corner
alter vquadbase dc = 0
alter votabase dc = 0
alter vratiobase dc = 0
alter fbin gain = 0
alter vearly dc = vdd_corner
alter eearlyb gain = 0
alter vlate dc = vdd_corner
op
let pd_supply = -i(vavdd)
destroy all

* Figures
print bad_points
if bad_points = 0
  let i_step_ua = 1e6*current[0]
  let i_quad_ua = 1e6*current[1]
  let i_ota_ua = 1e6*current[2]
  let i_ratio_ua = 1e6*current[3]
  let copy_error_max_pct = 100*vecmax(abs(current/reference - 1))
  let step_pct_per_v = sensitivity[0]
  let quad_pct_per_v = sensitivity[1]
  let ota_pct_per_v = sensitivity[2]
  let ratio_pct_per_v = sensitivity[3]
  let v_quad_low = pin_low[0]
  let v_quad_high = pin_high[0]
  let v_ota_low = pin_low[1]
  let v_ota_high = pin_high[1]
  let v_ratio_low = pin_low[2]
  let v_ratio_high = pin_high[2]
  let rout_quad_low_mohm = 1e-6*rout_low[0]
  let rout_quad_high_mohm = 1e-6*rout_high[0]
  let rout_ota_low_mohm = 1e-6*rout_low[1]
  let rout_ota_high_mohm = 1e-6*rout_high[1]
  let rout_ratio_low_mohm = 1e-6*rout_low[2]
  let rout_ratio_high_mohm = 1e-6*rout_high[2]
  let pd_supply_na = 1e9*pd_supply
  print vdd_corner i_step_ua i_quad_ua i_ota_ua i_ratio_ua copy_error_max_pct
  print step_pct_per_v quad_pct_per_v ota_pct_per_v ratio_pct_per_v
  print v_quad_low rout_quad_low_mohm v_quad_high rout_quad_high_mohm
  print v_ota_low rout_ota_low_mohm v_ota_high rout_ota_high_mohm
  print v_ratio_low rout_ratio_low_mohm v_ratio_high rout_ratio_high_mohm
  print pd_supply_na
else
  echo "bias_tb: an output left its intended operating point, no figures"
end
.endc
.end
