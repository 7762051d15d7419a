* Chord source
* Typed out by spice/chord_source.tcl; change the script, not this file.
.subckt chord_source AVDD AVSS IREF K1 K1B K2 K2B K4 K4B K8 K8B K16 K16B K32 K32B K64 K64B GT0 GT0B GT1 GT1B GT2 GT2B GT3 GT3B GT4 GT4B TAIL RET IBOUT

* Input reference
* Each reference stack passes its current through a resistor from the cascode
* gate down to the mirror gate, which sets the mirror drain near 0.2 V.
XRIN IREF in_gate AVSS rppd w=0.5u l=40u b=0 $ 20 kOhm, mirror drain near 0.2 V
XMIN in_drain in_gate AVSS AVSS sg13_hv_nmos w=100u l=2u ng=20 $ 10 uA, moderate inversion
XCIN in_gate IREF in_drain AVSS sg13_hv_nmos w=200u l=1u ng=20 $ wide cascode for low saturation voltage

* Constant copy out of IBOUT
XMOUT out_drain in_gate AVSS AVSS sg13_hv_nmos w=100u l=2u ng=20 $ 10 uA copy
XCOUT IBOUT IREF out_drain AVSS sg13_hv_nmos w=200u l=1u ng=20 $ cascode

* Fixed part of the trimmed reference, 8.72 uA
XMFIX fix_drain in_gate AVSS AVSS sg13_hv_nmos w=87.2u l=2u ng=16 $ 8.72 uA, gain at GT = -16
XCFIX sum_cascode IREF fix_drain AVSS sg13_hv_nmos w=174.4u l=1u ng=16 $ cascode

* Gain trim cells of 0.08 uA steps, offset binary
XMTRIM0 trim0_drain in_gate AVSS AVSS sg13_hv_nmos w=0.8u l=2u $ 0.08 uA step
XCTRIM0 trim0_steer IREF trim0_drain AVSS sg13_hv_nmos w=1.6u l=1u $ cascode
XSTRIM0ON sum_cascode GT0 trim0_steer AVSS sg13_hv_nmos w=1u l=0.45u $ adds the step when GT0 is high
XSTRIM0OFF AVDD GT0B trim0_steer AVSS sg13_hv_nmos w=1u l=0.45u $ dumps the step otherwise
XMTRIM1 trim1_drain in_gate AVSS AVSS sg13_hv_nmos w=1.6u l=2u $ 0.16 uA step
XCTRIM1 trim1_steer IREF trim1_drain AVSS sg13_hv_nmos w=3.2u l=1u $ cascode
XSTRIM1ON sum_cascode GT1 trim1_steer AVSS sg13_hv_nmos w=1u l=0.45u $ adds the step when GT1 is high
XSTRIM1OFF AVDD GT1B trim1_steer AVSS sg13_hv_nmos w=1u l=0.45u $ dumps the step otherwise
XMTRIM2 trim2_drain in_gate AVSS AVSS sg13_hv_nmos w=3.2u l=2u $ 0.32 uA step
XCTRIM2 trim2_steer IREF trim2_drain AVSS sg13_hv_nmos w=6.4u l=1u $ cascode
XSTRIM2ON sum_cascode GT2 trim2_steer AVSS sg13_hv_nmos w=1u l=0.45u $ adds the step when GT2 is high
XSTRIM2OFF AVDD GT2B trim2_steer AVSS sg13_hv_nmos w=1u l=0.45u $ dumps the step otherwise
XMTRIM3 trim3_drain in_gate AVSS AVSS sg13_hv_nmos w=6.4u l=2u $ 0.64 uA step
XCTRIM3 trim3_steer IREF trim3_drain AVSS sg13_hv_nmos w=12.8u l=1u $ cascode
XSTRIM3ON sum_cascode GT3 trim3_steer AVSS sg13_hv_nmos w=1u l=0.45u $ adds the step when GT3 is high
XSTRIM3OFF AVDD GT3B trim3_steer AVSS sg13_hv_nmos w=1u l=0.45u $ dumps the step otherwise
XMTRIM4 trim4_drain in_gate AVSS AVSS sg13_hv_nmos w=12.8u l=2u $ 1.28 uA step
XCTRIM4 trim4_steer IREF trim4_drain AVSS sg13_hv_nmos w=25.6u l=1u $ cascode
XSTRIM4ON sum_cascode GT4B trim4_steer AVSS sg13_hv_nmos w=1u l=0.45u $ adds the step when GT4B is high
XSTRIM4OFF AVDD GT4 trim4_steer AVSS sg13_hv_nmos w=1u l=0.45u $ dumps the step otherwise

