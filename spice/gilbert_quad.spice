* Gilbert gain cell
.subckt gilbert_quad AVDD AVSS D1 D2 EMITTER TAIL RET IBIAS CP CN COLLECTOR_P COLLECTOR_N

* Diodes D1 and D2
XQD1_01 D1 D1 EMITTER AVSS npn13G2 Nx=1 $ diode D1, 1 of 16, Nx=1 so each draws its own area
XQD1_02 D1 D1 EMITTER AVSS npn13G2 Nx=1 $ diode D1, 2 of 16, Nx=1 so each draws its own area
XQD1_03 D1 D1 EMITTER AVSS npn13G2 Nx=1 $ diode D1, 3 of 16, Nx=1 so each draws its own area
XQD1_04 D1 D1 EMITTER AVSS npn13G2 Nx=1 $ diode D1, 4 of 16, Nx=1 so each draws its own area
XQD1_05 D1 D1 EMITTER AVSS npn13G2 Nx=1 $ diode D1, 5 of 16, Nx=1 so each draws its own area
XQD1_06 D1 D1 EMITTER AVSS npn13G2 Nx=1 $ diode D1, 6 of 16, Nx=1 so each draws its own area
XQD1_07 D1 D1 EMITTER AVSS npn13G2 Nx=1 $ diode D1, 7 of 16, Nx=1 so each draws its own area
XQD1_08 D1 D1 EMITTER AVSS npn13G2 Nx=1 $ diode D1, 8 of 16, Nx=1 so each draws its own area
XQD1_09 D1 D1 EMITTER AVSS npn13G2 Nx=1 $ diode D1, 9 of 16, Nx=1 so each draws its own area
XQD1_10 D1 D1 EMITTER AVSS npn13G2 Nx=1 $ diode D1, 10 of 16, Nx=1 so each draws its own area
XQD1_11 D1 D1 EMITTER AVSS npn13G2 Nx=1 $ diode D1, 11 of 16, Nx=1 so each draws its own area
XQD1_12 D1 D1 EMITTER AVSS npn13G2 Nx=1 $ diode D1, 12 of 16, Nx=1 so each draws its own area
XQD1_13 D1 D1 EMITTER AVSS npn13G2 Nx=1 $ diode D1, 13 of 16, Nx=1 so each draws its own area
XQD1_14 D1 D1 EMITTER AVSS npn13G2 Nx=1 $ diode D1, 14 of 16, Nx=1 so each draws its own area
XQD1_15 D1 D1 EMITTER AVSS npn13G2 Nx=1 $ diode D1, 15 of 16, Nx=1 so each draws its own area
XQD1_16 D1 D1 EMITTER AVSS npn13G2 Nx=1 $ diode D1, 16 of 16, Nx=1 so each draws its own area
XQD2_01 D2 D2 EMITTER AVSS npn13G2 Nx=1 $ diode D2, 1 of 16, Nx=1 so each draws its own area
XQD2_02 D2 D2 EMITTER AVSS npn13G2 Nx=1 $ diode D2, 2 of 16, Nx=1 so each draws its own area
XQD2_03 D2 D2 EMITTER AVSS npn13G2 Nx=1 $ diode D2, 3 of 16, Nx=1 so each draws its own area
XQD2_04 D2 D2 EMITTER AVSS npn13G2 Nx=1 $ diode D2, 4 of 16, Nx=1 so each draws its own area
XQD2_05 D2 D2 EMITTER AVSS npn13G2 Nx=1 $ diode D2, 5 of 16, Nx=1 so each draws its own area
XQD2_06 D2 D2 EMITTER AVSS npn13G2 Nx=1 $ diode D2, 6 of 16, Nx=1 so each draws its own area
XQD2_07 D2 D2 EMITTER AVSS npn13G2 Nx=1 $ diode D2, 7 of 16, Nx=1 so each draws its own area
XQD2_08 D2 D2 EMITTER AVSS npn13G2 Nx=1 $ diode D2, 8 of 16, Nx=1 so each draws its own area
XQD2_09 D2 D2 EMITTER AVSS npn13G2 Nx=1 $ diode D2, 9 of 16, Nx=1 so each draws its own area
XQD2_10 D2 D2 EMITTER AVSS npn13G2 Nx=1 $ diode D2, 10 of 16, Nx=1 so each draws its own area
XQD2_11 D2 D2 EMITTER AVSS npn13G2 Nx=1 $ diode D2, 11 of 16, Nx=1 so each draws its own area
XQD2_12 D2 D2 EMITTER AVSS npn13G2 Nx=1 $ diode D2, 12 of 16, Nx=1 so each draws its own area
XQD2_13 D2 D2 EMITTER AVSS npn13G2 Nx=1 $ diode D2, 13 of 16, Nx=1 so each draws its own area
XQD2_14 D2 D2 EMITTER AVSS npn13G2 Nx=1 $ diode D2, 14 of 16, Nx=1 so each draws its own area
XQD2_15 D2 D2 EMITTER AVSS npn13G2 Nx=1 $ diode D2, 15 of 16, Nx=1 so each draws its own area
XQD2_16 D2 D2 EMITTER AVSS npn13G2 Nx=1 $ diode D2, 16 of 16, Nx=1 so each draws its own area

