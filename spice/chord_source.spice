* Chord source
* Typed out by spice/chord_source.tcl; change the script, not this file.
.subckt chord_source AVDD AVSS IREF KH KHB K1 K1B K2 K2B K4 K4B K8 K8B K16 K16B K32 K32B K64 K64B SUB SUBB GT0 GT0B GT1 GT1B GT2 GT2B GT3 GT3B GT4 GT4B TAIL RET SUBTRACT EMITTER IBOUT SWITCH_RAIL EARLY EARLYB LATE LATEB

* Input reference
* Each reference stack passes its current through a resistor from the cascode
* gate down to the mirror gate, which sets the mirror drain near 0.2 V.
XRIN IREF in_gate AVSS rppd w=0.5u l=40u b=0 $ 20 kOhm, mirror drain near 0.2 V
XMIN in_drain in_gate AVSS AVSS sg13_hv_nmos w=300u l=6u ng=20 $ 10 uA, moderate inversion, L=6u like the trim cells
XCIN in_gate IREF in_drain AVSS sg13_hv_nmos w=200u l=1u ng=20 $ wide cascode for low saturation voltage

* Cascode lines of the reference copies
XSOUTPASS IREF EARLYB out_cascode AVSS sg13_hv_nmos w=2u l=0.45u $ passes IREF, no DC current
XSOUTCUT out_cascode EARLY AVSS AVSS sg13_hv_nmos w=1u l=0.45u $ cuts the copy into IBOUT in power-down
XSFIXPASS IREF LATEB fix_cascode AVSS sg13_hv_nmos w=2u l=0.45u $ passes IREF, no DC current
XSFIXCUT fix_cascode LATE AVSS AVSS sg13_hv_nmos w=1u l=0.45u $ cuts the trimmed reference in power-down

* Upper cascode line
XMUPPERIN upper_mirror in_gate AVSS AVSS sg13_hv_nmos w=150u l=6u ng=10 $ 5 uA, half the input diode
XCUPPERIN upper_pgate out_cascode upper_mirror AVSS sg13_hv_nmos w=100u l=1u ng=10 $ cascode, cut with the copy into IBOUT
XMUPPERDIODE upper_pgate upper_pgate AVDD AVDD sg13_hv_pmos w=40u l=2u ng=4 $ 5 uA, moderate inversion
XMUPPERCOPY upper_gate upper_pgate AVDD AVDD sg13_hv_pmos w=40u l=2u ng=4 $ 5 uA into the line
XMUPPERGATE upper_gate upper_gate upper_level AVSS sg13_hv_nmos w=100u l=1u ng=10 $ diode at 50 nA/um like the upper cascodes
XRUPPER upper_level AVSS AVSS rppd w=0.5u l=480u b=0 $ 240 kOhm, 1.2 V at 5 uA
XCUPPERHOLD upper_gate AVSS cap_cmim w=20u l=20u $ 0.6 pF, holds the line against the upper cascodes' gate-drain coupling

* Constant copy out of IBOUT
XMOUT out_drain in_gate AVSS AVSS sg13_hv_nmos w=300u l=6u ng=20 $ 10 uA copy
XCOUT out_lower out_cascode out_drain AVSS sg13_hv_nmos w=200u l=1u ng=20 $ cascode
XCOUTUPPER IBOUT upper_gate out_lower AVSS sg13_hv_nmos w=200u l=1u ng=20 $ upper cascode, holds XCOUT near 1.2 V

* Fixed part of the trimmed reference, 8.72 uA
XMFIX fix_drain in_gate AVSS AVSS sg13_hv_nmos w=261.6u l=6u ng=16 $ 8.72 uA, gain at GT = -16
XCFIX sum_lower fix_cascode fix_drain AVSS sg13_hv_nmos w=174.4u l=1u ng=16 $ cascode

