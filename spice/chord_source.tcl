# Chord source netlist

set resistor_length 40u
# Unit of 1 uA
# L = 10 um brings the unit's current spread to 0.8% sigma, a third of a 2 um unit's.
set unit_width 10
set unit_length 10u
set unit_fingers 2
set lines {}

proc emit {text} {
    lappend ::lines $text
}

# Give the size of a mirror of count units as one multi-finger device
# The layout draws the mirror as equal units. The kit's mismatch scales with 1/sqrt(w l),
# so one wide device draws the spread of its units, and the chain runs several times faster.
proc units {count} {
    return "w=[expr {$count * $::unit_width}]u l=$::unit_length ng=[expr {$count * $::unit_fingers}]"
}

# Write the header
emit "* Chord source"
emit "* Typed out by spice/chord_source.tcl; change the script, not this file."
emit ".subckt chord_source AVDD AVSS IREF KH KHB K1 K1B K2 K2B K4 K4B K8 K8B K16 K16B K32 K32B K64 K64B SUB SUBB GT0 GT0B GT1 GT1B GT2 GT2B GT3 GT3B GT4 GT4B TAIL RET SUBTRACT EMITTER IBOUT SWITCH_RAIL EARLY EARLYB LATE LATEB"

# Add the input reference
emit ""
emit "* Input reference"
emit "* Each reference stack passes its current through a resistor from the cascode"
emit "* gate down to the mirror gate, which sets the mirror drain near 0.2 V."
emit "XRIN IREF in_gate AVSS rppd w=0.5u l=$resistor_length b=0 \$ 20 kOhm, mirror drain near 0.2 V"
emit "XMIN in_drain in_gate AVSS AVSS sg13_hv_nmos w=300u l=6u ng=20 \$ 10 uA, moderate inversion, L=6u like the trim cells"
emit "XCIN in_gate IREF in_drain AVSS sg13_hv_nmos w=200u l=1u ng=20 \$ wide cascode for low saturation voltage"

# Add the copies' cascode lines
# Every copy of the input reference takes its cascode gate from IREF through a pass switch,
# so that power-down cuts the copies and leaves IREF flowing into its own diode. The copy
# into IBOUT feeds the bias block and wakes first, and the trimmed reference wakes late.
emit ""
emit "* Cascode lines of the reference copies"
emit "XSOUTPASS IREF EARLYB out_cascode AVSS sg13_hv_nmos w=2u l=0.45u \$ passes IREF, no DC current"
emit "XSOUTCUT out_cascode EARLY AVSS AVSS sg13_hv_nmos w=1u l=0.45u \$ cuts the copy into IBOUT in power-down"
emit "XSFIXPASS IREF LATEB fix_cascode AVSS sg13_hv_nmos w=2u l=0.45u \$ passes IREF, no DC current"
emit "XSFIXCUT fix_cascode LATE AVSS AVSS sg13_hv_nmos w=1u l=0.45u \$ cuts the trimmed reference in power-down"

# Add the upper cascode line
# A PMOS mirror hangs the reference's drains below AVDD, so a single NMOS cascode would stand
# most of the supply. At 2.4 to 2.6 V its impact ionization passed 0.2% of its current to the
# bulk at fast_hot, rising 74 nA/V with AVDD, and the PMOS mirror counted it as reference.
# Upper cascodes from this line hold the lower cascodes' drains near I R, about 1.2 V above
# AVSS, where the current flows through a diode at the upper cascodes' density. The line
# follows IREF only, so it has no zero-current state, and it wakes with EARLY.
emit ""
emit "* Upper cascode line"
emit "XMUPPERIN upper_mirror in_gate AVSS AVSS sg13_hv_nmos w=150u l=6u ng=10 \$ 5 uA, half the input diode"
emit "XCUPPERIN upper_pgate out_cascode upper_mirror AVSS sg13_hv_nmos w=100u l=1u ng=10 \$ cascode, cut with the copy into IBOUT"
emit "XMUPPERDIODE upper_pgate upper_pgate AVDD AVDD sg13_hv_pmos w=40u l=2u ng=4 \$ 5 uA, moderate inversion"
emit "XMUPPERCOPY upper_gate upper_pgate AVDD AVDD sg13_hv_pmos w=40u l=2u ng=4 \$ 5 uA into the line"
emit "XMUPPERGATE upper_gate upper_gate upper_level AVSS sg13_hv_nmos w=100u l=1u ng=10 \$ diode at 50 nA/um like the upper cascodes"
emit "XRUPPER upper_level AVSS AVSS rppd w=0.5u l=480u b=0 \$ 240 kOhm, 1.2 V at 5 uA"
emit "XCUPPERHOLD upper_gate AVSS cap_cmim w=20u l=20u \$ 0.6 pF, holds the line against the upper cascodes' gate-drain coupling"

