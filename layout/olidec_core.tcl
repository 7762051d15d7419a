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
# schematic's multi-finger devices, so each kind below is one finger of a
# schematic device, whose reasons for its size stand in spice/.
draw::mos mirror pmos 2 6               ;# step DAC mirror cell, 0.5 uA, L = 6 um for output resistance
draw::mos cascode pmos 2 1              ;# step DAC cascode finger, short L for headroom
draw::mos switch pmos 2 0.45            ;# step DAC steering finger
draw::mos divider pmos 0.5 1            ;# ratio trim unit, one of 192 a side
draw::mos quad_cascode nmos 10 0.5      ;# quad collector cascode finger, wide for a small VGS swing
draw::mos replica_low nmos 1.2 2.5      ;# quad cascode replica's lower device, sets the collector level
draw::mos return_top pmos 10 1          ;# return cascodes and bias replica finger
draw::mos return_unit pmos 10 4         ;# return mirror finger, long for matching
draw::mos logic_p4 pmos 4 0.45          ;# commutator NOR series device
draw::mos logic_p2 pmos 2 0.45          ;# commutator first buffer stage
draw::mos logic_p1 pmos 1 1             ;# commutator slow gate and delay stages
draw::mos logic_n1 nmos 1 0.45          ;# commutator NOR pull-down and first buffer stage
draw::mos logic_n05 nmos 0.5 1          ;# commutator slow gate and delay stages
draw::mos commutator_switch pmos 8 0.45 ;# commutator switch, about 1.3 kOhm
draw::resistor step_reference 0.5 60    ;# step DAC reference drop
draw::resistor ratio_gate 0.5 60        ;# one of three bars of the ratio trim's 92 kOhm gate resistor
draw::capacitor ratio_hold 20 20        ;# 0.6 pF on the ratio trim's gate
draw::resistor emitter_sink 2 60        ;# quad emitter sink, about 8 kOhm
draw::npn

source [file join $root layout step_dac.tcl]
source [file join $root layout ratio_trim.tcl]
source [file join $root layout quad.tcl]
source [file join $root layout commutator.tcl]
source [file join $root layout passives.tcl]

# Bus channel and ports
set draw::ports {
    AVDD AVSS ISTEP IQUAD IRATIO TAIL RET EMITTER CN SP SN HALF HALFB Q0 Q0B Q1 Q1B Q2 Q2B Q3 Q3B
    LEAD LEADB S SB RTP0 RTP0B RTP1 RTP1B RTP2 RTP2B RTP3 RTP3B RTP4 RTP4B
    RTN0 RTN0B RTN1 RTN1B RTN2 RTN2B RTN3 RTN3B RTN4 RTN4B RTN5 RTN5B
}
# Keep the quad's bases and the step DAC's outputs between AVSS shields, and
# the other analog nets beside them, apart from the lines that follow AVDD:
# the supply, the return mirror's gate RET and the logic lines, which lie
# furthest from the blocks and cross the analog tracks only.
set bus_plan {AVSS IQUAD IRATIO ISTEP step_gate EMITTER TAIL AVSS BUS1 AVSS D1 AVSS D2 AVSS BUS2 AVSS CP CN SP SN AVSS}
draw::bus_channel $bus_plan

# Write the views
load olidec_core
select top cell
gds write [file join $out olidec_core.gds]
puts "layout: wrote [file join $out olidec_core.gds]"
quit -noprompt