* Trimmed reference sum, PMOS diode
XRSUM sum_gate sum_cascode AVSS rppd w=0.5u l=40u b=0 $ sets the PMOS mirror drain near 0.2 V below AVDD
XMSUM sum_source sum_gate AVDD AVDD sg13_hv_pmos w=80u l=2u ng=8 $ 8.7 to 11.2 uA, moderate inversion
XCSUM sum_gate sum_cascode sum_source AVDD sg13_hv_pmos w=80u l=1u ng=8 $ cascode

* Copy of the trimmed reference into the unit mirror
* The sum diode lets through the current that charges the NMOS drains at sum_cascode,
* so its gate does not follow AVDD at 1 MHz. The copy takes its gate through a low-pass
* to AVDD, which keeps supply ripple out of the unit current.
XMCOPY copy_source copy_gate AVDD AVDD sg13_hv_pmos w=80u l=2u ng=8 $ matches the sum diode
XCCOPY unit_cascode sum_cascode copy_source AVDD sg13_hv_pmos w=80u l=1u ng=8 $ cascode
XRCOPY sum_gate copy_gate AVSS rppd w=0.5u l=200u b=0 $ 100 kOhm, carries no DC current
XCCOPYGATE copy_gate AVDD cap_cmim w=100u l=100u $ 15 pF to AVDD, pole near 100 kHz, bottom plate on AVDD

* Unit mirror reference, ten units of 1 uA
XRUNIT unit_cascode unit_gate AVSS rppd w=0.5u l=40u b=0 $ mirror drain near 0.2 V
XMREF1 unit_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit, moderate inversion for headroom
XMREF2 unit_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit, moderate inversion for headroom
XMREF3 unit_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit, moderate inversion for headroom
XMREF4 unit_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit, moderate inversion for headroom
XMREF5 unit_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit, moderate inversion for headroom
XMREF6 unit_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit, moderate inversion for headroom
XMREF7 unit_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit, moderate inversion for headroom
XMREF8 unit_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit, moderate inversion for headroom
XMREF9 unit_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit, moderate inversion for headroom
XMREF10 unit_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit, moderate inversion for headroom
XCREF unit_gate unit_cascode unit_drain AVSS sg13_hv_nmos w=200u l=1u ng=20 $ cascode, same density as branches

