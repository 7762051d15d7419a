* Olidec operating levels at the chord extremes

.param vdd=3.3 dvdd=1.2
VAVDD avdd_source 0 dc {vdd}
.include fixture.inc
.include static_lines.inc
.include ../spice/olidec_core.spice
.include ../spice/olidec_dac.spice

.control
set num_threads=1

* chord 0 step 0 (word 0xD5) is the default of the static lines
op
let emitter_c0_v = v(xdut.xcore.xquad.emitter)
let tail_c0_v = v(xdut.tail)
let collector_p_c0_v = v(xdut.xcore.xquad.collector_p)
let collector_n_c0_v = v(xdut.xcore.xquad.collector_n)
let cascode_p_vds_c0_v = v(xdut.xcore.cp) - v(xdut.xcore.xquad.collector_p)
let cascode_n_vds_c0_v = v(xdut.xcore.cn) - v(xdut.xcore.xquad.collector_n)
print emitter_c0_v tail_c0_v collector_p_c0_v collector_n_c0_v cascode_p_vds_c0_v cascode_n_vds_c0_v

* chord 7 step 15 (word 0xAA)
let logic_high = v(dvdd)
alter vin_k1 dc = 0
alter vin_k64 dc = $&logic_high
alter vin_lead dc = $&logic_high
alter vin_q0 dc = $&logic_high
alter vin_q1 dc = $&logic_high
alter vin_q2 dc = $&logic_high
alter vin_q3 dc = $&logic_high
op
let emitter_c7_v = v(xdut.xcore.xquad.emitter)
let tail_min_v = v(xdut.tail)
let collector_p_c7_v = v(xdut.xcore.xquad.collector_p)
let collector_n_c7_v = v(xdut.xcore.xquad.collector_n)
let cascode_p_vds_c7_v = v(xdut.xcore.cp) - v(xdut.xcore.xquad.collector_p)
let cascode_n_vds_c7_v = v(xdut.xcore.cn) - v(xdut.xcore.xquad.collector_n)
print emitter_c7_v tail_min_v collector_p_c7_v collector_n_c7_v cascode_p_vds_c7_v cascode_n_vds_c7_v
.endc
.end
