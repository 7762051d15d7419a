* Step DAC
* Typed out by spice/step_dac.tcl; change the script, not this file.
.subckt step_dac AVDD AVSS IBIAS HALF HALFB Q0 Q0B Q1 Q1B Q2 Q2B Q3 Q3B LEAD LEADB D1 D2

* Reference diode
* The resistor drops the cascode gate below the mirror gate so that every
* mirror device sees the same source-drain voltage as the reference.
XRREF gate IBIAS AVSS rppd w=0.5u l=60u b=0 $ sets mirror source-drain voltage near 0.4 V
XMREF1 ref1 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ unit of 0.5 uA, 20 units for 10 uA
XCREF1 gate IBIAS ref1 AVDD sg13_hv_pmos w=2u l=1u $ unit cascode, matches cell cascodes
XMREF2 ref2 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ unit of 0.5 uA, 20 units for 10 uA
XCREF2 gate IBIAS ref2 AVDD sg13_hv_pmos w=2u l=1u $ unit cascode, matches cell cascodes
XMREF3 ref3 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ unit of 0.5 uA, 20 units for 10 uA
XCREF3 gate IBIAS ref3 AVDD sg13_hv_pmos w=2u l=1u $ unit cascode, matches cell cascodes
XMREF4 ref4 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ unit of 0.5 uA, 20 units for 10 uA
XCREF4 gate IBIAS ref4 AVDD sg13_hv_pmos w=2u l=1u $ unit cascode, matches cell cascodes
XMREF5 ref5 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ unit of 0.5 uA, 20 units for 10 uA
XCREF5 gate IBIAS ref5 AVDD sg13_hv_pmos w=2u l=1u $ unit cascode, matches cell cascodes
XMREF6 ref6 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ unit of 0.5 uA, 20 units for 10 uA
XCREF6 gate IBIAS ref6 AVDD sg13_hv_pmos w=2u l=1u $ unit cascode, matches cell cascodes
XMREF7 ref7 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ unit of 0.5 uA, 20 units for 10 uA
XCREF7 gate IBIAS ref7 AVDD sg13_hv_pmos w=2u l=1u $ unit cascode, matches cell cascodes
XMREF8 ref8 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ unit of 0.5 uA, 20 units for 10 uA
XCREF8 gate IBIAS ref8 AVDD sg13_hv_pmos w=2u l=1u $ unit cascode, matches cell cascodes
XMREF9 ref9 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ unit of 0.5 uA, 20 units for 10 uA
XCREF9 gate IBIAS ref9 AVDD sg13_hv_pmos w=2u l=1u $ unit cascode, matches cell cascodes
XMREF10 ref10 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ unit of 0.5 uA, 20 units for 10 uA
XCREF10 gate IBIAS ref10 AVDD sg13_hv_pmos w=2u l=1u $ unit cascode, matches cell cascodes
XMREF11 ref11 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ unit of 0.5 uA, 20 units for 10 uA
XCREF11 gate IBIAS ref11 AVDD sg13_hv_pmos w=2u l=1u $ unit cascode, matches cell cascodes
XMREF12 ref12 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ unit of 0.5 uA, 20 units for 10 uA
XCREF12 gate IBIAS ref12 AVDD sg13_hv_pmos w=2u l=1u $ unit cascode, matches cell cascodes
XMREF13 ref13 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ unit of 0.5 uA, 20 units for 10 uA
XCREF13 gate IBIAS ref13 AVDD sg13_hv_pmos w=2u l=1u $ unit cascode, matches cell cascodes
XMREF14 ref14 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ unit of 0.5 uA, 20 units for 10 uA
XCREF14 gate IBIAS ref14 AVDD sg13_hv_pmos w=2u l=1u $ unit cascode, matches cell cascodes
XMREF15 ref15 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ unit of 0.5 uA, 20 units for 10 uA
XCREF15 gate IBIAS ref15 AVDD sg13_hv_pmos w=2u l=1u $ unit cascode, matches cell cascodes
XMREF16 ref16 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ unit of 0.5 uA, 20 units for 10 uA
XCREF16 gate IBIAS ref16 AVDD sg13_hv_pmos w=2u l=1u $ unit cascode, matches cell cascodes
XMREF17 ref17 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ unit of 0.5 uA, 20 units for 10 uA
XCREF17 gate IBIAS ref17 AVDD sg13_hv_pmos w=2u l=1u $ unit cascode, matches cell cascodes
XMREF18 ref18 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ unit of 0.5 uA, 20 units for 10 uA
XCREF18 gate IBIAS ref18 AVDD sg13_hv_pmos w=2u l=1u $ unit cascode, matches cell cascodes
XMREF19 ref19 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ unit of 0.5 uA, 20 units for 10 uA
XCREF19 gate IBIAS ref19 AVDD sg13_hv_pmos w=2u l=1u $ unit cascode, matches cell cascodes
XMREF20 ref20 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ unit of 0.5 uA, 20 units for 10 uA
XCREF20 gate IBIAS ref20 AVDD sg13_hv_pmos w=2u l=1u $ unit cascode, matches cell cascodes