* Emitter sink
* The step DAC current follows IREF, which tracks 1/R, so this drop follows the
* reference voltage rather than the resistor corner.
XRE EMITTER AVSS AVSS rppd w=2u l=60u b=0 $ about 8 kOhm, 0.5 V at 64 uA

* Pair Q3 and Q4
XQ3_01 COLLECTOR_P D1 TAIL AVSS npn13G2 Nx=1 $ Q3, 1 of 16, Nx=1 so each draws its own area
XQ3_02 COLLECTOR_P D1 TAIL AVSS npn13G2 Nx=1 $ Q3, 2 of 16, Nx=1 so each draws its own area
XQ3_03 COLLECTOR_P D1 TAIL AVSS npn13G2 Nx=1 $ Q3, 3 of 16, Nx=1 so each draws its own area
XQ3_04 COLLECTOR_P D1 TAIL AVSS npn13G2 Nx=1 $ Q3, 4 of 16, Nx=1 so each draws its own area
XQ3_05 COLLECTOR_P D1 TAIL AVSS npn13G2 Nx=1 $ Q3, 5 of 16, Nx=1 so each draws its own area
XQ3_06 COLLECTOR_P D1 TAIL AVSS npn13G2 Nx=1 $ Q3, 6 of 16, Nx=1 so each draws its own area
XQ3_07 COLLECTOR_P D1 TAIL AVSS npn13G2 Nx=1 $ Q3, 7 of 16, Nx=1 so each draws its own area
XQ3_08 COLLECTOR_P D1 TAIL AVSS npn13G2 Nx=1 $ Q3, 8 of 16, Nx=1 so each draws its own area
XQ3_09 COLLECTOR_P D1 TAIL AVSS npn13G2 Nx=1 $ Q3, 9 of 16, Nx=1 so each draws its own area
XQ3_10 COLLECTOR_P D1 TAIL AVSS npn13G2 Nx=1 $ Q3, 10 of 16, Nx=1 so each draws its own area
XQ3_11 COLLECTOR_P D1 TAIL AVSS npn13G2 Nx=1 $ Q3, 11 of 16, Nx=1 so each draws its own area
XQ3_12 COLLECTOR_P D1 TAIL AVSS npn13G2 Nx=1 $ Q3, 12 of 16, Nx=1 so each draws its own area
XQ3_13 COLLECTOR_P D1 TAIL AVSS npn13G2 Nx=1 $ Q3, 13 of 16, Nx=1 so each draws its own area
XQ3_14 COLLECTOR_P D1 TAIL AVSS npn13G2 Nx=1 $ Q3, 14 of 16, Nx=1 so each draws its own area
XQ3_15 COLLECTOR_P D1 TAIL AVSS npn13G2 Nx=1 $ Q3, 15 of 16, Nx=1 so each draws its own area
XQ3_16 COLLECTOR_P D1 TAIL AVSS npn13G2 Nx=1 $ Q3, 16 of 16, Nx=1 so each draws its own area
XQ4_01 COLLECTOR_N D2 TAIL AVSS npn13G2 Nx=1 $ Q4, 1 of 16, Nx=1 so each draws its own area
XQ4_02 COLLECTOR_N D2 TAIL AVSS npn13G2 Nx=1 $ Q4, 2 of 16, Nx=1 so each draws its own area
XQ4_03 COLLECTOR_N D2 TAIL AVSS npn13G2 Nx=1 $ Q4, 3 of 16, Nx=1 so each draws its own area
XQ4_04 COLLECTOR_N D2 TAIL AVSS npn13G2 Nx=1 $ Q4, 4 of 16, Nx=1 so each draws its own area
XQ4_05 COLLECTOR_N D2 TAIL AVSS npn13G2 Nx=1 $ Q4, 5 of 16, Nx=1 so each draws its own area
XQ4_06 COLLECTOR_N D2 TAIL AVSS npn13G2 Nx=1 $ Q4, 6 of 16, Nx=1 so each draws its own area
XQ4_07 COLLECTOR_N D2 TAIL AVSS npn13G2 Nx=1 $ Q4, 7 of 16, Nx=1 so each draws its own area
XQ4_08 COLLECTOR_N D2 TAIL AVSS npn13G2 Nx=1 $ Q4, 8 of 16, Nx=1 so each draws its own area
XQ4_09 COLLECTOR_N D2 TAIL AVSS npn13G2 Nx=1 $ Q4, 9 of 16, Nx=1 so each draws its own area
XQ4_10 COLLECTOR_N D2 TAIL AVSS npn13G2 Nx=1 $ Q4, 10 of 16, Nx=1 so each draws its own area
XQ4_11 COLLECTOR_N D2 TAIL AVSS npn13G2 Nx=1 $ Q4, 11 of 16, Nx=1 so each draws its own area
XQ4_12 COLLECTOR_N D2 TAIL AVSS npn13G2 Nx=1 $ Q4, 12 of 16, Nx=1 so each draws its own area
XQ4_13 COLLECTOR_N D2 TAIL AVSS npn13G2 Nx=1 $ Q4, 13 of 16, Nx=1 so each draws its own area
XQ4_14 COLLECTOR_N D2 TAIL AVSS npn13G2 Nx=1 $ Q4, 14 of 16, Nx=1 so each draws its own area
XQ4_15 COLLECTOR_N D2 TAIL AVSS npn13G2 Nx=1 $ Q4, 15 of 16, Nx=1 so each draws its own area
XQ4_16 COLLECTOR_N D2 TAIL AVSS npn13G2 Nx=1 $ Q4, 16 of 16, Nx=1 so each draws its own area