# Add the output copy
emit ""
emit "* Constant copy out of IBOUT"
emit "XMOUT out_drain in_gate AVSS AVSS sg13_hv_nmos w=300u l=6u ng=20 \$ 10 uA copy"
emit "XCOUT out_lower out_cascode out_drain AVSS sg13_hv_nmos w=200u l=1u ng=20 \$ cascode"
emit "XCOUTUPPER IBOUT upper_gate out_lower AVSS sg13_hv_nmos w=200u l=1u ng=20 \$ upper cascode, holds XCOUT near 1.2 V"

# Add the fixed part
emit ""
emit "* Fixed part of the trimmed reference, 8.72 uA"
emit "XMFIX fix_drain in_gate AVSS AVSS sg13_hv_nmos w=261.6u l=6u ng=16 \$ 8.72 uA, gain at GT = -16"
emit "XCFIX sum_lower fix_cascode fix_drain AVSS sg13_hv_nmos w=174.4u l=1u ng=16 \$ cascode"

# Add the gain trim cells
# Bit 4 adds its step on GT4B, which turns the two's complement code into offset binary.
# Code 0 to -1 swaps the 16-step cell for the other four, so the cells and the mirror they
# copy are 6 um long: at L = 2 um their spread moved that step by up to 0.9% of the gain.
emit ""
emit "* Gain trim cells of 0.08 uA steps, offset binary"
foreach {bit weight on off} {0 1 GT0 GT0B 1 2 GT1 GT1B 2 4 GT2 GT2B 3 8 GT3 GT3B 4 16 GT4B GT4} {
    set width [expr {2.4 * $weight}]
    emit "XMTRIM$bit trim${bit}_drain in_gate AVSS AVSS sg13_hv_nmos w=[format %g $width]u l=6u \$ [format %g [expr {0.08 * $weight}]] uA step"
    emit "XCTRIM$bit trim${bit}_steer fix_cascode trim${bit}_drain AVSS sg13_hv_nmos w=[format %g [expr {2 * $width}]]u l=1u \$ cascode"
    emit "XSTRIM${bit}ON sum_lower $on trim${bit}_steer AVSS sg13_hv_nmos w=1u l=0.45u \$ adds the step when $on is high"
    emit "XSTRIM${bit}OFF AVDD $off trim${bit}_steer AVSS sg13_hv_nmos w=1u l=0.45u \$ dumps the step otherwise"
}

# Add the sum's upper cascode
emit ""
emit "* Upper cascode of the trimmed reference"
emit "XCSUMUPPER sum_cascode upper_gate sum_lower AVSS sg13_hv_nmos w=200u l=1u ng=20 \$ 10 uA at 50 nA/um, holds the lower cascodes near 1.2 V"

# Add the sum diode
emit ""
emit "* Trimmed reference sum, PMOS diode"
emit "XRSUM sum_gate sum_cascode AVSS rppd w=0.5u l=$resistor_length b=0 \$ sets the PMOS mirror drain near 0.2 V below AVDD"
emit "XMSUM sum_source sum_gate AVDD AVDD sg13_hv_pmos w=80u l=2u ng=8 \$ 8.7 to 11.2 uA, moderate inversion"
emit "XCSUM sum_gate sum_cascode sum_source AVDD sg13_hv_pmos w=80u l=1u ng=8 \$ cascode"

# Add the sum copy
emit ""
emit "* Copy of the trimmed reference into the unit mirror"
emit "* The sum diode lets through the current that charges the NMOS drains at sum_cascode,"
emit "* so its gate does not follow AVDD at 1 MHz. The copy takes its gate through a low-pass"
emit "* to AVDD, which keeps supply ripple out of the unit current."
emit "XMCOPY copy_source copy_gate AVDD AVDD sg13_hv_pmos w=80u l=2u ng=8 \$ matches the sum diode"
emit "XCCOPY unit_cascode sum_cascode copy_source AVDD sg13_hv_pmos w=80u l=1u ng=8 \$ cascode"
emit "XRCOPY sum_gate copy_gate AVSS rppd w=0.5u l=100u b=0 \$ 50 kOhm, carries no DC current, 0.75 us with XCCOPYGATE"
emit "XCCOPYGATE copy_gate AVDD cap_cmim w=100u l=100u \$ 15 pF to AVDD, pole near 200 kHz, bottom plate on AVDD"