* Fixed cells into D1
XMFIXONE1 fixone1 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCFIXONE1 D1 IBIAS fixone1 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMFIXONE2 fixone2 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCFIXONE2 D1 IBIAS fixone2 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMFIXONE3 fixone3 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCFIXONE3 D1 IBIAS fixone3 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMFIXONE4 fixone4 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCFIXONE4 D1 IBIAS fixone4 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMFIXONE5 fixone5 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCFIXONE5 D1 IBIAS fixone5 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMFIXONE6 fixone6 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCFIXONE6 D1 IBIAS fixone6 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMFIXONE7 fixone7 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCFIXONE7 D1 IBIAS fixone7 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMFIXONE8 fixone8 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCFIXONE8 D1 IBIAS fixone8 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMFIXONE9 fixone9 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCFIXONE9 D1 IBIAS fixone9 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMFIXONE10 fixone10 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCFIXONE10 D1 IBIAS fixone10 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMFIXONE11 fixone11 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCFIXONE11 D1 IBIAS fixone11 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMFIXONE12 fixone12 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCFIXONE12 D1 IBIAS fixone12 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMFIXONE13 fixone13 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCFIXONE13 D1 IBIAS fixone13 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMFIXONE14 fixone14 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCFIXONE14 D1 IBIAS fixone14 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMFIXONE15 fixone15 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCFIXONE15 D1 IBIAS fixone15 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMFIXONE16 fixone16 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCFIXONE16 D1 IBIAS fixone16 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMFIXONE17 fixone17 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCFIXONE17 D1 IBIAS fixone17 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMFIXONE18 fixone18 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCFIXONE18 D1 IBIAS fixone18 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMFIXONE19 fixone19 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCFIXONE19 D1 IBIAS fixone19 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMFIXONE20 fixone20 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCFIXONE20 D1 IBIAS fixone20 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMFIXONE21 fixone21 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCFIXONE21 D1 IBIAS fixone21 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMFIXONE22 fixone22 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCFIXONE22 D1 IBIAS fixone22 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMFIXONE23 fixone23 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCFIXONE23 D1 IBIAS fixone23 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMFIXONE24 fixone24 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCFIXONE24 D1 IBIAS fixone24 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMFIXONE25 fixone25 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCFIXONE25 D1 IBIAS fixone25 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMFIXONE26 fixone26 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCFIXONE26 D1 IBIAS fixone26 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMFIXONE27 fixone27 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCFIXONE27 D1 IBIAS fixone27 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMFIXONE28 fixone28 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCFIXONE28 D1 IBIAS fixone28 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMFIXONE29 fixone29 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCFIXONE29 D1 IBIAS fixone29 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMFIXONE30 fixone30 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCFIXONE30 D1 IBIAS fixone30 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMFIXONE31 fixone31 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCFIXONE31 D1 IBIAS fixone31 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMFIXONE32 fixone32 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCFIXONE32 D1 IBIAS fixone32 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMFIXONE33 fixone33 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCFIXONE33 D1 IBIAS fixone33 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMFIXONE34 fixone34 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCFIXONE34 D1 IBIAS fixone34 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMFIXONE35 fixone35 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCFIXONE35 D1 IBIAS fixone35 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMFIXONE36 fixone36 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCFIXONE36 D1 IBIAS fixone36 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMFIXONE37 fixone37 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCFIXONE37 D1 IBIAS fixone37 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMFIXONE38 fixone38 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCFIXONE38 D1 IBIAS fixone38 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMFIXONE39 fixone39 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCFIXONE39 D1 IBIAS fixone39 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMFIXONE40 fixone40 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCFIXONE40 D1 IBIAS fixone40 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMFIXONE41 fixone41 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCFIXONE41 D1 IBIAS fixone41 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMFIXONE42 fixone42 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCFIXONE42 D1 IBIAS fixone42 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMFIXONE43 fixone43 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCFIXONE43 D1 IBIAS fixone43 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMFIXONE44 fixone44 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCFIXONE44 D1 IBIAS fixone44 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMFIXONE45 fixone45 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCFIXONE45 D1 IBIAS fixone45 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMFIXONE46 fixone46 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCFIXONE46 D1 IBIAS fixone46 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMFIXONE47 fixone47 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCFIXONE47 D1 IBIAS fixone47 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMFIXONE48 fixone48 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCFIXONE48 D1 IBIAS fixone48 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMFIXONE49 fixone49 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCFIXONE49 D1 IBIAS fixone49 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMFIXONE50 fixone50 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCFIXONE50 D1 IBIAS fixone50 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMFIXONE51 fixone51 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCFIXONE51 D1 IBIAS fixone51 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMFIXONE52 fixone52 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCFIXONE52 D1 IBIAS fixone52 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMFIXONE53 fixone53 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCFIXONE53 D1 IBIAS fixone53 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMFIXONE54 fixone54 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCFIXONE54 D1 IBIAS fixone54 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMFIXONE55 fixone55 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCFIXONE55 D1 IBIAS fixone55 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMFIXONE56 fixone56 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCFIXONE56 D1 IBIAS fixone56 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMFIXONE57 fixone57 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCFIXONE57 D1 IBIAS fixone57 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMFIXONE58 fixone58 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCFIXONE58 D1 IBIAS fixone58 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMFIXONE59 fixone59 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCFIXONE59 D1 IBIAS fixone59 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMFIXONE60 fixone60 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCFIXONE60 D1 IBIAS fixone60 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMFIXONE61 fixone61 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCFIXONE61 D1 IBIAS fixone61 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMFIXONE62 fixone62 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCFIXONE62 D1 IBIAS fixone62 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMFIXONE63 fixone63 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCFIXONE63 D1 IBIAS fixone63 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMFIXONE64 fixone64 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCFIXONE64 D1 IBIAS fixone64 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom

* Fixed cell into D2
XMFIXTWO1 fixtwo1 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCFIXTWO1 D2 IBIAS fixtwo1 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom

* Steered cells of HALF
XMHALF1 half1 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCHALF1 steer_half IBIAS half1 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XSHALFONE D1 HALFB steer_half AVDD sg13_hv_pmos w=2u l=0.45u ng=1 $ steers to D1 when HALF is high, 2u per 4 cells
XSHALFTWO D2 HALF steer_half AVDD sg13_hv_pmos w=2u l=0.45u ng=1 $ steers to D2 when HALF is low

* Steered cells of Q0
XMQ01 q01 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCQ01 steer_q0 IBIAS q01 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMQ02 q02 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCQ02 steer_q0 IBIAS q02 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XSQ0ONE D1 Q0B steer_q0 AVDD sg13_hv_pmos w=2u l=0.45u ng=1 $ steers to D1 when Q0 is high, 2u per 4 cells
XSQ0TWO D2 Q0 steer_q0 AVDD sg13_hv_pmos w=2u l=0.45u ng=1 $ steers to D2 when Q0 is low

* Steered cells of Q1
XMQ11 q11 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCQ11 steer_q1 IBIAS q11 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMQ12 q12 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCQ12 steer_q1 IBIAS q12 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMQ13 q13 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCQ13 steer_q1 IBIAS q13 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMQ14 q14 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCQ14 steer_q1 IBIAS q14 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XSQ1ONE D1 Q1B steer_q1 AVDD sg13_hv_pmos w=2u l=0.45u ng=1 $ steers to D1 when Q1 is high, 2u per 4 cells
XSQ1TWO D2 Q1 steer_q1 AVDD sg13_hv_pmos w=2u l=0.45u ng=1 $ steers to D2 when Q1 is low

* Steered cells of Q2
XMQ21 q21 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCQ21 steer_q2 IBIAS q21 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMQ22 q22 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCQ22 steer_q2 IBIAS q22 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMQ23 q23 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCQ23 steer_q2 IBIAS q23 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMQ24 q24 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCQ24 steer_q2 IBIAS q24 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMQ25 q25 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCQ25 steer_q2 IBIAS q25 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMQ26 q26 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCQ26 steer_q2 IBIAS q26 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMQ27 q27 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCQ27 steer_q2 IBIAS q27 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMQ28 q28 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCQ28 steer_q2 IBIAS q28 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XSQ2ONE D1 Q2B steer_q2 AVDD sg13_hv_pmos w=4u l=0.45u ng=2 $ steers to D1 when Q2 is high, 2u per 4 cells
XSQ2TWO D2 Q2 steer_q2 AVDD sg13_hv_pmos w=4u l=0.45u ng=2 $ steers to D2 when Q2 is low