* Collector cascodes
XMCP CP IBIAS COLLECTOR_P AVSS sg13_hv_nmos w=40u l=0.5u ng=4 $ wide, so VGS moves under 0.3 V from 10 nA to 64 uA
XMCN CN IBIAS COLLECTOR_N AVSS sg13_hv_nmos w=40u l=0.5u ng=4 $ matches XMCP

* Cascode gate replica
XMGR IBIAS IBIAS stack_middle AVSS sg13_hv_nmos w=40u l=0.5u ng=4 $ cascode replica at 10 uA
XMGL stack_middle stack_middle AVSS AVSS sg13_hv_nmos w=1.2u l=2.5u $ sets the collector level, about 1.2 V at 10 uA

* Return cascode bias
XMPS return_bias stack_middle AVSS AVSS sg13_hv_nmos w=1.2u l=2.5u $ copies the 10 uA of XMGL
XMPT return_bias_top return_bias_top AVDD AVDD sg13_hv_pmos w=40u l=1u ng=4 $ about 0.7 V, the VSD left to the return tops
XMPC return_bias return_bias return_bias_top AVDD sg13_hv_pmos w=40u l=1u ng=4 $ cascode replica, same size as the return cascodes

* Return diode at RET
XMRD1 return_diode RET AVDD AVDD sg13_hv_pmos w=40u l=4u ng=4 $ diode unit 1 of 2, long and wide for matching and 0.6 V VSD
XMRD2 return_diode RET AVDD AVDD sg13_hv_pmos w=40u l=4u ng=4 $ diode unit 2 of 2
XMRC1 RET return_bias return_diode AVDD sg13_hv_pmos w=40u l=1u ng=4 $ diode cascode unit 1 of 2
XMRC2 RET return_bias return_diode AVDD sg13_hv_pmos w=40u l=1u ng=4 $ diode cascode unit 2 of 2

* Return halves into CP and CN
XMRP return_p RET AVDD AVDD sg13_hv_pmos w=40u l=4u ng=4 $ one unit, k u/2
XMRN return_n RET AVDD AVDD sg13_hv_pmos w=40u l=4u ng=4 $ one unit, k u/2
XMRCP CP return_bias return_p AVDD sg13_hv_pmos w=40u l=1u ng=4 $ cascode, output resistance against the CP level
XMRCN CN return_bias return_n AVDD sg13_hv_pmos w=40u l=1u ng=4 $ cascode, matches XMRCP
.ends gilbert_quad