* Gain trim cells of 0.08 uA steps, offset binary
XMTRIM0 trim0_drain in_gate AVSS AVSS sg13_hv_nmos w=2.4u l=6u $ 0.08 uA step
XCTRIM0 trim0_steer fix_cascode trim0_drain AVSS sg13_hv_nmos w=4.8u l=1u $ cascode
XSTRIM0ON sum_lower GT0 trim0_steer AVSS sg13_hv_nmos w=1u l=0.45u $ adds the step when GT0 is high
XSTRIM0OFF AVDD GT0B trim0_steer AVSS sg13_hv_nmos w=1u l=0.45u $ dumps the step otherwise
XMTRIM1 trim1_drain in_gate AVSS AVSS sg13_hv_nmos w=4.8u l=6u $ 0.16 uA step
XCTRIM1 trim1_steer fix_cascode trim1_drain AVSS sg13_hv_nmos w=9.6u l=1u $ cascode
XSTRIM1ON sum_lower GT1 trim1_steer AVSS sg13_hv_nmos w=1u l=0.45u $ adds the step when GT1 is high
XSTRIM1OFF AVDD GT1B trim1_steer AVSS sg13_hv_nmos w=1u l=0.45u $ dumps the step otherwise
XMTRIM2 trim2_drain in_gate AVSS AVSS sg13_hv_nmos w=9.6u l=6u $ 0.32 uA step
XCTRIM2 trim2_steer fix_cascode trim2_drain AVSS sg13_hv_nmos w=19.2u l=1u $ cascode
XSTRIM2ON sum_lower GT2 trim2_steer AVSS sg13_hv_nmos w=1u l=0.45u $ adds the step when GT2 is high
XSTRIM2OFF AVDD GT2B trim2_steer AVSS sg13_hv_nmos w=1u l=0.45u $ dumps the step otherwise
XMTRIM3 trim3_drain in_gate AVSS AVSS sg13_hv_nmos w=19.2u l=6u $ 0.64 uA step
XCTRIM3 trim3_steer fix_cascode trim3_drain AVSS sg13_hv_nmos w=38.4u l=1u $ cascode
XSTRIM3ON sum_lower GT3 trim3_steer AVSS sg13_hv_nmos w=1u l=0.45u $ adds the step when GT3 is high
XSTRIM3OFF AVDD GT3B trim3_steer AVSS sg13_hv_nmos w=1u l=0.45u $ dumps the step otherwise
XMTRIM4 trim4_drain in_gate AVSS AVSS sg13_hv_nmos w=38.4u l=6u $ 1.28 uA step
XCTRIM4 trim4_steer fix_cascode trim4_drain AVSS sg13_hv_nmos w=76.8u l=1u $ cascode
XSTRIM4ON sum_lower GT4B trim4_steer AVSS sg13_hv_nmos w=1u l=0.45u $ adds the step when GT4B is high
XSTRIM4OFF AVDD GT4 trim4_steer AVSS sg13_hv_nmos w=1u l=0.45u $ dumps the step otherwise

* Upper cascode of the trimmed reference
XCSUMUPPER sum_cascode upper_gate sum_lower AVSS sg13_hv_nmos w=200u l=1u ng=20 $ 10 uA at 50 nA/um, holds the lower cascodes near 1.2 V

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
XRCOPY sum_gate copy_gate AVSS rppd w=0.5u l=100u b=0 $ 50 kOhm, carries no DC current, 0.75 us with XCCOPYGATE
XCCOPYGATE copy_gate AVDD cap_cmim w=100u l=100u $ 15 pF to AVDD, pole near 200 kHz, bottom plate on AVDD

* Unit mirror reference, ten units of 1 uA
XRUNIT unit_cascode unit_gate AVSS rppd w=0.5u l=40u b=0 $ mirror drain near 0.2 V
XMREF unit_drain unit_gate AVSS AVSS sg13_hv_nmos w=100u l=10u ng=20 $ ten 1 uA units
XCREF unit_gate unit_cascode unit_drain AVSS sg13_hv_nmos w=200u l=1u ng=20 $ cascode, same density as branches

* Switch rail
XMRAILSOURCE rail_source copy_gate AVDD AVDD sg13_hv_pmos w=80u l=2u ng=8 $ copy of the trimmed reference, about 10 uA
XCRAILSOURCE rail_gate sum_cascode rail_source AVDD sg13_hv_pmos w=80u l=1u ng=8 $ cascode
XMRAILFOLLOWER_REPLICA rail_gate rail_gate rail_replica AVSS sg13_hv_nmos w=5u l=1u $ follower replica, 2 uA per um like the follower
XMRAILSWITCH_REPLICA rail_replica rail_replica steer_replica AVSS sg13_hv_nmos w=10u l=0.45u $ switch replica, 1 uA per um like every chord switch
XRRAILSTEER steer_replica AVSS AVSS rppd w=0.5u l=130u b=0 $ 65 kOhm, steer level near 0.65 V
XMRAILFOLLOWER AVDD rail_gate SWITCH_RAIL AVSS sg13_hv_nmos w=10u l=1u ng=2 $ follower, 20 uA
XRRAILLOAD SWITCH_RAIL AVSS AVSS rppd w=0.5u l=155u b=0 $ 77 kOhm, 20 uA of follower bias
XCRAILDECOUPLE SWITCH_RAIL AVSS cap_cmim w=100u l=100u $ 15 pF, holds the rail within 70 mV while two lines rise

