* Olidec supply rejection at half full-scale magnitude

.param vdd=3.3 dvdd=1.2
VAVDD avdd_source 0 dc {vdd} ac 1
.include fixture.inc
.include static_lines.inc
.include ../spice/olidec_core.spice
.include ../spice/olidec_dac.spice

* chord 6 step 15, positive (word 0xBA)
.param l_sign=1 l_k1=0 l_k32=1 l_lead=1 l_q0=1 l_q1=1 l_q2=1 l_q3=1

.control
set num_threads=1

* positive sign
ac lin 2 3.4k 1meg
let rejection = -db(v(outp) - v(outn))
meas ac psrr_3k4_pos_db find rejection at=3.4k
meas ac psrr_1m_pos_db find rejection at=1meg

* negative sign (word 0x3A)
alter vin_sign dc = 0
ac lin 2 3.4k 1meg
let rejection = -db(v(outp) - v(outn))
meas ac psrr_3k4_neg_db find rejection at=3.4k
meas ac psrr_1m_neg_db find rejection at=1meg
.endc
.end
