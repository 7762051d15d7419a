* Olidec input register in the bench
* The deck gives clk, rst_n, load, law and pcm7 to pcm0 as DVDD-level sources.
* All three trims stay at zero, since the chain benches judge untrimmed levels.

VTRIM trim_zero 0 dc 0

* register in Icarus, through bridges with a standard cell's edges and drive
.model logic_in adc_bridge(in_low = {0.3 * dvdd} in_high = {0.7 * dvdd} rise_delay = 10p fall_delay = 10p)
.model logic_out dac_bridge(out_low = 0 out_high = {dvdd} t_rise = 200p t_fall = 200p)
.model input_register d_cosim simulation = "ivlng" sim_args = ["$ROOT/build/rtl/olidec_reg.vvp"]
AIN [clk rst_n load law pcm7 pcm6 pcm5 pcm4 pcm3 pcm2 pcm1 pcm0 trim_zero trim_zero trim_zero trim_zero trim_zero
+ trim_zero trim_zero trim_zero trim_zero trim_zero trim_zero trim_zero trim_zero trim_zero trim_zero trim_zero]
+ [d_clk d_rst_n d_load d_law d_pcm7 d_pcm6 d_pcm5 d_pcm4 d_pcm3 d_pcm2 d_pcm1 d_pcm0 d_gt4 d_gt3 d_gt2 d_gt1 d_gt0
+ d_ot4 d_ot3 d_ot2 d_ot1 d_ot0 d_rt5 d_rt4 d_rt3 d_rt2 d_rt1 d_rt0] logic_in
AREG [d_clk d_rst_n d_load d_law d_pcm7 d_pcm6 d_pcm5 d_pcm4 d_pcm3 d_pcm2 d_pcm1 d_pcm0 d_gt4 d_gt3 d_gt2 d_gt1 d_gt0
+ d_ot4 d_ot3 d_ot2 d_ot1 d_ot0 d_rt5 d_rt4 d_rt3 d_rt2 d_rt1 d_rt0] [d_sign d_k64 d_k32 d_k16 d_k8 d_k4 d_k2 d_k1
+ d_kh d_q3 d_q2 d_q1 d_q0 d_lead d_half d_sub d_gto4 d_gto3 d_gto2 d_gto1 d_gto0 d_oto4 d_oto3 d_oto2 d_oto1 d_oto0
+ d_rtp4 d_rtp3 d_rtp2 d_rtp1 d_rtp0 d_rtn5 d_rtn4 d_rtn3 d_rtn2 d_rtn1 d_rtn0] input_register
AOUT [d_sign d_k64 d_k32 d_k16 d_k8 d_k4 d_k2 d_k1 d_kh d_q3 d_q2 d_q1 d_q0 d_lead d_half d_sub d_gto4 d_gto3 d_gto2 d_gto1
+ d_gto0 d_oto4 d_oto3 d_oto2 d_oto1 d_oto0 d_rtp4 d_rtp3 d_rtp2 d_rtp1 d_rtp0 d_rtn5 d_rtn4 d_rtn3 d_rtn2 d_rtn1
+ d_rtn0] [out_SIGN out_K64 out_K32 out_K16 out_K8 out_K4 out_K2 out_K1 out_KH out_Q3 out_Q2 out_Q1 out_Q0 out_LEAD
+ out_HALF out_SUB out_GT4 out_GT3 out_GT2 out_GT1 out_GT0 out_OT4 out_OT3 out_OT2 out_OT1 out_OT0 out_RTP4 out_RTP3
+ out_RTP2 out_RTP1 out_RTP0 out_RTN5 out_RTN4 out_RTN3 out_RTN2 out_RTN1 out_RTN0] logic_out

* drive resistance of the register's output cells
RDRIVE_SIGN out_SIGN SIGN 2k
RDRIVE_K64 out_K64 K64 2k
RDRIVE_K32 out_K32 K32 2k
RDRIVE_K16 out_K16 K16 2k
RDRIVE_K8 out_K8 K8 2k
RDRIVE_K4 out_K4 K4 2k
RDRIVE_K2 out_K2 K2 2k
RDRIVE_K1 out_K1 K1 2k
RDRIVE_KH out_KH KH 2k
RDRIVE_Q3 out_Q3 Q3 2k
RDRIVE_Q2 out_Q2 Q2 2k
RDRIVE_Q1 out_Q1 Q1 2k
RDRIVE_Q0 out_Q0 Q0 2k
RDRIVE_LEAD out_LEAD LEAD 2k
RDRIVE_HALF out_HALF HALF 2k
RDRIVE_SUB out_SUB SUB 2k
RDRIVE_GT4 out_GT4 GT4 2k
RDRIVE_GT3 out_GT3 GT3 2k
RDRIVE_GT2 out_GT2 GT2 2k
RDRIVE_GT1 out_GT1 GT1 2k
RDRIVE_GT0 out_GT0 GT0 2k
RDRIVE_OT4 out_OT4 OT4 2k
RDRIVE_OT3 out_OT3 OT3 2k
RDRIVE_OT2 out_OT2 OT2 2k
RDRIVE_OT1 out_OT1 OT1 2k
RDRIVE_OT0 out_OT0 OT0 2k
RDRIVE_RTP4 out_RTP4 RTP4 2k
RDRIVE_RTP3 out_RTP3 RTP3 2k
RDRIVE_RTP2 out_RTP2 RTP2 2k
RDRIVE_RTP1 out_RTP1 RTP1 2k
RDRIVE_RTP0 out_RTP0 RTP0 2k
RDRIVE_RTN5 out_RTN5 RTN5 2k
RDRIVE_RTN4 out_RTN4 RTN4 2k
RDRIVE_RTN3 out_RTN3 RTN3 2k
RDRIVE_RTN2 out_RTN2 RTN2 2k
RDRIVE_RTN1 out_RTN1 RTN1 2k
RDRIVE_RTN0 out_RTN0 RTN0 2k