* Chord branches to the tail
* A branch that is not selected flows to AVDD, so the mirror never switches off.
XMTAIL1 tail1_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=10u ng=2 $ one unit of 1 uA
XCTAIL1 tail1_steer unit_cascode tail1_drain AVSS sg13_hv_nmos w=20u l=1u ng=2 $ cascode, 20u per unit
XSTAIL1ON TAIL K1 tail1_steer AVSS sg13_hv_nmos w=1u l=0.45u ng=1 $ selects k = 1
XSTAIL1OFF AVDD K1B tail1_steer AVSS sg13_hv_nmos w=1u l=0.45u ng=1 $ dumps k = 1
XMTAIL2 tail2_drain unit_gate AVSS AVSS sg13_hv_nmos w=20u l=10u ng=4 $ 2 units of 1 uA
XCTAIL2 tail2_steer unit_cascode tail2_drain AVSS sg13_hv_nmos w=40u l=1u ng=4 $ cascode, 20u per unit
XSTAIL2ON TAIL K2 tail2_steer AVSS sg13_hv_nmos w=2u l=0.45u ng=1 $ selects k = 2
XSTAIL2OFF AVDD K2B tail2_steer AVSS sg13_hv_nmos w=2u l=0.45u ng=1 $ dumps k = 2
XMTAIL4 tail4_drain unit_gate AVSS AVSS sg13_hv_nmos w=40u l=10u ng=8 $ 4 units of 1 uA
XCTAIL4 tail4_steer unit_cascode tail4_drain AVSS sg13_hv_nmos w=80u l=1u ng=8 $ cascode, 20u per unit
XSTAIL4ON TAIL K4 tail4_steer AVSS sg13_hv_nmos w=4u l=0.45u ng=1 $ selects k = 4
XSTAIL4OFF AVDD K4B tail4_steer AVSS sg13_hv_nmos w=4u l=0.45u ng=1 $ dumps k = 4
XMTAIL8 tail8_drain unit_gate AVSS AVSS sg13_hv_nmos w=80u l=10u ng=16 $ 8 units of 1 uA
XCTAIL8 tail8_steer unit_cascode tail8_drain AVSS sg13_hv_nmos w=160u l=1u ng=16 $ cascode, 20u per unit
XSTAIL8ON TAIL K8 tail8_steer AVSS sg13_hv_nmos w=8u l=0.45u ng=1 $ selects k = 8
XSTAIL8OFF AVDD K8B tail8_steer AVSS sg13_hv_nmos w=8u l=0.45u ng=1 $ dumps k = 8
XMTAIL16 tail16_drain unit_gate AVSS AVSS sg13_hv_nmos w=160u l=10u ng=32 $ 16 units of 1 uA
XCTAIL16 tail16_steer unit_cascode tail16_drain AVSS sg13_hv_nmos w=320u l=1u ng=32 $ cascode, 20u per unit
XSTAIL16ON TAIL K16 tail16_steer AVSS sg13_hv_nmos w=16u l=0.45u ng=2 $ selects k = 16
XSTAIL16OFF AVDD K16B tail16_steer AVSS sg13_hv_nmos w=16u l=0.45u ng=2 $ dumps k = 16
XMTAIL32 tail32_drain unit_gate AVSS AVSS sg13_hv_nmos w=320u l=10u ng=64 $ 32 units of 1 uA
XCTAIL32 tail32_steer unit_cascode tail32_drain AVSS sg13_hv_nmos w=640u l=1u ng=64 $ cascode, 20u per unit
XSTAIL32ON TAIL K32 tail32_steer AVSS sg13_hv_nmos w=32u l=0.45u ng=4 $ selects k = 32
XSTAIL32OFF AVDD K32B tail32_steer AVSS sg13_hv_nmos w=32u l=0.45u ng=4 $ dumps k = 32
XMTAIL64 tail64_drain unit_gate AVSS AVSS sg13_hv_nmos w=640u l=10u ng=128 $ 64 units of 1 uA
XCTAIL64 tail64_steer unit_cascode tail64_drain AVSS sg13_hv_nmos w=1280u l=1u ng=128 $ cascode, 20u per unit
XSTAIL64ON TAIL K64 tail64_steer AVSS sg13_hv_nmos w=64u l=0.45u ng=8 $ selects k = 64
XSTAIL64OFF AVDD K64B tail64_steer AVSS sg13_hv_nmos w=64u l=0.45u ng=8 $ dumps k = 64

