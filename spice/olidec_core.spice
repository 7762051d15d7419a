* Olidec drawn core
* The matched devices and the high-impedance nodes: step DAC array, ratio trim, quad with cascodes and return, commutator.

.subckt olidec_core AVDD AVSS ISTEP IQUAD IRATIO TAIL RET EMITTER CN SP SN HALF HALFB Q0 Q0B Q1 Q1B Q2 Q2B Q3 Q3B LEAD LEADB S SB
+ RTP0 RTP0B RTP1 RTP1B RTP2 RTP2B RTP3 RTP3B RTP4 RTP4B RTN0 RTN0B RTN1 RTN1B RTN2 RTN2B RTN3 RTN3B RTN4 RTN4B RTN5 RTN5B

* step DAC
XSTEP AVDD AVSS ISTEP HALF HALFB Q0 Q0B Q1 Q1B Q2 Q2B Q3 Q3B LEAD LEADB BUS1 BUS2 step_dac

* ratio trim, between the step DAC and the diodes
XRATIO AVDD AVSS IRATIO BUS1 BUS2 D1 D2 EMITTER RTP0 RTP0B RTP1 RTP1B RTP2 RTP2B RTP3 RTP3B RTP4 RTP4B
+ RTN0 RTN0B RTN1 RTN1B RTN2 RTN2B RTN3 RTN3B RTN4 RTN4B RTN5 RTN5B ratio_trim

* Gilbert gain cell
* Q3's and Q4's collectors come out to the core's level, so that a bench finds them under one
* name in the schematic and in the extracted core.
XQUAD AVDD AVSS D1 D2 EMITTER TAIL RET IQUAD CP CN COLLECTOR_P COLLECTOR_N gilbert_quad

* sign commutator
* The quad draws its signal current out of the drains, so a positive word sends CP's current
* to the negative summing node.
XCOMMUTATOR AVDD AVSS CP CN SN SP S SB commutator

.ends olidec_core
