* Olidec I/V converter loop stability
* AVDD comes from {vdd}. The corner's models replace the .lib lines below.
* Middlebrook's double injection. Each loop is broken by a 0 V source in series with
* the feedback network (differential loop) or at the CMFB input (common-mode loop).
* The loops run through the converter's own feedback and sense subcircuits.
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/iv_converter.spice

* Supply and references
VAVDD AVDD 0 {vdd}
IBIAS AVDD IBIAS dc 10u
RBIAS AVDD IBIAS 1G
VOCMSRC ocm_source 0 1.65
ROCM ocm_source VOCM 1k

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

XAMP AVDD 0 INP INN OUTP OUTN VOCM CMSENSE IBIAS OT0 OT0B OT1 OT1B OT2 OT2B OT3 OT3B OT4 OT4B iv_amplifier

.include load.inc

* Differential break, plus side of each source on the network
VBRP feed_p OUTP dc 0 ac 0
VBRN feed_n OUTN dc 0 ac 0
IINJP 0 OUTP dc 0 ac 0
IINJN 0 OUTN dc 0 ac 0

* Feedback network
XFEEDBACK feed_p feed_n INP INN 0 iv_feedback

* Common-mode sense network
XSENSE OUTP OUTN sense 0 iv_sense

* Common-mode break, plus side on the CMFB gate
VBRC CMSENSE sense dc 0 ac 0
IINJC 0 sense dc 0 ac 0

.include summing_load.inc

.control
set num_threads=1
option method=gear reltol=1e-4

* Run the differential voltage injection.
echo "stab: differential voltage injection"
alter VBRP ac = 0.5
alter @VBRN[acphase] = 180
alter VBRN ac = 0.5
ac dec 20 10 1g
let tv_dm = -(v(OUTP) - v(OUTN)) / (v(feed_p) - v(feed_n))

* Run the differential current injection.
echo "stab: differential current injection"
alter VBRP ac = 0
alter VBRN ac = 0
alter IINJP ac = 0.5
alter @IINJN[acphase] = 180
alter IINJN ac = 0.5
ac dec 20 10 1g
let inet = -(i(VBRP) - i(VBRN))
let ti_dm = -(inet - 1) / inet

* Run the common-mode voltage injection.
echo "stab: common-mode voltage injection"
alter IINJP ac = 0
alter IINJN ac = 0
alter VBRC ac = 1
ac dec 20 10 1g
let tv_cm = -v(sense) / v(CMSENSE)

* Run the common-mode current injection.
echo "stab: common-mode current injection"
alter VBRC ac = 0
alter IINJC ac = 1
ac dec 20 10 1g
let inet = -i(VBRC)
let ti_cm = -(inet - 1) / inet

* Combine the injections.
let t_dm = (ac1.tv_dm * ac2.ti_dm - 1) / (ac1.tv_dm + ac2.ti_dm + 2)
let t_cm = (ac3.tv_cm * ti_cm - 1) / (ac3.tv_cm + ti_cm + 2)
let tdb_dm = db(t_dm)
let tph_dm = 180 * cph(t_dm) / pi
let tdb_cm = db(t_cm)
let tph_cm = 180 * cph(t_cm) / pi
meas ac ugf_dm when tdb_dm=0 fall=1
meas ac ph_dm find tph_dm at=ugf_dm
meas ac ugf_cm when tdb_cm=0 fall=1
meas ac ph_cm find tph_cm at=ugf_cm
meas ac t0_dm_db find tdb_dm at=10
meas ac t0_cm_db find tdb_cm at=10

* Report the figures only where every measure ran.
if ( ugf_dm > 0 ) & ( ugf_cm > 0 )
  let pm_dm_deg = 180 + ph_dm
  let pm_cm_deg = 180 + ph_cm
  let ugf_dm_mhz = ugf_dm / 1e6
  let ugf_cm_mhz = ugf_cm / 1e6
  echo "stab: figures"
  print pm_dm_deg pm_cm_deg ugf_dm_mhz ugf_cm_mhz t0_dm_db t0_cm_db
else
  echo "stab: a crossover was not found"
end
.endc
.end