* Twin chord branches to the return
XMRETURN1 return1_drain unit_gate AVSS AVSS sg13_hv_nmos w=10u l=10u ng=2 $ one unit of 1 uA
XCRETURN1 return1_steer unit_cascode return1_drain AVSS sg13_hv_nmos w=20u l=1u ng=2 $ cascode, 20u per unit
XSRETURN1ON RET K1 return1_steer AVSS sg13_hv_nmos w=1u l=0.45u ng=1 $ selects k = 1
XSRETURN1OFF AVDD K1B return1_steer AVSS sg13_hv_nmos w=1u l=0.45u ng=1 $ dumps k = 1
XMRETURN2 return2_drain unit_gate AVSS AVSS sg13_hv_nmos w=20u l=10u ng=4 $ 2 units of 1 uA
XCRETURN2 return2_steer unit_cascode return2_drain AVSS sg13_hv_nmos w=40u l=1u ng=4 $ cascode, 20u per unit
XSRETURN2ON RET K2 return2_steer AVSS sg13_hv_nmos w=2u l=0.45u ng=1 $ selects k = 2
XSRETURN2OFF AVDD K2B return2_steer AVSS sg13_hv_nmos w=2u l=0.45u ng=1 $ dumps k = 2
XMRETURN4 return4_drain unit_gate AVSS AVSS sg13_hv_nmos w=40u l=10u ng=8 $ 4 units of 1 uA
XCRETURN4 return4_steer unit_cascode return4_drain AVSS sg13_hv_nmos w=80u l=1u ng=8 $ cascode, 20u per unit
XSRETURN4ON RET K4 return4_steer AVSS sg13_hv_nmos w=4u l=0.45u ng=1 $ selects k = 4
XSRETURN4OFF AVDD K4B return4_steer AVSS sg13_hv_nmos w=4u l=0.45u ng=1 $ dumps k = 4
XMRETURN8 return8_drain unit_gate AVSS AVSS sg13_hv_nmos w=80u l=10u ng=16 $ 8 units of 1 uA
XCRETURN8 return8_steer unit_cascode return8_drain AVSS sg13_hv_nmos w=160u l=1u ng=16 $ cascode, 20u per unit
XSRETURN8ON RET K8 return8_steer AVSS sg13_hv_nmos w=8u l=0.45u ng=1 $ selects k = 8
XSRETURN8OFF AVDD K8B return8_steer AVSS sg13_hv_nmos w=8u l=0.45u ng=1 $ dumps k = 8
XMRETURN16 return16_drain unit_gate AVSS AVSS sg13_hv_nmos w=160u l=10u ng=32 $ 16 units of 1 uA
XCRETURN16 return16_steer unit_cascode return16_drain AVSS sg13_hv_nmos w=320u l=1u ng=32 $ cascode, 20u per unit
XSRETURN16ON RET K16 return16_steer AVSS sg13_hv_nmos w=16u l=0.45u ng=2 $ selects k = 16
XSRETURN16OFF AVDD K16B return16_steer AVSS sg13_hv_nmos w=16u l=0.45u ng=2 $ dumps k = 16
XMRETURN32 return32_drain unit_gate AVSS AVSS sg13_hv_nmos w=320u l=10u ng=64 $ 32 units of 1 uA
XCRETURN32 return32_steer unit_cascode return32_drain AVSS sg13_hv_nmos w=640u l=1u ng=64 $ cascode, 20u per unit
XSRETURN32ON RET K32 return32_steer AVSS sg13_hv_nmos w=32u l=0.45u ng=4 $ selects k = 32
XSRETURN32OFF AVDD K32B return32_steer AVSS sg13_hv_nmos w=32u l=0.45u ng=4 $ dumps k = 32
XMRETURN64 return64_drain unit_gate AVSS AVSS sg13_hv_nmos w=640u l=10u ng=128 $ 64 units of 1 uA
XCRETURN64 return64_steer unit_cascode return64_drain AVSS sg13_hv_nmos w=1280u l=1u ng=128 $ cascode, 20u per unit
XSRETURN64ON RET K64 return64_steer AVSS sg13_hv_nmos w=64u l=0.45u ng=8 $ selects k = 64
XSRETURN64OFF AVDD K64B return64_steer AVSS sg13_hv_nmos w=64u l=0.45u ng=8 $ dumps k = 64