* Steered cells of Q3
XMQ31 q31 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCQ31 steer_q3 IBIAS q31 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMQ32 q32 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCQ32 steer_q3 IBIAS q32 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMQ33 q33 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCQ33 steer_q3 IBIAS q33 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMQ34 q34 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCQ34 steer_q3 IBIAS q34 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMQ35 q35 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCQ35 steer_q3 IBIAS q35 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMQ36 q36 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCQ36 steer_q3 IBIAS q36 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMQ37 q37 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCQ37 steer_q3 IBIAS q37 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMQ38 q38 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCQ38 steer_q3 IBIAS q38 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMQ39 q39 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCQ39 steer_q3 IBIAS q39 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMQ310 q310 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCQ310 steer_q3 IBIAS q310 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMQ311 q311 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCQ311 steer_q3 IBIAS q311 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMQ312 q312 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCQ312 steer_q3 IBIAS q312 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMQ313 q313 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCQ313 steer_q3 IBIAS q313 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMQ314 q314 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCQ314 steer_q3 IBIAS q314 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMQ315 q315 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCQ315 steer_q3 IBIAS q315 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMQ316 q316 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCQ316 steer_q3 IBIAS q316 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XSQ3ONE D1 Q3B steer_q3 AVDD sg13_hv_pmos w=8u l=0.45u ng=4 $ steers to D1 when Q3 is high, 2u per 4 cells
XSQ3TWO D2 Q3 steer_q3 AVDD sg13_hv_pmos w=8u l=0.45u ng=4 $ steers to D2 when Q3 is low

* Steered cells of LEAD
XMLEAD1 lead1 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCLEAD1 steer_lead IBIAS lead1 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMLEAD2 lead2 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCLEAD2 steer_lead IBIAS lead2 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMLEAD3 lead3 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCLEAD3 steer_lead IBIAS lead3 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMLEAD4 lead4 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCLEAD4 steer_lead IBIAS lead4 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMLEAD5 lead5 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCLEAD5 steer_lead IBIAS lead5 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMLEAD6 lead6 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCLEAD6 steer_lead IBIAS lead6 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMLEAD7 lead7 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCLEAD7 steer_lead IBIAS lead7 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMLEAD8 lead8 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCLEAD8 steer_lead IBIAS lead8 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMLEAD9 lead9 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCLEAD9 steer_lead IBIAS lead9 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMLEAD10 lead10 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCLEAD10 steer_lead IBIAS lead10 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMLEAD11 lead11 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCLEAD11 steer_lead IBIAS lead11 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMLEAD12 lead12 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCLEAD12 steer_lead IBIAS lead12 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMLEAD13 lead13 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCLEAD13 steer_lead IBIAS lead13 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMLEAD14 lead14 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCLEAD14 steer_lead IBIAS lead14 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMLEAD15 lead15 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCLEAD15 steer_lead IBIAS lead15 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMLEAD16 lead16 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCLEAD16 steer_lead IBIAS lead16 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMLEAD17 lead17 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCLEAD17 steer_lead IBIAS lead17 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMLEAD18 lead18 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCLEAD18 steer_lead IBIAS lead18 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMLEAD19 lead19 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCLEAD19 steer_lead IBIAS lead19 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMLEAD20 lead20 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCLEAD20 steer_lead IBIAS lead20 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMLEAD21 lead21 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCLEAD21 steer_lead IBIAS lead21 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMLEAD22 lead22 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCLEAD22 steer_lead IBIAS lead22 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMLEAD23 lead23 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCLEAD23 steer_lead IBIAS lead23 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMLEAD24 lead24 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCLEAD24 steer_lead IBIAS lead24 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMLEAD25 lead25 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCLEAD25 steer_lead IBIAS lead25 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMLEAD26 lead26 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCLEAD26 steer_lead IBIAS lead26 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMLEAD27 lead27 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCLEAD27 steer_lead IBIAS lead27 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMLEAD28 lead28 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCLEAD28 steer_lead IBIAS lead28 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMLEAD29 lead29 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCLEAD29 steer_lead IBIAS lead29 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMLEAD30 lead30 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCLEAD30 steer_lead IBIAS lead30 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMLEAD31 lead31 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCLEAD31 steer_lead IBIAS lead31 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XMLEAD32 lead32 gate AVDD AVDD sg13_hv_pmos w=2u l=6u $ 0.5 uA cell, L=6u for output resistance
XCLEAD32 steer_lead IBIAS lead32 AVDD sg13_hv_pmos w=2u l=1u $ cascode, short L for headroom
XSLEADONE D1 LEADB steer_lead AVDD sg13_hv_pmos w=16u l=0.45u ng=8 $ steers to D1 when LEAD is high, 2u per 4 cells
XSLEADTWO D2 LEAD steer_lead AVDD sg13_hv_pmos w=16u l=0.45u ng=8 $ steers to D2 when LEAD is low

.ends step_dac