* Chord branches to the tail
* A branch that is not selected flows to AVDD, so the mirror never switches off.
XMTAIL1_1 tail1_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XCTAIL1 tail1_steer unit_cascode tail1_drain AVSS sg13_hv_nmos w=20u l=1u ng=2 $ cascode, 20u per unit
XSTAIL1ON TAIL K1 tail1_steer AVSS sg13_hv_nmos w=1u l=0.45u ng=1 $ selects k = 1
XSTAIL1OFF AVDD K1B tail1_steer AVSS sg13_hv_nmos w=1u l=0.45u ng=1 $ dumps k = 1
XMTAIL2_1 tail2_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL2_2 tail2_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XCTAIL2 tail2_steer unit_cascode tail2_drain AVSS sg13_hv_nmos w=40u l=1u ng=4 $ cascode, 20u per unit
XSTAIL2ON TAIL K2 tail2_steer AVSS sg13_hv_nmos w=2u l=0.45u ng=1 $ selects k = 2
XSTAIL2OFF AVDD K2B tail2_steer AVSS sg13_hv_nmos w=2u l=0.45u ng=1 $ dumps k = 2
XMTAIL4_1 tail4_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL4_2 tail4_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL4_3 tail4_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL4_4 tail4_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XCTAIL4 tail4_steer unit_cascode tail4_drain AVSS sg13_hv_nmos w=80u l=1u ng=8 $ cascode, 20u per unit
XSTAIL4ON TAIL K4 tail4_steer AVSS sg13_hv_nmos w=4u l=0.45u ng=1 $ selects k = 4
XSTAIL4OFF AVDD K4B tail4_steer AVSS sg13_hv_nmos w=4u l=0.45u ng=1 $ dumps k = 4
XMTAIL8_1 tail8_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL8_2 tail8_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL8_3 tail8_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL8_4 tail8_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL8_5 tail8_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL8_6 tail8_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL8_7 tail8_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL8_8 tail8_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XCTAIL8 tail8_steer unit_cascode tail8_drain AVSS sg13_hv_nmos w=160u l=1u ng=16 $ cascode, 20u per unit
XSTAIL8ON TAIL K8 tail8_steer AVSS sg13_hv_nmos w=8u l=0.45u ng=1 $ selects k = 8
XSTAIL8OFF AVDD K8B tail8_steer AVSS sg13_hv_nmos w=8u l=0.45u ng=1 $ dumps k = 8
XMTAIL16_1 tail16_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL16_2 tail16_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL16_3 tail16_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL16_4 tail16_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL16_5 tail16_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL16_6 tail16_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL16_7 tail16_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL16_8 tail16_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL16_9 tail16_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL16_10 tail16_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL16_11 tail16_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL16_12 tail16_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL16_13 tail16_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL16_14 tail16_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL16_15 tail16_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL16_16 tail16_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XCTAIL16 tail16_steer unit_cascode tail16_drain AVSS sg13_hv_nmos w=320u l=1u ng=32 $ cascode, 20u per unit
XSTAIL16ON TAIL K16 tail16_steer AVSS sg13_hv_nmos w=16u l=0.45u ng=2 $ selects k = 16
XSTAIL16OFF AVDD K16B tail16_steer AVSS sg13_hv_nmos w=16u l=0.45u ng=2 $ dumps k = 16
XMTAIL32_1 tail32_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL32_2 tail32_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL32_3 tail32_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL32_4 tail32_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL32_5 tail32_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL32_6 tail32_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL32_7 tail32_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL32_8 tail32_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL32_9 tail32_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL32_10 tail32_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL32_11 tail32_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL32_12 tail32_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL32_13 tail32_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL32_14 tail32_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL32_15 tail32_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL32_16 tail32_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL32_17 tail32_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL32_18 tail32_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL32_19 tail32_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL32_20 tail32_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL32_21 tail32_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL32_22 tail32_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL32_23 tail32_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL32_24 tail32_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL32_25 tail32_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL32_26 tail32_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL32_27 tail32_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL32_28 tail32_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL32_29 tail32_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL32_30 tail32_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL32_31 tail32_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL32_32 tail32_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XCTAIL32 tail32_steer unit_cascode tail32_drain AVSS sg13_hv_nmos w=640u l=1u ng=64 $ cascode, 20u per unit
XSTAIL32ON TAIL K32 tail32_steer AVSS sg13_hv_nmos w=32u l=0.45u ng=4 $ selects k = 32
XSTAIL32OFF AVDD K32B tail32_steer AVSS sg13_hv_nmos w=32u l=0.45u ng=4 $ dumps k = 32
XMTAIL64_1 tail64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL64_2 tail64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL64_3 tail64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL64_4 tail64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL64_5 tail64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL64_6 tail64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL64_7 tail64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL64_8 tail64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL64_9 tail64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL64_10 tail64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL64_11 tail64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL64_12 tail64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL64_13 tail64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL64_14 tail64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL64_15 tail64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL64_16 tail64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL64_17 tail64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL64_18 tail64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL64_19 tail64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL64_20 tail64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL64_21 tail64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL64_22 tail64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL64_23 tail64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL64_24 tail64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL64_25 tail64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL64_26 tail64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL64_27 tail64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL64_28 tail64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL64_29 tail64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL64_30 tail64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL64_31 tail64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL64_32 tail64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL64_33 tail64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL64_34 tail64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL64_35 tail64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL64_36 tail64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL64_37 tail64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL64_38 tail64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL64_39 tail64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL64_40 tail64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL64_41 tail64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL64_42 tail64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL64_43 tail64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL64_44 tail64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL64_45 tail64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL64_46 tail64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL64_47 tail64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL64_48 tail64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL64_49 tail64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL64_50 tail64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL64_51 tail64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL64_52 tail64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL64_53 tail64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL64_54 tail64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL64_55 tail64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL64_56 tail64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL64_57 tail64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL64_58 tail64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL64_59 tail64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL64_60 tail64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL64_61 tail64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL64_62 tail64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL64_63 tail64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMTAIL64_64 tail64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XCTAIL64 tail64_steer unit_cascode tail64_drain AVSS sg13_hv_nmos w=1280u l=1u ng=128 $ cascode, 20u per unit
XSTAIL64ON TAIL K64 tail64_steer AVSS sg13_hv_nmos w=64u l=0.45u ng=8 $ selects k = 64
XSTAIL64OFF AVDD K64B tail64_steer AVSS sg13_hv_nmos w=64u l=0.45u ng=8 $ dumps k = 64