* Half unit to the tail, mu-law chord 0
XMTAILH tailh_drain unit_gate AVSS AVSS sg13_hv_nmos w=5u l=10u ng=1 $ half unit, one finger of the unit
XCTAILH tailh_steer unit_cascode tailh_drain AVSS sg13_hv_nmos w=10u l=1u ng=1 $ cascode, 20u per unit
XSTAILHON TAIL KH tailh_steer AVSS sg13_hv_nmos w=0.5u l=0.45u $ selects k = 0.5
XSTAILHOFF AVDD KHB tailh_steer AVSS sg13_hv_nmos w=0.5u l=0.45u $ dumps k = 0.5

* Half unit to the return, mu-law chord 0
XMRETURNH returnh_drain unit_gate AVSS AVSS sg13_hv_nmos w=5u l=10u ng=1 $ half unit, one finger of the unit
XCRETURNH returnh_steer unit_cascode returnh_drain AVSS sg13_hv_nmos w=10u l=1u ng=1 $ cascode, 20u per unit
XSRETURNHON RET KH returnh_steer AVSS sg13_hv_nmos w=0.5u l=0.45u $ selects k = 0.5
XSRETURNHOFF AVDD KHB returnh_steer AVSS sg13_hv_nmos w=0.5u l=0.45u $ dumps k = 0.5

* Zero subtraction sink from CN, 33/128 of a unit
XMSUBTRACTA subtract_drain unit_gate subtract_middle AVSS sg13_hv_nmos w=5u l=9.87u ng=1 $ upper finger of the stack
XMSUBTRACTB subtract_middle unit_gate AVSS AVSS sg13_hv_nmos w=5u l=9.87u ng=1 $ lower finger of the stack
XCSUBTRACT subtract_steer unit_cascode subtract_drain AVSS sg13_hv_nmos w=5.16u l=1u ng=1 $ cascode, 20u per unit
XSSUBTRACTON SUBTRACT SUB subtract_steer AVSS sg13_hv_nmos w=0.5u l=0.45u $ selects the subtraction in mu-law
XSSUBTRACTOFF AVDD SUBB subtract_steer AVSS sg13_hv_nmos w=0.5u l=0.45u $ dumps it in A-law

* Zero subtraction twin into the return, 33/128 of a unit
XMSUBRETURNA subreturn_drain unit_gate subreturn_middle AVSS sg13_hv_nmos w=5u l=9.87u ng=1 $ upper finger of the stack
XMSUBRETURNB subreturn_middle unit_gate AVSS AVSS sg13_hv_nmos w=5u l=9.87u ng=1 $ lower finger of the stack
XCSUBRETURN subreturn_steer unit_cascode subreturn_drain AVSS sg13_hv_nmos w=5.16u l=1u ng=1 $ cascode, 20u per unit
XSSUBRETURNON RET SUB subreturn_steer AVSS sg13_hv_nmos w=0.5u l=0.45u $ selects the subtraction in mu-law
XSSUBRETURNOFF AVDD SUBB subreturn_steer AVSS sg13_hv_nmos w=0.5u l=0.45u $ dumps it in A-law

* Power-down
XSSUMCUT sum_gate LATEB AVDD AVDD sg13_hv_pmos w=1u l=0.45u $ cuts the sum diode and its copies, the copy gate follows through XRCOPY
XSUPPERCUT upper_pgate EARLYB AVDD AVDD sg13_hv_pmos w=1u l=0.45u $ cuts the upper cascode line
XSUNITCUT unit_gate LATE AVSS AVSS sg13_hv_nmos w=1u l=0.45u $ cuts every chord branch
XSRAILCUT rail_gate LATE AVSS AVSS sg13_hv_nmos w=1u l=0.45u $ turns the rail follower off
XSRETURNCUT RET LATEB AVDD AVDD sg13_hv_pmos w=1u l=0.45u $ cuts the return mirror in the core
XSTAILHOLD TAIL EARLY EMITTER AVSS sg13_hv_nmos w=1u l=0.45u $ joins the tail to the emitter node

.ends chord_source
