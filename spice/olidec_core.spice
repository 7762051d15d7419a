* Olidec drawn core
* The matched devices and the high-impedance nodes: step DAC array, quad with cascodes and return, commutator.

.subckt olidec_core AVDD AVSS ISTEP IQUAD TAIL RET SP SN HALF HALFB Q0 Q0B Q1 Q1B Q2 Q2B Q3 Q3B LEAD LEADB S SB

* step DAC
XSTEP AVDD AVSS ISTEP HALF HALFB Q0 Q0B Q1 Q1B Q2 Q2B Q3 Q3B LEAD LEADB D1 D2 step_dac

* Gilbert gain cell
XQUAD AVDD AVSS D1 D2 TAIL RET IQUAD CP CN gilbert_quad

* sign commutator
* The quad draws its signal current out of the drains, so a positive word sends CP's current
* to the negative summing node.
XCOMMUTATOR AVDD AVSS CP CN SN SP S SB commutator

* estimated wire loads inside the core
XWD1 D1 AVSS cparasitic c=30f
XWD2 D2 AVSS cparasitic c=30f
XWCP CP AVSS cparasitic c=30f
XWCN CN AVSS cparasitic c=30f
.ends olidec_core
