* I/V converter settling
* AVDD comes from {vdd}. The corner's models replace the .lib lines below.
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../spice/iv_converter.spice

* Supply and references
VAVDD AVDD 0 {vdd}
IBIAS AVDD IBIAS dc 10u
RBIAS AVDD IBIAS 1G
VOCMSRC ocm_source 0 1.65
ROCM ocm_source VOCM 1k

* Signal currents with 10 ns edges: 0 to +63 uA at 1 us, reversal at 6 us, back at 11 us
IINP 0 INP pwl(0 0 1u 0 1.01u 31.5u 6u 31.5u 6.01u -31.5u 11u -31.5u 11.01u 31.5u)
RINP INP 0 1G
IINN 0 INN pwl(0 0 1u 0 1.01u -31.5u 6u -31.5u 6.01u 31.5u 11u 31.5u 11.01u -31.5u)
RINN INN 0 1G

* Commutator and quad cascode drains seen from each summing node
XCSUMP INP 0 cap_cmim w=14.07u l=14.07u
XCSUMN INN 0 cap_cmim w=14.07u l=14.07u
RSUMP INP 0 10Meg
RSUMN INN 0 10Meg

* Offset trim lines, code 0
VOT0 OT0 0 0
VOT0B OT0B 0 {vdd}
VOT1 OT1 0 0
VOT1B OT1B 0 {vdd}
VOT2 OT2 0 0
VOT2B OT2B 0 {vdd}
VOT3 OT3 0 0
VOT3B OT3B 0 {vdd}
VOT4 OT4 0 0
VOT4B OT4B 0 {vdd}

* Next stage input, 2 pF per pin
XCLP OUTP 0 cap_cmim w=36.3u l=36.3u
XCLN OUTN 0 cap_cmim w=36.3u l=36.3u

XDUT AVDD 0 INP INN OUTP OUTN VOCM IBIAS OT0 OT0B OT1 OT1B OT2 OT2B OT3 OT3B OT4 OT4B iv_converter

.control
set num_threads=1
option method=gear reltol=1e-4
save OUTP OUTN INP INN
echo "iv_settle_tb: transient to 16 us"
tran 2n 16u 0 5n
let vod = v(OUTP) - v(OUTN)
let vsum = v(INP) - v(INN)

* Take each final value near the end of its segment.
meas tran final_rise find vod at=5.95u
meas tran final_fall find vod at=10.95u
meas tran final_back find vod at=15.95u

* Find the last time outside the 5 mV band in each segment.
let out_rise = (abs(vod - final_rise) gt 5e-3) * (time gt 1e-6) * (time lt 6e-6)
let out_fall = (abs(vod - final_fall) gt 5e-3) * (time gt 6e-6) * (time lt 11e-6)
let out_back = (abs(vod - final_back) gt 5e-3) * (time gt 11e-6) * (time lt 16e-6)
let settle_step_us = (vecmax(out_rise * time) - 1u) / 1u
let settle_fall_us = (vecmax(out_fall * time) - 6u) / 1u
let settle_rise_us = (vecmax(out_back * time) - 11u) / 1u
let vsum_peak_mv = 1000 * vecmax(abs(vsum))
let vod_final_rise_v = final_rise
let vod_final_fall_v = final_fall
echo "iv_settle_tb: figures"
print settle_step_us settle_fall_us settle_rise_us vsum_peak_mv vod_final_rise_v vod_final_fall_v
.endc
.end
