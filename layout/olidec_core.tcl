# Olidec core layout

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out [file join $out cells]
source [file join $root layout draw.tcl]

gds readonly true
gds rescale false
gds read $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds
load olidec_core -silent

# Device kinds
# Every MOS is drawn as single-finger units that LVS merges back into the
# schematic's multi-finger devices, so each kind below is one finger.
draw::mos mirror pmos 2 6
draw::mos cascode pmos 2 1
draw::mos switch pmos 2 0.45
draw::mos divider pmos 0.5 1
draw::mos quad_cascode nmos 10 0.5
draw::mos replica_low nmos 1.2 2.5
draw::mos return_top pmos 10 1
draw::mos return_unit pmos 10 4
draw::mos logic_p4 pmos 4 0.45
draw::mos logic_p2 pmos 2 0.45
draw::mos logic_p1 pmos 1 1
draw::mos logic_n1 nmos 1 0.45
draw::mos logic_n05 nmos 0.5 1
draw::mos commutator_switch pmos 8 0.45
draw::resistor step_reference 0.5 60
draw::resistor ratio_gate 0.5 60
draw::capacitor ratio_hold 20 20
draw::resistor emitter_sink 2 60
draw::npn

source [file join $root layout step_dac.tcl]
source [file join $root layout ratio_trim.tcl]
source [file join $root layout quad.tcl]
source [file join $root layout commutator.tcl]
source [file join $root layout passives.tcl]

# Bus channel and ports
set draw::ports {
    AVDD AVSS ISTEP IQUAD IRATIO TAIL RET SP SN HALF HALFB Q0 Q0B Q1 Q1B Q2 Q2B Q3 Q3B
    LEAD LEADB S SB RTP0 RTP0B RTP1 RTP1B RTP2 RTP2B RTP3 RTP3B RTP4 RTP4B
    RTN0 RTN0B RTN1 RTN1B RTN2 RTN2B RTN3 RTN3B RTN4 RTN4B RTN5 RTN5B
}
draw::bus_channel

# Write the views
load olidec_core
select top cell
gds write [file join $out olidec_core.gds]
puts "layout: wrote [file join $out olidec_core.gds]"
quit -noprompt