* Twin chord branches to the return
XMRETURN1_1 return1_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XCRETURN1 return1_steer unit_cascode return1_drain AVSS sg13_hv_nmos w=20u l=1u ng=2 $ cascode, 20u per unit
XSRETURN1ON RET K1 return1_steer AVSS sg13_hv_nmos w=1u l=0.45u ng=1 $ selects k = 1
XSRETURN1OFF AVDD K1B return1_steer AVSS sg13_hv_nmos w=1u l=0.45u ng=1 $ dumps k = 1
XMRETURN2_1 return2_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN2_2 return2_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XCRETURN2 return2_steer unit_cascode return2_drain AVSS sg13_hv_nmos w=40u l=1u ng=4 $ cascode, 20u per unit
XSRETURN2ON RET K2 return2_steer AVSS sg13_hv_nmos w=2u l=0.45u ng=1 $ selects k = 2
XSRETURN2OFF AVDD K2B return2_steer AVSS sg13_hv_nmos w=2u l=0.45u ng=1 $ dumps k = 2
XMRETURN4_1 return4_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN4_2 return4_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN4_3 return4_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN4_4 return4_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XCRETURN4 return4_steer unit_cascode return4_drain AVSS sg13_hv_nmos w=80u l=1u ng=8 $ cascode, 20u per unit
XSRETURN4ON RET K4 return4_steer AVSS sg13_hv_nmos w=4u l=0.45u ng=1 $ selects k = 4
XSRETURN4OFF AVDD K4B return4_steer AVSS sg13_hv_nmos w=4u l=0.45u ng=1 $ dumps k = 4
XMRETURN8_1 return8_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN8_2 return8_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN8_3 return8_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN8_4 return8_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN8_5 return8_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN8_6 return8_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN8_7 return8_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN8_8 return8_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XCRETURN8 return8_steer unit_cascode return8_drain AVSS sg13_hv_nmos w=160u l=1u ng=16 $ cascode, 20u per unit
XSRETURN8ON RET K8 return8_steer AVSS sg13_hv_nmos w=8u l=0.45u ng=1 $ selects k = 8
XSRETURN8OFF AVDD K8B return8_steer AVSS sg13_hv_nmos w=8u l=0.45u ng=1 $ dumps k = 8
XMRETURN16_1 return16_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN16_2 return16_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN16_3 return16_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN16_4 return16_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN16_5 return16_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN16_6 return16_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN16_7 return16_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN16_8 return16_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN16_9 return16_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN16_10 return16_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN16_11 return16_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN16_12 return16_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN16_13 return16_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN16_14 return16_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN16_15 return16_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN16_16 return16_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XCRETURN16 return16_steer unit_cascode return16_drain AVSS sg13_hv_nmos w=320u l=1u ng=32 $ cascode, 20u per unit
XSRETURN16ON RET K16 return16_steer AVSS sg13_hv_nmos w=16u l=0.45u ng=2 $ selects k = 16
XSRETURN16OFF AVDD K16B return16_steer AVSS sg13_hv_nmos w=16u l=0.45u ng=2 $ dumps k = 16
XMRETURN32_1 return32_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN32_2 return32_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN32_3 return32_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN32_4 return32_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN32_5 return32_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN32_6 return32_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN32_7 return32_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN32_8 return32_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN32_9 return32_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN32_10 return32_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN32_11 return32_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN32_12 return32_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN32_13 return32_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN32_14 return32_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN32_15 return32_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN32_16 return32_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN32_17 return32_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN32_18 return32_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN32_19 return32_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN32_20 return32_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN32_21 return32_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN32_22 return32_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN32_23 return32_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN32_24 return32_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN32_25 return32_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN32_26 return32_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN32_27 return32_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN32_28 return32_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN32_29 return32_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN32_30 return32_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN32_31 return32_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN32_32 return32_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XCRETURN32 return32_steer unit_cascode return32_drain AVSS sg13_hv_nmos w=640u l=1u ng=64 $ cascode, 20u per unit
XSRETURN32ON RET K32 return32_steer AVSS sg13_hv_nmos w=32u l=0.45u ng=4 $ selects k = 32
XSRETURN32OFF AVDD K32B return32_steer AVSS sg13_hv_nmos w=32u l=0.45u ng=4 $ dumps k = 32
XMRETURN64_1 return64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN64_2 return64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN64_3 return64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN64_4 return64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN64_5 return64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN64_6 return64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN64_7 return64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN64_8 return64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN64_9 return64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN64_10 return64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN64_11 return64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN64_12 return64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN64_13 return64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN64_14 return64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN64_15 return64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN64_16 return64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN64_17 return64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN64_18 return64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN64_19 return64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN64_20 return64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN64_21 return64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN64_22 return64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN64_23 return64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN64_24 return64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN64_25 return64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN64_26 return64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN64_27 return64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN64_28 return64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN64_29 return64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN64_30 return64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN64_31 return64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN64_32 return64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN64_33 return64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN64_34 return64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN64_35 return64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN64_36 return64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN64_37 return64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN64_38 return64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN64_39 return64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN64_40 return64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN64_41 return64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN64_42 return64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN64_43 return64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN64_44 return64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN64_45 return64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN64_46 return64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN64_47 return64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN64_48 return64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN64_49 return64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN64_50 return64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN64_51 return64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN64_52 return64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN64_53 return64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN64_54 return64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN64_55 return64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN64_56 return64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN64_57 return64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN64_58 return64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN64_59 return64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN64_60 return64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN64_61 return64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN64_62 return64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN64_63 return64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XMRETURN64_64 return64_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=2u ng=2 $ 1 uA unit
XCRETURN64 return64_steer unit_cascode return64_drain AVSS sg13_hv_nmos w=1280u l=1u ng=128 $ cascode, 20u per unit
XSRETURN64ON RET K64 return64_steer AVSS sg13_hv_nmos w=64u l=0.45u ng=8 $ selects k = 64
XSRETURN64OFF AVDD K64B return64_steer AVSS sg13_hv_nmos w=64u l=0.45u ng=8 $ dumps k = 64

.ends chord_source
