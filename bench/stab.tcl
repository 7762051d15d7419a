# Converter loop stability bench

source [file join [file dirname [file normalize [info script]]] lib bench.tcl]

set corner [bench::corner]
set avdd [dict get $corner avdd]
set dvdd [dict get $corner dvdd]
set temp [dict get $corner temp]
set folder [bench::setting SIGNOFF_DIR]

# Write a copy of the analog top whose converter has the loop breaks
# Each loop is broken by a 0 V source in series with the converter's own feedback network
# (differential loop) or at its CMFB input (common-mode loop), with a current injection
# beside it, so every block of the chain stays in place around the loop.
set handle [open [file join $bench::root spice olidec_dac.spice]]
set text [read $handle]
close $handle
if {[regsub -all {(\n\+[^\n]*) iv_converter\n} $text "\\1 iv_converter_probe\n" text] != 1} {
    error "stab: the analog top has no single converter instance to probe"
}
append text {
.subckt iv_converter_probe AVDD AVSS INP INN OUTP OUTN VOCM IBIAS OT0 OT0B OT1 OT1B OT2 OT2B OT3 OT3B OT4 OT4B
+ EARLY EARLYB
XAMP AVDD AVSS INP INN OUTP OUTN VOCM CMSENSE IBIAS OT0 OT0B OT1 OT1B OT2 OT2B OT3 OT3B OT4 OT4B
+ EARLY EARLYB iv_amplifier
VBRP feed_p OUTP dc 0 ac 0
VBRN feed_n OUTN dc 0 ac 0
IINJP AVSS OUTP dc 0 ac 0
IINJN AVSS OUTN dc 0 ac 0
XFEEDBACK feed_p feed_n INP INN AVSS iv_feedback
XSENSE OUTP OUTN sense AVSS iv_sense
VBRC CMSENSE sense dc 0 ac 0
IINJC AVSS sense dc 0 ac 0
.ends iv_converter_probe
}
set top [file join $folder olidec_dac_probe.spice]
set handle [open $top w]
puts $handle $text
close $handle

# Give the control lines of the four injections and their combination
proc loop_gain {} {
    set probe xdut.xiv
    return [string map [list @P $probe] {
echo "stab: differential voltage injection"
alter v.@P.vbrp ac = 0.5
alter @v.@P.vbrn[acphase] = 180
alter v.@P.vbrn ac = 0.5
ac dec 20 10 1g
let tv_dm = -(v(outp) - v(outn)) / (v(@P.feed_p) - v(@P.feed_n))

echo "stab: differential current injection"
alter v.@P.vbrp ac = 0
alter v.@P.vbrn ac = 0
alter i.@P.iinjp ac = 0.5
alter @i.@P.iinjn[acphase] = 180
alter i.@P.iinjn ac = 0.5
ac dec 20 10 1g
let inet = -(i(v.@P.vbrp) - i(v.@P.vbrn))
let ti_dm = -(inet - 1) / inet

echo "stab: common-mode voltage injection"
alter i.@P.iinjp ac = 0
alter i.@P.iinjn ac = 0
alter v.@P.vbrc ac = 1
ac dec 20 10 1g
let tv_cm = -v(@P.sense) / v(@P.cmsense)

echo "stab: common-mode current injection"
alter v.@P.vbrc ac = 0
alter i.@P.iinjc ac = 1
ac dec 20 10 1g
let inet = -i(v.@P.vbrc)
let ti_cm = -(inet - 1) / inet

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
let pm_dm = 180 + ph_dm
let pm_cm = 180 + ph_cm
print pm_dm pm_cm ugf_dm ugf_cm t0_dm_db t0_cm_db
}]
}

# Break the loops at the smallest and largest level of each sign
set worst_dm 1e9
set worst_cm 1e9
foreach {label sign chord step} {c0_pos 1 0 0  c0_neg 0 0 0  c7_pos 1 7 15  c7_neg 0 7 15} {
    set word [alaw::encode $sign $chord $step]
    puts "stab: powering up at word [format 0x%02X $word] ($label)"
    lassign [bench::settled_nodeset stab_${label}_start $word $avdd $temp $top] nodeset settled

    # Run the operating point from the powered-up state, then the injections
    set deck "* Olidec converter loop stability, $label\n[bench::preamble $top]\n"
    append deck [bench::fixture $avdd $dvdd]
    append deck [bench::static_lines $word]
    append deck ".include \"$nodeset\"\n"
    append deck [bench::operating_point_options]
    append deck ".control\nset num_threads=1\noption method=gear\nop\nlet vod_op = v(outp) - v(outn)\nprint vod_op\n[loop_gain].endc\n.end\n"
    set values [bench::values [bench::run stab_$label $deck 30]]
    bench::check_state stab_$label [bench::value $values vod_op] $settled

    # Keep the least margin of the four states
    foreach {name figure} {pm_dm pm_dm_deg pm_cm pm_cm_deg ugf_dm ugf_dm_hz ugf_cm ugf_cm_hz t0_dm_db t0_dm_db t0_cm_db t0_cm_db} {
        set value [bench::value $values $name]
        bench::figure ${figure}_$label $value
    }
    set worst_dm [expr {min($worst_dm, [bench::value $values pm_dm])}]
    set worst_cm [expr {min($worst_cm, [bench::value $values pm_cm])}]
}
bench::figure pm_dm_deg $worst_dm
bench::figure pm_cm_deg $worst_cm