# Add the unit reference
emit ""
emit "* Unit mirror reference, ten units of 1 uA"
emit "XRUNIT unit_cascode unit_gate AVSS rppd w=0.5u l=$resistor_length b=0 \$ mirror drain near 0.2 V"
emit "XMREF unit_drain unit_gate AVSS AVSS sg13_hv_nmos [units 10] \$ ten 1 uA units"
emit "XCREF unit_gate unit_cascode unit_drain AVSS sg13_hv_nmos w=200u l=1u ng=20 \$ cascode, same density as branches"

# Add the switch rail
# The chord switches' gates swing to a rail one switch VGS above 0.65 V, held by a follower.
# An idle branch then dumps with its steer node near the tail level, so selecting it
# shares no charge with the tail, and no steer node follows AVDD.
emit ""
emit "* Switch rail"
emit "XMRAILSOURCE rail_source copy_gate AVDD AVDD sg13_hv_pmos w=80u l=2u ng=8 \$ copy of the trimmed reference, about 10 uA"
emit "XCRAILSOURCE rail_gate sum_cascode rail_source AVDD sg13_hv_pmos w=80u l=1u ng=8 \$ cascode"
emit "XMRAILFOLLOWER_REPLICA rail_gate rail_gate rail_replica AVSS sg13_hv_nmos w=5u l=1u \$ follower replica, 2 uA per um like the follower"
emit "XMRAILSWITCH_REPLICA rail_replica rail_replica steer_replica AVSS sg13_hv_nmos w=10u l=0.45u \$ switch replica, 1 uA per um like every chord switch"
emit "XRRAILSTEER steer_replica AVSS AVSS rppd w=0.5u l=130u b=0 \$ 65 kOhm, steer level near 0.65 V"
emit "XMRAILFOLLOWER AVDD rail_gate SWITCH_RAIL AVSS sg13_hv_nmos w=10u l=1u ng=2 \$ follower, 20 uA"
emit "XRRAILLOAD SWITCH_RAIL AVSS AVSS rppd w=0.5u l=155u b=0 \$ 77 kOhm, 20 uA of follower bias"
emit "XCRAILDECOUPLE SWITCH_RAIL AVSS cap_cmim w=100u l=100u \$ 15 pF, holds the rail within 70 mV while two lines rise"

# Add the chord branches
set branches {
    TAIL TAIL {
        "* Chord branches to the tail"
        "* A branch that is not selected flows to AVDD, so the mirror never switches off."
    }
    RETURN RET {
        "* Twin chord branches to the return"
    }
}
foreach {label target header} $branches {
    emit ""
    foreach text $header {
        emit $text
    }
    set prefix [string tolower $label]
    foreach k {1 2 4 8 16 32 64} {
        set drain ${prefix}${k}_drain
        set steer ${prefix}${k}_steer
        emit "XM$label$k $drain unit_gate AVSS AVSS sg13_hv_nmos [units $k] \$ [expr {$k == 1 ? "one unit" : "$k units"}] of 1 uA"
        emit "XC$label$k $steer unit_cascode $drain AVSS sg13_hv_nmos w=[expr {20 * $k}]u l=1u ng=[expr {2 * $k}] \$ cascode, 20u per unit"
        set fingers [expr {max(1, $k / 8)}]
        emit "XS$label${k}ON $target K$k $steer AVSS sg13_hv_nmos w=${k}u l=0.45u ng=$fingers \$ selects k = $k"
        emit "XS$label${k}OFF AVDD K${k}B $steer AVSS sg13_hv_nmos w=${k}u l=0.45u ng=$fingers \$ dumps k = $k"
    }
}

