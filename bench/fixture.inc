* Olidec bench fixture
* The deck gives the sources avdd_source and pd_drive and the parameters vdd and dvdd.

* supplies
RAVDD avdd_source AVDD 0.5
VDVDD DVDD 0 dc {dvdd}

* reference current
* The codec makes IREF as a bandgap voltage across an rppd, copied with 1 GOhm to AVDD.
* VIREFPIN measures the pin's current, which the macro's own AVDD current leaves out.
VBANDGAP bandgap 0 dc 1.2
XRREF bandgap reference_sense 0 rppd w=1u l=466.8u b=0
VREFSENSE reference_sense 0 dc 0
FREF AVDD iref_pin VREFSENSE 1
RREF AVDD iref_pin 1G
VIREFPIN iref_pin IREF dc 0

* common-mode reference
VVOCM vocm_source 0 dc 1.65
RVOCM vocm_source VOCM 1k

* power-down pin, from a standard cell's drive
RPD pd_drive PD 2k

.include load.inc

* macro
XDUT AVDD 0 DVDD IREF VOCM OUTP OUTN PD SIGN KH K1 K2 K4 K8 K16 K32 K64 SUB Q0 Q1 Q2 Q3 LEAD HALF
+ GT0 GT1 GT2 GT3 GT4 OT0 OT1 OT2 OT3 OT4 RTP0 RTP1 RTP2 RTP3 RTP4 RTN0 RTN1 RTN2 RTN3 RTN4 RTN5 olidec_dac
