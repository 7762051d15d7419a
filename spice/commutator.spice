* Sign commutator
.subckt commutator AVDD AVSS CP CN SP SN S SB

* Switches
* Tie each switch's well to its summing-node side, which stays at 1.65 V, so
* the switch has no body effect and 1.65 V of gate drive at any supply.
XMSTP CP gate_straight SP SP sg13_hv_pmos w=8u l=0.45u $ straight, CP to SP, about 1.3 kOhm, 40 mV at 31.5 uA
XMSTN CN gate_straight SN SN sg13_hv_pmos w=8u l=0.45u $ straight, CN to SN, matches XMSTP
XMXP CP gate_cross SN SN sg13_hv_pmos w=8u l=0.45u $ cross, CP to SN, matches XMSTP
XMXN CN gate_cross SP SP sg13_hv_pmos w=8u l=0.45u $ cross, CN to SP, matches XMSTP

* Overlap driver
* Release a pair only after the other pair's gate has reached AVSS and passed
* through the feedback delay, so both pairs conduct during a sign change.
XMNSP1 nor_straight_top S AVDD AVDD sg13_hv_pmos w=4u l=0.45u $ NOR series top
XMNSP2 nor_straight feedback_cross nor_straight_top AVDD sg13_hv_pmos w=4u l=0.45u $ NOR series bottom
XMNSN1 nor_straight S AVSS AVSS sg13_hv_nmos w=1u l=0.45u $ NOR pull-down on S
XMNSN2 nor_straight feedback_cross AVSS AVSS sg13_hv_nmos w=1u l=0.45u $ NOR pull-down on the feedback
XMNXP1 nor_cross_top SB AVDD AVDD sg13_hv_pmos w=4u l=0.45u $ NOR series top
XMNXP2 nor_cross feedback_straight nor_cross_top AVDD sg13_hv_pmos w=4u l=0.45u $ NOR series bottom
XMNXN1 nor_cross SB AVSS AVSS sg13_hv_nmos w=1u l=0.45u $ NOR pull-down on SB
XMNXN2 nor_cross feedback_straight AVSS AVSS sg13_hv_nmos w=1u l=0.45u $ NOR pull-down on the feedback

* Gate buffers
XMBSP1 buffer_straight nor_straight AVDD AVDD sg13_hv_pmos w=2u l=0.45u $ first stage
XMBSN1 buffer_straight nor_straight AVSS AVSS sg13_hv_nmos w=1u l=0.45u $ first stage
XMBSP2 gate_straight buffer_straight AVDD AVDD sg13_hv_pmos w=1u l=1u $ slow gate edge, less charge kick into the drains
XMBSN2 gate_straight buffer_straight AVSS AVSS sg13_hv_nmos w=0.5u l=1u $ slow gate edge, less charge kick into the drains
XMBXP1 buffer_cross nor_cross AVDD AVDD sg13_hv_pmos w=2u l=0.45u $ first stage
XMBXN1 buffer_cross nor_cross AVSS AVSS sg13_hv_nmos w=1u l=0.45u $ first stage
XMBXP2 gate_cross buffer_cross AVDD AVDD sg13_hv_pmos w=1u l=1u $ slow gate edge, less charge kick into the drains
XMBXN2 gate_cross buffer_cross AVSS AVSS sg13_hv_nmos w=0.5u l=1u $ slow gate edge, less charge kick into the drains

* Feedback delays
XMDSP1 delay_straight gate_straight AVDD AVDD sg13_hv_pmos w=1u l=1u $ slow stage, sets the overlap
XMDSN1 delay_straight gate_straight AVSS AVSS sg13_hv_nmos w=0.5u l=1u $ slow stage, sets the overlap
XMDSP2 feedback_straight delay_straight AVDD AVDD sg13_hv_pmos w=1u l=1u $ slow stage, sets the overlap
XMDSN2 feedback_straight delay_straight AVSS AVSS sg13_hv_nmos w=0.5u l=1u $ slow stage, sets the overlap
XMDXP1 delay_cross gate_cross AVDD AVDD sg13_hv_pmos w=1u l=1u $ slow stage, sets the overlap
XMDXN1 delay_cross gate_cross AVSS AVSS sg13_hv_nmos w=0.5u l=1u $ slow stage, sets the overlap
XMDXP2 feedback_cross delay_cross AVDD AVDD sg13_hv_pmos w=1u l=1u $ slow stage, sets the overlap
XMDXN2 feedback_cross delay_cross AVSS AVSS sg13_hv_nmos w=0.5u l=1u $ slow stage, sets the overlap
.ends commutator
