* Ratio trim
* Typed out by spice/ratio_trim.tcl; change the script, not this file.
.subckt ratio_trim AVDD AVSS IBIAS BUS1 BUS2 D1 D2 EMITTER RTP0 RTP0B RTP1 RTP1B RTP2 RTP2B RTP3 RTP3B RTP4 RTP4B RTN0 RTN0B RTN1 RTN1B RTN2 RTN2B RTN3 RTN3B RTN4 RTN4B RTN5 RTN5B

* Divider gate
* IBIAS tracks 1/R, so the gate sits at a fixed voltage above AVSS and the
* bus levels do not follow AVDD.
XRG IBIAS AVSS AVSS rppd w=0.5u l=180u b=0 $ about 92 kOhm, gate near 0.92 V and buses near 2.1 V
XCG IBIAS AVSS cap_cmim w=20u l=20u $ 0.6 pF, holds the gate against what both buses couple into it

* Divider of BUS1
* 192 equal units of 0.5u/1u share one source and one gate. Each
* segment and the remainder is one multi-finger device here, and the layout
* draws it as equal units. A switch on, gate at AVSS, holds its source one VSG
* above AVSS, over the diode, so the diode-bound and the emitter-bound paths
* drain at the same level. The emitter switch takes the B line, which is at
* AVSS when the bit is set.
XMP0 segment_p0 IBIAS BUS1 AVDD sg13_hv_pmos w=0.5u l=1u ng=1 $ 1 of 192 units, small so the bus pole stays fast at 0.5 uA
XSP0E EMITTER RTP0B segment_p0 AVDD sg13_hv_pmos w=0.5u l=1u ng=1 $ to EMITTER when RTP0 is set, one 0.5u/1u finger a unit
XSP0D D1 RTP0 segment_p0 AVDD sg13_hv_pmos w=0.5u l=1u ng=1 $ to D1 when RTP0 is clear, same size for the same drain level
XMP1 segment_p1 IBIAS BUS1 AVDD sg13_hv_pmos w=1u l=1u ng=2 $ 2 of 192 units, small so the bus pole stays fast at 0.5 uA
XSP1E EMITTER RTP1B segment_p1 AVDD sg13_hv_pmos w=1u l=1u ng=2 $ to EMITTER when RTP1 is set, one 0.5u/1u finger a unit
XSP1D D1 RTP1 segment_p1 AVDD sg13_hv_pmos w=1u l=1u ng=2 $ to D1 when RTP1 is clear, same size for the same drain level
XMP2 segment_p2 IBIAS BUS1 AVDD sg13_hv_pmos w=2u l=1u ng=4 $ 4 of 192 units, small so the bus pole stays fast at 0.5 uA
XSP2E EMITTER RTP2B segment_p2 AVDD sg13_hv_pmos w=2u l=1u ng=4 $ to EMITTER when RTP2 is set, one 0.5u/1u finger a unit
XSP2D D1 RTP2 segment_p2 AVDD sg13_hv_pmos w=2u l=1u ng=4 $ to D1 when RTP2 is clear, same size for the same drain level
XMP3 segment_p3 IBIAS BUS1 AVDD sg13_hv_pmos w=4u l=1u ng=8 $ 8 of 192 units, small so the bus pole stays fast at 0.5 uA
XSP3E EMITTER RTP3B segment_p3 AVDD sg13_hv_pmos w=4u l=1u ng=8 $ to EMITTER when RTP3 is set, one 0.5u/1u finger a unit
XSP3D D1 RTP3 segment_p3 AVDD sg13_hv_pmos w=4u l=1u ng=8 $ to D1 when RTP3 is clear, same size for the same drain level
XMP4 segment_p4 IBIAS BUS1 AVDD sg13_hv_pmos w=8u l=1u ng=16 $ 16 of 192 units, small so the bus pole stays fast at 0.5 uA
XSP4E EMITTER RTP4B segment_p4 AVDD sg13_hv_pmos w=8u l=1u ng=16 $ to EMITTER when RTP4 is set, one 0.5u/1u finger a unit
XSP4D D1 RTP4 segment_p4 AVDD sg13_hv_pmos w=8u l=1u ng=16 $ to D1 when RTP4 is clear, same size for the same drain level
XMPR remainder_p IBIAS BUS1 AVDD sg13_hv_pmos w=80.5u l=1u ng=161 $ 161 of 192 units, always into D1
XSPR D1 AVSS remainder_p AVDD sg13_hv_pmos w=80.5u l=1u ng=161 $ gate at AVSS, holds the remainder drain at the segment level

