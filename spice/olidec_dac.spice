* Olidec analog top

.subckt olidec_dac AVDD AVSS DVDD IREF VOCM OUTP OUTN PD SIGN KH K1 K2 K4 K8 K16 K32 K64 SUB Q0 Q1 Q2 Q3 LEAD HALF
+ GT0 GT1 GT2 GT3 GT4 OT0 OT1 OT2 OT3 OT4 RTP0 RTP1 RTP2 RTP3 RTP4 RTN0 RTN1 RTN2 RTN3 RTN4 RTN5

* level shifters, one for each decoded line
* The chord shifters run from the chord source's switch rail, a follower near 1.7 V, so
* every chord switch steers with its steer node near the tail level.
XLSSIGN DVDD AVDD AVSS SIGN S SB level_shifter
XLSKH DVDD SWITCH_RAIL AVSS KH KH_H KH_L level_shifter
XLSK1 DVDD SWITCH_RAIL AVSS K1 K1_H K1_L level_shifter
XLSK2 DVDD SWITCH_RAIL AVSS K2 K2_H K2_L level_shifter
XLSK4 DVDD SWITCH_RAIL AVSS K4 K4_H K4_L level_shifter
XLSK8 DVDD SWITCH_RAIL AVSS K8 K8_H K8_L level_shifter
XLSK16 DVDD SWITCH_RAIL AVSS K16 K16_H K16_L level_shifter
XLSK32 DVDD SWITCH_RAIL AVSS K32 K32_H K32_L level_shifter
XLSK64 DVDD SWITCH_RAIL AVSS K64 K64_H K64_L level_shifter
XLSSUB DVDD SWITCH_RAIL AVSS SUB SUB_H SUB_L level_shifter
XLSQ0 DVDD AVDD AVSS Q0 Q0_H Q0_L level_shifter
XLSQ1 DVDD AVDD AVSS Q1 Q1_H Q1_L level_shifter
XLSQ2 DVDD AVDD AVSS Q2 Q2_H Q2_L level_shifter
XLSQ3 DVDD AVDD AVSS Q3 Q3_H Q3_L level_shifter
XLSLEAD DVDD AVDD AVSS LEAD LEAD_H LEAD_L level_shifter
XLSHALF DVDD AVDD AVSS HALF HALF_H HALF_L level_shifter
XLSGT0 DVDD AVDD AVSS GT0 GT0_H GT0_L level_shifter
XLSGT1 DVDD AVDD AVSS GT1 GT1_H GT1_L level_shifter
XLSGT2 DVDD AVDD AVSS GT2 GT2_H GT2_L level_shifter
XLSGT3 DVDD AVDD AVSS GT3 GT3_H GT3_L level_shifter
XLSGT4 DVDD AVDD AVSS GT4 GT4_H GT4_L level_shifter
XLSOT0 DVDD AVDD AVSS OT0 OT0_H OT0_L level_shifter
XLSOT1 DVDD AVDD AVSS OT1 OT1_H OT1_L level_shifter
XLSOT2 DVDD AVDD AVSS OT2 OT2_H OT2_L level_shifter
XLSOT3 DVDD AVDD AVSS OT3 OT3_H OT3_L level_shifter
XLSOT4 DVDD AVDD AVSS OT4 OT4_H OT4_L level_shifter
XLSRTP0 DVDD AVDD AVSS RTP0 RTP0_H RTP0_L level_shifter
XLSRTP1 DVDD AVDD AVSS RTP1 RTP1_H RTP1_L level_shifter
XLSRTP2 DVDD AVDD AVSS RTP2 RTP2_H RTP2_L level_shifter
XLSRTP3 DVDD AVDD AVSS RTP3 RTP3_H RTP3_L level_shifter
XLSRTP4 DVDD AVDD AVSS RTP4 RTP4_H RTP4_L level_shifter
XLSRTN0 DVDD AVDD AVSS RTN0 RTN0_H RTN0_L level_shifter
XLSRTN1 DVDD AVDD AVSS RTN1 RTN1_H RTN1_L level_shifter
XLSRTN2 DVDD AVDD AVSS RTN2 RTN2_H RTN2_L level_shifter
XLSRTN3 DVDD AVDD AVSS RTN3 RTN3_H RTN3_L level_shifter
XLSRTN4 DVDD AVDD AVSS RTN4 RTN4_H RTN4_L level_shifter
XLSRTN5 DVDD AVDD AVSS RTN5 RTN5_H RTN5_L level_shifter
XLSPD DVDD AVDD AVSS PD PD_H PD_L level_shifter

* power-down sequencing
* EARLY releases the chord source's copy into the bias block, the bias, the step DAC, the tail
* and the converter. LATE releases the chord branches and the quad's cascode gates a few
* microseconds later, once the emitter node is up.
XPOWER AVDD AVSS PD_H PD_L EARLY EARLYB LATE LATEB power_control

* bias distribution
XBIAS AVDD AVSS IBIN ISTEP IQUAD IOTA IRATIO EARLY EARLYB LATE bias

* chord source
XCHORD AVDD AVSS IREF KH_H KH_L K1_H K1_L K2_H K2_L K4_H K4_L K8_H K8_L K16_H K16_L K32_H K32_L K64_H K64_L
+ SUB_H SUB_L GT0_H GT0_L GT1_H GT1_L GT2_H GT2_L GT3_H GT3_L GT4_H GT4_L TAIL RET CN EMITTER IBIN SWITCH_RAIL
+ EARLY EARLYB LATE LATEB chord_source

* drawn core
XCORE AVDD AVSS ISTEP IQUAD IRATIO TAIL RET EMITTER CN SP SN HALF_H HALF_L Q0_H Q0_L Q1_H Q1_L Q2_H Q2_L Q3_H Q3_L
+ LEAD_H LEAD_L S SB RTP0_H RTP0_L RTP1_H RTP1_L RTP2_H RTP2_L RTP3_H RTP3_L RTP4_H RTP4_L
+ RTN0_H RTN0_L RTN1_H RTN1_L RTN2_H RTN2_L RTN3_H RTN3_L RTN4_H RTN4_L RTN5_H RTN5_L olidec_core

* I/V converter
XIV AVDD AVSS SP SN OUTP OUTN VOCM IOTA OT0_H OT0_L OT1_H OT1_L OT2_H OT2_L OT3_H OT3_L OT4_H OT4_L
+ EARLY EARLYB iv_converter

* estimated wire loads between blocks
XWTAIL TAIL AVSS cparasitic c=60f
XWRET RET AVSS cparasitic c=40f
XWCN CN AVSS cparasitic c=40f
XWEMITTER EMITTER AVSS cparasitic c=40f
XWSP SP AVSS cparasitic c=50f
XWSN SN AVSS cparasitic c=50f
XWOUTP OUTP AVSS cparasitic c=40f
XWOUTN OUTN AVSS cparasitic c=40f
XWS S AVSS cparasitic c=20f
XWSB SB AVSS cparasitic c=20f
.ends olidec_dac
