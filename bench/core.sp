* Olidec core bench

* The drawn core alone, fed by ideal copies of the bias currents and of the chord source's tail
* and return, k u each. The summing nodes are held at 1.65 V as ammeters. With the sign line
* high, x = (I(SN) - I(SP)) / (k u) follows H/64, where H is the weight of the steered cells
* that the step lines send to D1 (HALF 1, Q0 to Q3 2 to 16, LEAD 32).

* Figures and targets
* x_error_max_pct: largest error of x against H/64 as a share of H/64, averaged over the last
* 2 us of each 20 us point, at k = 1 and 64 and at
* H = 1 (chord 0 step 0), 33 (chord 1 step 0) and 63 (chord 1 step 15), within 0.5%, a third of
* the 1.5% endpoint limit. The core_transfer row holds it at every corner.
* bad_points: points whose x lies more than 5% from H/64, 0. The figure is printed only when it
* is 0.

.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/spice/olidec_core.spice
.param vdd=3.3
.option method=gear

* Supply
* The supply ramps up over 10 us from zero and every bench current and level follows it, as
* the macro's own bias does, so that the core powers up into its state with no operating point.
VAVDD AVDD 0 dc {vdd} pwl(0 0 10u {vdd})

* Reference current
VBANDGAP bandgap 0 dc 1.2
XRREF bandgap reference_sense 0 rppd w=1u l=466.8u b=0 $ 10 uA at 1.2 V, the fixture's reference resistor
VREFSENSE reference_sense 0 dc 0

* Bias currents
* The step DAC's bias is pulled out of ISTEP. The quad's cascode bias and the ratio trim's
* divider gate are fed into IQUAD and IRATIO.
BSTEP ISTEP 0 I=i(vrefsense)*v(AVDD)/{vdd}
RSTEP ISTEP 0 1G
BQUAD AVDD IQUAD I=i(vrefsense)*v(AVDD)/{vdd}
RQUAD AVDD IQUAD 1G
BRATIO AVDD IRATIO I=i(vrefsense)*v(AVDD)/{vdd}
RRATIO AVDD IRATIO 1G

* Codes of the point
* Each point powers up on its own, since a step line that moves under a 64 uA tail stalls the
* simulator in the quad.
.param k=1 step=0 lead=0
VCHORD chord_code 0 dc {k}
VSTEP step_code 0 dc {step}
VLEADLINE lead_code 0 dc {lead}

* Chord source tail and return, u = IREF/10
* The return's sink fades within 0.05 V of AVSS, as the chord source's NMOS branch does, since
* the return diode cannot carry 64 u while AVDD is still low. At 2.6 V the fade is nil.
BTAIL TAIL 0 I=i(vrefsense)*v(chord_code)/10*v(AVDD)/{vdd}
RTAIL TAIL 0 1G
BRET RET 0 I=i(vrefsense)*v(chord_code)/10*v(AVDD)/{vdd}*(1-exp(-max(v(RET),0)/0.05))
RRET RET 0 1G

* Step lines
* A line at AVDD steers its cells to D1. The B lines are the complements.
BHALF HALF 0 V=v(AVDD)
VHALFB HALFB 0 dc 0
BQ0 Q0 0 V=v(AVDD)*v(step_code)
BQ0B Q0B 0 V=v(AVDD)*(1-v(step_code))
BQ1 Q1 0 V=v(AVDD)*v(step_code)
BQ1B Q1B 0 V=v(AVDD)*(1-v(step_code))
BQ2 Q2 0 V=v(AVDD)*v(step_code)
BQ2B Q2B 0 V=v(AVDD)*(1-v(step_code))
BQ3 Q3 0 V=v(AVDD)*v(step_code)
BQ3B Q3B 0 V=v(AVDD)*(1-v(step_code))
BLEAD LEAD 0 V=v(AVDD)*v(lead_code)
BLEADB LEADB 0 V=v(AVDD)*(1-v(lead_code))

* Sign and ratio trim lines
* The ratio trim stays at code zero, every set line low and every B line high.
BS S 0 V=v(AVDD)
VSB SB 0 dc 0
VRTP0 RTP0 0 dc 0
BRTP0B RTP0B 0 V=v(AVDD)
VRTP1 RTP1 0 dc 0
BRTP1B RTP1B 0 V=v(AVDD)
VRTP2 RTP2 0 dc 0
BRTP2B RTP2B 0 V=v(AVDD)
VRTP3 RTP3 0 dc 0
BRTP3B RTP3B 0 V=v(AVDD)
VRTP4 RTP4 0 dc 0
BRTP4B RTP4B 0 V=v(AVDD)
VRTN0 RTN0 0 dc 0
BRTN0B RTN0B 0 V=v(AVDD)
VRTN1 RTN1 0 dc 0
BRTN1B RTN1B 0 V=v(AVDD)
VRTN2 RTN2 0 dc 0
BRTN2B RTN2B 0 V=v(AVDD)
VRTN3 RTN3 0 dc 0
BRTN3B RTN3B 0 V=v(AVDD)
VRTN4 RTN4 0 dc 0
BRTN4B RTN4B 0 V=v(AVDD)
VRTN5 RTN5 0 dc 0
BRTN5B RTN5B 0 V=v(AVDD)

* Summing nodes as ammeters at half the supply
BSP SP sp_sense V=v(AVDD)/2
VSP sp_sense 0 dc 0
BSN SN sn_sense V=v(AVDD)/2
VSN sn_sense 0 dc 0

XCORE AVDD 0 ISTEP IQUAD IRATIO TAIL RET SP SN HALF HALFB Q0 Q0B Q1 Q1B Q2 Q2B Q3 Q3B LEAD LEADB S SB
+ RTP0 RTP0B RTP1 RTP1B RTP2 RTP2B RTP3 RTP3B RTP4 RTP4B RTN0 RTN0B RTN1 RTN1B RTN2 RTN2B RTN3 RTN3B RTN4 RTN4B RTN5 RTN5B
+ olidec_core

.control
set num_threads=1

* Six points of the modulation index
let bad_points = 0
let x_error_max = 0
let missing = -1e30
foreach kk 1 64
  foreach hh 1 33 63
    alterparam k=$kk
    alterparam step=0
    alterparam lead=1
    if $hh = 1
      alterparam lead=0
    end
    if $hh = 63
      alterparam step=1
    end
    reset
    echo "core: k = $kk, H = $hh, power-up and 20 us"
    tran 50n 30u 0 100n uic
    let x = (i(vsp) - i(vsn))/($kk*i(vrefsense)/10)
    let x_point = missing
    meas tran x_point avg x from=28u to=30u
    if x_point = missing
      let bad_points = bad_points + 1
    else
      let x_error = abs(100*(x_point/($hh/64) - 1))
      echo "core: x = $&x_point, error $&x_error %"
      let x_error_max = x_error_max + (x_error - x_error_max)*(x_error gt x_error_max)
      let bad_points = bad_points + (x_error gt 5)
    end
  end
end

* Figures
print bad_points
if bad_points = 0
  let x_error_max_pct = x_error_max
  print x_error_max_pct
end
.endc
.end
