* Step DAC
* Typed out by spice/step_dac.tcl; change the script, not this file.
.subckt step_dac AVDD AVSS IBIAS HALF HALFB Q0 Q0B Q1 Q1B Q2 Q2B Q3 Q3B LEAD LEADB D1 D2

* Reference diode
* The resistor drops the cascode gate below the mirror gate so that every
* mirror device sees the same source-drain voltage as the reference.
XRREF gate IBIAS AVSS rppd w=0.5u l=60u b=0 $ sets mirror source-drain voltage near 0.4 V
XMREF reference gate AVDD AVDD sg13_hv_pmos w=40u l=6u ng=20 $ 20 cells of 0.5 uA for 10 uA
XCREF gate IBIAS reference AVDD sg13_hv_pmos w=40u l=1u ng=20 $ cascode of the 20 cells, matches the cell cascodes

* Fixed cells into D1
XMFIXONE fixone_drain gate AVDD AVDD sg13_hv_pmos w=128u l=6u ng=64 $ 64 cells of 0.5 uA, L=6u for output resistance
XCFIXONE D1 IBIAS fixone_drain AVDD sg13_hv_pmos w=128u l=1u ng=64 $ cascode of the 64 cells, short L for headroom

* Fixed cell into D2
XMFIXTWO fixtwo_drain gate AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 $ one cell of 0.5 uA, L=6u for output resistance
XCFIXTWO D2 IBIAS fixtwo_drain AVDD sg13_hv_pmos w=2u l=1u ng=1 $ cascode of the one cell, short L for headroom

* Steered cells of HALF
XMHALF half_drain gate AVDD AVDD sg13_hv_pmos w=2u l=6u ng=1 $ one cell of 0.5 uA, L=6u for output resistance
XCHALF steer_half IBIAS half_drain AVDD sg13_hv_pmos w=2u l=1u ng=1 $ cascode of the one cell, short L for headroom
XSHALFONE D1 HALFB steer_half AVDD sg13_hv_pmos w=2u l=0.45u ng=1 $ steers to D1 when HALF is high, 2u per 4 cells
XSHALFTWO D2 HALF steer_half AVDD sg13_hv_pmos w=2u l=0.45u ng=1 $ steers to D2 when HALF is low

* Steered cells of Q0
XMQ0 q0_drain gate AVDD AVDD sg13_hv_pmos w=4u l=6u ng=2 $ 2 cells of 0.5 uA, L=6u for output resistance
XCQ0 steer_q0 IBIAS q0_drain AVDD sg13_hv_pmos w=4u l=1u ng=2 $ cascode of the 2 cells, short L for headroom
XSQ0ONE D1 Q0B steer_q0 AVDD sg13_hv_pmos w=2u l=0.45u ng=1 $ steers to D1 when Q0 is high, 2u per 4 cells
XSQ0TWO D2 Q0 steer_q0 AVDD sg13_hv_pmos w=2u l=0.45u ng=1 $ steers to D2 when Q0 is low

* Steered cells of Q1
XMQ1 q1_drain gate AVDD AVDD sg13_hv_pmos w=8u l=6u ng=4 $ 4 cells of 0.5 uA, L=6u for output resistance
XCQ1 steer_q1 IBIAS q1_drain AVDD sg13_hv_pmos w=8u l=1u ng=4 $ cascode of the 4 cells, short L for headroom
XSQ1ONE D1 Q1B steer_q1 AVDD sg13_hv_pmos w=2u l=0.45u ng=1 $ steers to D1 when Q1 is high, 2u per 4 cells
XSQ1TWO D2 Q1 steer_q1 AVDD sg13_hv_pmos w=2u l=0.45u ng=1 $ steers to D2 when Q1 is low

* Steered cells of Q2
XMQ2 q2_drain gate AVDD AVDD sg13_hv_pmos w=16u l=6u ng=8 $ 8 cells of 0.5 uA, L=6u for output resistance
XCQ2 steer_q2 IBIAS q2_drain AVDD sg13_hv_pmos w=16u l=1u ng=8 $ cascode of the 8 cells, short L for headroom
XSQ2ONE D1 Q2B steer_q2 AVDD sg13_hv_pmos w=4u l=0.45u ng=2 $ steers to D1 when Q2 is high, 2u per 4 cells
XSQ2TWO D2 Q2 steer_q2 AVDD sg13_hv_pmos w=4u l=0.45u ng=2 $ steers to D2 when Q2 is low

* Steered cells of Q3
XMQ3 q3_drain gate AVDD AVDD sg13_hv_pmos w=32u l=6u ng=16 $ 16 cells of 0.5 uA, L=6u for output resistance
XCQ3 steer_q3 IBIAS q3_drain AVDD sg13_hv_pmos w=32u l=1u ng=16 $ cascode of the 16 cells, short L for headroom
XSQ3ONE D1 Q3B steer_q3 AVDD sg13_hv_pmos w=8u l=0.45u ng=4 $ steers to D1 when Q3 is high, 2u per 4 cells
XSQ3TWO D2 Q3 steer_q3 AVDD sg13_hv_pmos w=8u l=0.45u ng=4 $ steers to D2 when Q3 is low

* Steered cells of LEAD
XMLEAD lead_drain gate AVDD AVDD sg13_hv_pmos w=64u l=6u ng=32 $ 32 cells of 0.5 uA, L=6u for output resistance
XCLEAD steer_lead IBIAS lead_drain AVDD sg13_hv_pmos w=64u l=1u ng=32 $ cascode of the 32 cells, short L for headroom
XSLEADONE D1 LEADB steer_lead AVDD sg13_hv_pmos w=16u l=0.45u ng=8 $ steers to D1 when LEAD is high, 2u per 4 cells
XSLEADTWO D2 LEAD steer_lead AVDD sg13_hv_pmos w=16u l=0.45u ng=8 $ steers to D2 when LEAD is low

.ends step_dac
