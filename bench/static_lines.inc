* Olidec static decoded lines
* Each line is driven at DVDD or 0 through a logic cell's drive resistance.
* The deck sets the levels with .param lines after this include (default: word 0xD5).

.param l_sign=1 l_half=1 l_lead=0 l_k1=1 l_k2=0 l_k4=0 l_k8=0 l_k16=0 l_k32=0 l_k64=0
.param l_q0=0 l_q1=0 l_q2=0 l_q3=0
.param l_gt0=0 l_gt1=0 l_gt2=0 l_gt3=0 l_gt4=0 l_ot0=0 l_ot1=0 l_ot2=0 l_ot3=0 l_ot4=0

VIN_SIGN in_SIGN 0 dc {l_sign*dvdd}
RIN_SIGN in_SIGN SIGN 2k
VIN_HALF in_HALF 0 dc {l_half*dvdd}
RIN_HALF in_HALF HALF 2k
VIN_LEAD in_LEAD 0 dc {l_lead*dvdd}
RIN_LEAD in_LEAD LEAD 2k
VIN_K1 in_K1 0 dc {l_k1*dvdd}
RIN_K1 in_K1 K1 2k
VIN_K2 in_K2 0 dc {l_k2*dvdd}
RIN_K2 in_K2 K2 2k
VIN_K4 in_K4 0 dc {l_k4*dvdd}
RIN_K4 in_K4 K4 2k
VIN_K8 in_K8 0 dc {l_k8*dvdd}
RIN_K8 in_K8 K8 2k
VIN_K16 in_K16 0 dc {l_k16*dvdd}
RIN_K16 in_K16 K16 2k
VIN_K32 in_K32 0 dc {l_k32*dvdd}
RIN_K32 in_K32 K32 2k
VIN_K64 in_K64 0 dc {l_k64*dvdd}
RIN_K64 in_K64 K64 2k
VIN_Q0 in_Q0 0 dc {l_q0*dvdd}
RIN_Q0 in_Q0 Q0 2k
VIN_Q1 in_Q1 0 dc {l_q1*dvdd}
RIN_Q1 in_Q1 Q1 2k
VIN_Q2 in_Q2 0 dc {l_q2*dvdd}
RIN_Q2 in_Q2 Q2 2k
VIN_Q3 in_Q3 0 dc {l_q3*dvdd}
RIN_Q3 in_Q3 Q3 2k
VIN_GT0 in_GT0 0 dc {l_gt0*dvdd}
RIN_GT0 in_GT0 GT0 2k
VIN_GT1 in_GT1 0 dc {l_gt1*dvdd}
RIN_GT1 in_GT1 GT1 2k
VIN_GT2 in_GT2 0 dc {l_gt2*dvdd}
RIN_GT2 in_GT2 GT2 2k
VIN_GT3 in_GT3 0 dc {l_gt3*dvdd}
RIN_GT3 in_GT3 GT3 2k
VIN_GT4 in_GT4 0 dc {l_gt4*dvdd}
RIN_GT4 in_GT4 GT4 2k
VIN_OT0 in_OT0 0 dc {l_ot0*dvdd}
RIN_OT0 in_OT0 OT0 2k
VIN_OT1 in_OT1 0 dc {l_ot1*dvdd}
RIN_OT1 in_OT1 OT1 2k
VIN_OT2 in_OT2 0 dc {l_ot2*dvdd}
RIN_OT2 in_OT2 OT2 2k
VIN_OT3 in_OT3 0 dc {l_ot3*dvdd}
RIN_OT3 in_OT3 OT3 2k
VIN_OT4 in_OT4 0 dc {l_ot4*dvdd}
RIN_OT4 in_OT4 OT4 2k
