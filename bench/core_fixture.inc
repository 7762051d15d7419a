* Olidec core fixture
* The drawn core alone with ideal bias, tail and return currents and the summing nodes held
* at half the supply as ammeters VSP and VSN. The deck gives the parameters vdd, k, step and
* lead, and the option method=gear.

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
VCHORD chord_code 0 dc {k}
VSTEP step_code 0 dc {step}
VLEADLINE lead_code 0 dc {lead}

* Chord source tail and return, u = IREF/10
* Both sinks fade within 0.05 V of AVSS, as the chord source's NMOS branches do, since neither
* the pair nor the return diode can carry 64 u while AVDD is still low. At 2.6 V the fade is nil.
BTAIL TAIL 0 I=i(vrefsense)*v(chord_code)/10*v(AVDD)/{vdd}*(1-exp(-max(v(TAIL),0)/0.05))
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

XCORE AVDD 0 ISTEP IQUAD IRATIO TAIL RET EMITTER CN SP SN HALF HALFB Q0 Q0B Q1 Q1B Q2 Q2B Q3 Q3B LEAD LEADB S SB
+ RTP0 RTP0B RTP1 RTP1B RTP2 RTP2B RTP3 RTP3B RTP4 RTP4B RTN0 RTN0B RTN1 RTN1B RTN2 RTN2B RTN3 RTN3B RTN4 RTN4B RTN5 RTN5B
+ olidec_core
