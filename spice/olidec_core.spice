* Olidec drawn core
* The matched devices and the high-impedance nodes: step DAC array, ratio trim, quad with cascodes and return, commutator.

.subckt olidec_core AVDD AVSS ISTEP IQUAD IRATIO TAIL RET SP SN HALF HALFB Q0 Q0B Q1 Q1B Q2 Q2B Q3 Q3B LEAD LEADB S SB
+ RTP0 RTP0B RTP1 RTP1B RTP2 RTP2B RTP3 RTP3B RTP4 RTP4B RTN0 RTN0B RTN1 RTN1B RTN2 RTN2B RTN3 RTN3B RTN4 RTN4B RTN5 RTN5B

* step DAC
XSTEP AVDD AVSS ISTEP HALF HALFB Q0 Q0B Q1 Q1B Q2 Q2B Q3 Q3B LEAD LEADB BUS1 BUS2 step_dac

* ratio trim, between the step DAC and the diodes
XRATIO AVDD AVSS IRATIO BUS1 BUS2 D1 D2 EMITTER RTP0 RTP0B RTP1 RTP1B RTP2 RTP2B RTP3 RTP3B RTP4 RTP4B
+ RTN0 RTN0B RTN1 RTN1B RTN2 RTN2B RTN3 RTN3B RTN4 RTN4B RTN5 RTN5B ratio_trim

* Gilbert gain cell
XQUAD AVDD AVSS D1 D2 EMITTER TAIL RET IQUAD CP CN gilbert_quad

* sign commutator
* The quad draws its signal current out of the drains, so a positive word sends CP's current
* to the negative summing node.
XCOMMUTATOR AVDD AVSS CP CN SN SP S SB commutator

* estimated wire loads inside the core
XWD1 D1 AVSS cparasitic c=30f
XWD2 D2 AVSS cparasitic c=30f
XWBUS1 BUS1 AVSS cparasitic c=30f
XWBUS2 BUS2 AVSS cparasitic c=30f
XWCP CP AVSS cparasitic c=30f
XWCN CN AVSS cparasitic c=30f
.ends olidec_core