* Divider of BUS2
* 192 equal units of 0.5u/1u share one source and one gate. Each
* segment and the remainder is one multi-finger device here, and the layout
* draws it as equal units. A switch on, gate at AVSS, holds its source one VSG
* above AVSS, over the diode, so the diode-bound and the emitter-bound paths
* drain at the same level. The emitter switch takes the B line, which is at
* AVSS when the bit is set.
XMN0 segment_n0 IBIAS BUS2 AVDD sg13_hv_pmos w=0.5u l=1u ng=1 $ 1 of 192 units, small so the bus pole stays fast at 0.5 uA
XSN0E EMITTER RTN0B segment_n0 AVDD sg13_hv_pmos w=0.5u l=1u ng=1 $ to EMITTER when RTN0 is set, one 0.5u/1u finger a unit
XSN0D D2 RTN0 segment_n0 AVDD sg13_hv_pmos w=0.5u l=1u ng=1 $ to D2 when RTN0 is clear, same size for the same drain level
XMN1 segment_n1 IBIAS BUS2 AVDD sg13_hv_pmos w=1u l=1u ng=2 $ 2 of 192 units, small so the bus pole stays fast at 0.5 uA
XSN1E EMITTER RTN1B segment_n1 AVDD sg13_hv_pmos w=1u l=1u ng=2 $ to EMITTER when RTN1 is set, one 0.5u/1u finger a unit
XSN1D D2 RTN1 segment_n1 AVDD sg13_hv_pmos w=1u l=1u ng=2 $ to D2 when RTN1 is clear, same size for the same drain level
XMN2 segment_n2 IBIAS BUS2 AVDD sg13_hv_pmos w=2u l=1u ng=4 $ 4 of 192 units, small so the bus pole stays fast at 0.5 uA
XSN2E EMITTER RTN2B segment_n2 AVDD sg13_hv_pmos w=2u l=1u ng=4 $ to EMITTER when RTN2 is set, one 0.5u/1u finger a unit
XSN2D D2 RTN2 segment_n2 AVDD sg13_hv_pmos w=2u l=1u ng=4 $ to D2 when RTN2 is clear, same size for the same drain level
XMN3 segment_n3 IBIAS BUS2 AVDD sg13_hv_pmos w=4u l=1u ng=8 $ 8 of 192 units, small so the bus pole stays fast at 0.5 uA
XSN3E EMITTER RTN3B segment_n3 AVDD sg13_hv_pmos w=4u l=1u ng=8 $ to EMITTER when RTN3 is set, one 0.5u/1u finger a unit
XSN3D D2 RTN3 segment_n3 AVDD sg13_hv_pmos w=4u l=1u ng=8 $ to D2 when RTN3 is clear, same size for the same drain level
XMN4 segment_n4 IBIAS BUS2 AVDD sg13_hv_pmos w=8u l=1u ng=16 $ 16 of 192 units, small so the bus pole stays fast at 0.5 uA
XSN4E EMITTER RTN4B segment_n4 AVDD sg13_hv_pmos w=8u l=1u ng=16 $ to EMITTER when RTN4 is set, one 0.5u/1u finger a unit
XSN4D D2 RTN4 segment_n4 AVDD sg13_hv_pmos w=8u l=1u ng=16 $ to D2 when RTN4 is clear, same size for the same drain level
XMN5 segment_n5 IBIAS BUS2 AVDD sg13_hv_pmos w=16u l=1u ng=32 $ 32 of 192 units, small so the bus pole stays fast at 0.5 uA
XSN5E EMITTER RTN5B segment_n5 AVDD sg13_hv_pmos w=16u l=1u ng=32 $ to EMITTER when RTN5 is set, one 0.5u/1u finger a unit
XSN5D D2 RTN5 segment_n5 AVDD sg13_hv_pmos w=16u l=1u ng=32 $ to D2 when RTN5 is clear, same size for the same drain level
XMNR remainder_n IBIAS BUS2 AVDD sg13_hv_pmos w=64.5u l=1u ng=129 $ 129 of 192 units, always into D2
XSNR D2 AVSS remainder_n AVDD sg13_hv_pmos w=64.5u l=1u ng=129 $ gate at AVSS, holds the remainder drain at the segment level

.ends ratio_trim