# Add the half units of mu-law chord 0
# A half unit is one finger of the unit at the same length, so only its width differs.
foreach {label target} {TAIL TAIL RETURN RET} {
    set prefix [string tolower $label]
    emit ""
    emit "* Half unit to the [expr {$label eq "TAIL" ? "tail" : "return"}], mu-law chord 0"
    emit "XM${label}H ${prefix}h_drain unit_gate AVSS AVSS sg13_hv_nmos w=[expr {$unit_width / $unit_fingers}]u l=$unit_length ng=1 \$ half unit, one finger of the unit"
    emit "XC${label}H ${prefix}h_steer unit_cascode ${prefix}h_drain AVSS sg13_hv_nmos w=10u l=1u ng=1 \$ cascode, 20u per unit"
    emit "XS${label}HON $target KH ${prefix}h_steer AVSS sg13_hv_nmos w=0.5u l=0.45u \$ selects k = 0.5"
    emit "XS${label}HOFF AVDD KHB ${prefix}h_steer AVSS sg13_hv_nmos w=0.5u l=0.45u \$ dumps k = 0.5"
}

# Add the mu-law zero subtraction
# Each branch is two fingers of the half unit's width in series, which carry 33/64 of the half
# unit. A stack of two equal fingers carries 0.509 of one finger in the kit's model, not 0.5,
# so each is 9.87 um long, which holds the ratio within 0.25% at tt, slow_cold and fast_hot.
# The sink takes the current from the CN drain and its twin adds the same into the return,
# which splits it between both drains, so the drains see a differential current with no
# common mode. In A-law both dump to AVDD.
foreach {label target} {SUBTRACT SUBTRACT SUBRETURN RET} {
    set prefix [string tolower $label]
    emit ""
    emit "* Zero subtraction [expr {$label eq "SUBTRACT" ? "sink from CN" : "twin into the return"}], 33/128 of a unit"
    emit "XM${label}A ${prefix}_drain unit_gate ${prefix}_middle AVSS sg13_hv_nmos w=[expr {$unit_width / $unit_fingers}]u l=9.87u ng=1 \$ upper finger of the stack"
    emit "XM${label}B ${prefix}_middle unit_gate AVSS AVSS sg13_hv_nmos w=[expr {$unit_width / $unit_fingers}]u l=9.87u ng=1 \$ lower finger of the stack"
    emit "XC$label ${prefix}_steer unit_cascode ${prefix}_drain AVSS sg13_hv_nmos w=5.16u l=1u ng=1 \$ cascode, 20u per unit"
    emit "XS${label}ON $target SUB ${prefix}_steer AVSS sg13_hv_nmos w=0.5u l=0.45u \$ selects the subtraction in mu-law"
    emit "XS${label}OFF AVDD SUBB ${prefix}_steer AVSS sg13_hv_nmos w=0.5u l=0.45u \$ dumps it in A-law"
}

# Add the power-down switches
# Each mirror is cut at its gate. In power-down the tail switch holds the quad's tail at the
# emitter node, so the pair never sees a reverse base-emitter voltage while the bases fall.
# It opens with EARLY, as the step DAC wakes. Held until LATE, it made the pair a mirror of
# the diodes into collectors whose cascodes were still cut, which saturated both devices.
emit ""
emit "* Power-down"
emit "XSSUMCUT sum_gate LATEB AVDD AVDD sg13_hv_pmos w=1u l=0.45u \$ cuts the sum diode and its copies, the copy gate follows through XRCOPY"
emit "XSUPPERCUT upper_pgate EARLYB AVDD AVDD sg13_hv_pmos w=1u l=0.45u \$ cuts the upper cascode line"
emit "XSUNITCUT unit_gate LATE AVSS AVSS sg13_hv_nmos w=1u l=0.45u \$ cuts every chord branch"
emit "XSRAILCUT rail_gate LATE AVSS AVSS sg13_hv_nmos w=1u l=0.45u \$ turns the rail follower off"
emit "XSRETURNCUT RET LATEB AVDD AVDD sg13_hv_pmos w=1u l=0.45u \$ cuts the return mirror in the core"
emit "XSTAILHOLD TAIL EARLY EMITTER AVSS sg13_hv_nmos w=1u l=0.45u \$ joins the tail to the emitter node"

# Close the subcircuit
emit ""
emit ".ends chord_source"

# Write the netlist
set path [file join [file dirname [file normalize [info script]]] chord_source.spice]
set channel [open $path w]
puts $channel [join $lines \n]
close $channel
puts "chord_source.tcl: wrote [llength $lines] lines to $path"
