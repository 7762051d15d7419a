* Olidec power at a mid-scale code

.param vdd=3.3 dvdd=1.2
VAVDD avdd_source 0 dc {vdd}
.include fixture.inc
.include static_lines.inc
.include ../spice/olidec_core.spice
.include ../spice/olidec_dac.spice

* chord 6 step 15, positive (word 0xBA)
.param l_sign=1 l_k1=0 l_k32=1 l_lead=1 l_q0=1 l_q1=1 l_q2=1 l_q3=1

.option method=gear reltol=1e-4
.tran 10n 30u
.meas tran avdd_current avg i(vavdd) from=20u to=30u
.meas tran power_mw param='-avdd_current * vdd * 1000'
.control
set num_threads=1
run
.endc
.end
