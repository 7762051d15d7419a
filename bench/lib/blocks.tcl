# Model parameter runs

# Short block runs of one corner, through the sign-off's header and netlist, that give the
# real-number model its parameters.

source [file join [file dirname [file normalize [info script]]] bench.tcl]
source [file join $bench::root scripts model.tcl]
source [file join $bench::root scripts model_fit.tcl]

namespace eval blocks {}

# Give the lines of a two's complement trim code as bench sources, bit and complement
proc blocks::trim_sources {prefix bits code vdd} {
    set text ""
    set value [expr {$code & ((1 << $bits) - 1)}]
    for {set bit 0} {$bit < $bits} {incr bit} {
        set level [expr {($value >> $bit) & 1}]
        append text "V$prefix$bit $prefix$bit 0 dc [expr {$level * $vdd}]\n"
        append text "V${prefix}${bit}B ${prefix}${bit}B 0 dc [expr {(1 - $level) * $vdd}]\n"
    }
    return $text
}

# Give the reference that every bench current copies
proc blocks::reference_lines {} {
    return "VBANDGAP bandgap 0 dc 1.2\nXRREF bandgap reference_sense 0 rppd w=1u l=466.8u b=0\nVREFSENSE reference_sense 0 dc 0\n"
}

# Give the lines of the power-down sequencing, awake, and LATE's too where asked
proc blocks::awake_lines {avdd {late 1}} {
    set text "VEARLY EARLY 0 dc 0\nVEARLYB EARLYB 0 dc $avdd\n"
    if {$late} {
        append text "VLATE LATE 0 dc 0\nVLATEB LATEB 0 dc $avdd\n"
    }
    return $text
}

# Give the chord source with its tail, return, emitter and subtraction pins held
proc blocks::chord_lines {} {
    set text "VTAIL TAIL 0 dc 0.5\nVRET AVDD RET dc 1.0\nVIBOUT AVDD IBOUT dc 1.0\n"
    append text "VEMITTER EMITTER 0 dc 0.5\nVSUBTRACT SUBTRACT 0 dc 1.65\n"
    append text "XCHORD AVDD 0 IREF KH KHB K1 K1B K2 K2B K4 K4B K8 K8B K16 K16B K32 K32B K64 K64B SUB SUBB\n"
    append text "+ GT0 GT0B GT1 GT1B GT2 GT2B GT3 GT3B GT4 GT4B TAIL RET SUBTRACT EMITTER IBOUT SWITCH_RAIL\n"
    append text "+ EARLY EARLYB LATE LATEB chord_source\n"
    return $text
}

# Measure the chord source's tail at every weight, the gain trim's ends and the subtraction
# Gives a dict of tail_kh and tail_k1 to tail_k64 in amperes, subtract, the sink of the
# mu-law zero subtraction in amperes, and gain_step per code.
proc blocks::chord_parameters {corner} {
    set avdd [dict get $corner avdd]
    set weights {h 1 2 4 8 16 32 64}
    set deck "* Olidec model, chord source\n[bench::preamble]\nVAVDD AVDD 0 dc $avdd\n[reference_lines]"
    append deck "FREF AVDD IREF VREFSENSE 1\nRREF AVDD IREF 1G\n"
    foreach k $weights {
        append deck "EK$k K[string toupper $k] 0 SWITCH_RAIL 0 [expr {$k eq "1"}]\n"
        append deck "EKB$k K[string toupper $k]B 0 SWITCH_RAIL 0 [expr {$k ne "1"}]\n"
    }
    append deck "ESUB SUB 0 SWITCH_RAIL 0 0\nESUBB SUBB 0 SWITCH_RAIL 0 1\n"
    append deck [trim_sources GT 5 0 $avdd]
    append deck [awake_lines $avdd]
    append deck [chord_lines]
    append deck ".control\nset num_threads=1\noption temp=[dict get $corner temp]\n"

    # Step through the weights at GT = 0, then the subtraction, which no weight moves
    foreach k $weights {
        foreach j $weights {
            append deck "alter ek$j gain = [expr {$j eq $k}]\nalter ekb$j gain = [expr {$j ne $k}]\n"
        }
        append deck "op\nlet tail_k$k = -i(vtail)\nprint tail_k$k\ndestroy all\n"
    }
    append deck "alter esub gain = 1\nalter esubb gain = 0\nop\nlet subtract = -i(vsubtract)\nprint subtract\ndestroy all\n"
    append deck "alter esub gain = 0\nalter esubb gain = 1\nalter ekh gain = 0\nalter ekbh gain = 1\nalter ek64 gain = 1\nalter ekb64 gain = 0\n"

    # Then the trim's ends at k = 64
    foreach code {15 -16} name {tail_trim_high tail_trim_low} {
        set value [expr {$code & 31}]
        for {set bit 0} {$bit < 5} {incr bit} {
            set level [expr {($value >> $bit) & 1}]
            append deck "alter vgt$bit dc = [expr {$level * $avdd}]\nalter vgt${bit}b dc = [expr {(1 - $level) * $avdd}]\n"
        }
        append deck "op\nlet $name = -i(vtail)\nprint $name\ndestroy all\n"
    }
    append deck ".endc\n.end\n"
    set values [bench::values [bench::run model_chord $deck 10]]

    set result {}
    foreach k $weights {
        dict set result tail_k$k [bench::value $values tail_k$k]
    }
    dict set result subtract [bench::value $values subtract]
    set zero [dict get $result tail_k64]
    set points [list -16 [expr {[bench::value $values tail_trim_low] / $zero - 1}] 0 0.0 \
        15 [expr {[bench::value $values tail_trim_high] / $zero - 1}]]
    dict set result gain_step [lindex [model_fit::line $points] 0]
    return $result
}

# Measure the chord source's wake-up after power-down
# The power-down sequencing drives the chord source from a PD step. Gives wake_delay, the time
# from PD falling until the k = 64 tail stays within 0.5% of its settled current. AVDD ramps
# up over 5 us in power-down, since a supply stepped at the first time point stalled the
# transient there at fast_hot with a gain trim cell of another size.
proc blocks::wake_parameters {corner} {
    set avdd [dict get $corner avdd]
    set dvdd [bench::setting SIGNOFF_DVDD]
    set deck "* Olidec model, chord source wake-up\n[bench::preamble]\nVAVDD AVDD 0 pwl(0 0 5u $avdd)\nVDVDD DVDD 0 dc $dvdd\n[reference_lines]"
    append deck "FREF AVDD IREF VREFSENSE 1\nRREF AVDD IREF 1G\n"
    foreach k {H 1 2 4 8 16 32} {
        append deck "EK$k K$k 0 SWITCH_RAIL 0 0\nEKB$k K${k}B 0 SWITCH_RAIL 0 1\n"
    }
    append deck "EK64 K64 0 SWITCH_RAIL 0 1\nEKB64 K64B 0 SWITCH_RAIL 0 0\nESUB SUB 0 SWITCH_RAIL 0 0\nESUBB SUBB 0 SWITCH_RAIL 0 1\n"
    append deck [trim_sources GT 5 0 $avdd]
    append deck "VPD pd_drive 0 pwl(0 $dvdd 10u $dvdd 10.0002u 0)\nRPD pd_drive PD 2k\n"
    append deck "XSHIFT DVDD AVDD 0 PD PD_H PD_L level_shifter\n"
    append deck "XPOWER AVDD 0 PD_H PD_L EARLY EARLYB LATE LATEB power_control\n"
    append deck [chord_lines]
    append deck ".option method=gear\n.control\nset num_threads=1\noption temp=[dict get $corner temp]\n"
    append deck "save i(vtail)\ntran 20n 40u 0 50n uic\nlet tail = -i(vtail)\n"
    append deck "meas tran settled avg tail from=38u to=40u\nlet band = abs(tail/settled - 1)\n"
    append deck "meas tran leave when band=0.005 fall=last from=10u to=40u\nlet wake_delay = leave - 10u\nprint wake_delay\n.endc\n.end\n"
    set values [bench::values [bench::run model_wake $deck 10]]
    return [dict create wake_delay [bench::value $values wake_delay]]
}

# Measure the core's modulation index at k = 64 and three step codes
# Gives x_gain and x_offset of x = x_gain H/64 + x_offset.
proc blocks::core_parameters {corner} {
    set points {}
    foreach steered {1 33 63} step {0 0 1} lead {0 1 1} {
        set deck "* Olidec model, core at H = $steered\n[bench::preamble]\n.param k=64 step=$step lead=$lead\n"
        append deck ".option method=gear\n.include \"[file join $bench::root bench core_fixture.inc]\"\n"
        append deck ".control\nset num_threads=1\noption temp=[dict get $corner temp]\ntran 50n 30u 0 100n uic\n"
        append deck "let x = (i(vsp) - i(vsn))/(64*i(vrefsense)/10)\nmeas tran x_point avg x from=28u to=30u\n.endc\n.end\n"
        set values [bench::values [bench::run model_core_$steered $deck 10]]
        lappend points [expr {$steered / 64.0}] [bench::value $values x_point]
    }
    lassign [model_fit::line $points] x_gain x_offset
    return [dict create x_gain $x_gain x_offset $x_offset]
}

# Measure the I/V converter's transimpedance, offset, offset trim and step response
proc blocks::converter_parameters {corner} {
    set avdd [dict get $corner avdd]
    set folder [bench::setting SIGNOFF_DIR]
    set result {}
    foreach code {0 15 -16} {
        set deck "* Olidec model, converter at OT = $code\n[bench::preamble]\nVAVDD AVDD 0 dc $avdd\n[reference_lines]"
        append deck "FBIAS AVDD IBIAS VREFSENSE 1\nRBIAS AVDD IBIAS 1G\nVOCMSRC ocm_source 0 1.65\nROCM ocm_source VOCM 1k\n"
        append deck [trim_sources OT 5 $code $avdd]
        append deck ".include \"[file join $bench::root bench summing_load.inc]\"\n.include \"[file join $bench::root bench load.inc]\"\n"
        append deck ".include \"[file join $bench::root bench iv_nodeset.inc]\"\n"
        append deck [awake_lines $avdd 0]
        append deck "XDUT AVDD 0 INP INN OUTP OUTN VOCM IBIAS OT0 OT0B OT1 OT1B OT2 OT2B OT3 OT3B OT4 OT4B EARLY EARLYB\n+ iv_converter\n"
        if {$code == 0} {
            # The signal steps from zero to +63 uA differential at 2 us and reverses at 7 us.
            append deck "VSHAPE shape 0 pwl(0 0 2u 0 2.01u 1 7u 1 7.01u -1)\n"
        } else {
            append deck "VSHAPE shape 0 dc 0\n"
        }
        append deck "BINP 0 INP i = 3.15*v(shape)*i(VREFSENSE)\nBINN 0 INN i = -3.15*v(shape)*i(VREFSENSE)\n"
        append deck ".control\nset num_threads=1\noption temp=[dict get $corner temp]\noption method=gear\n"
        append deck "save OUTP OUTN VREFSENSE#branch\n"
        if {$code == 0} {
            append deck "tran 2n 12u 0 5n\nlet vod = v(OUTP) - v(OUTN)\n"
            append deck "meas tran vod_zero avg vod from=1.8u to=2u\nmeas tran vod_positive avg vod from=6.8u to=7u\n"
            append deck "meas tran vod_negative avg vod from=11.8u to=12u\nmeas tran reference avg i(vrefsense) from=1u to=2u\n"
            append deck "wrdata [file join $folder model_step.txt] vod\n"
        } else {
            append deck "tran 2n 2u 0 5n\nlet vod = v(OUTP) - v(OUTN)\nmeas tran vod_zero avg vod from=1.8u to=2u\n"
        }
        append deck ".endc\n.end\n"
        set name [expr {$code == 0 ? "model_converter" : "model_converter_[expr {$code > 0 ? "p" : "m"}][expr {abs($code)}]"}]
        set values [bench::values [bench::run $name $deck 10]]
        dict set zero $code [bench::value $values vod_zero]
        if {$code == 0} {
            set current [expr {2 * 3.15 * [bench::value $values reference]}]
            dict set result transimpedance [expr {([bench::value $values vod_positive] - [bench::value $values vod_negative]) / (2 * $current)}]
            dict set result output_offset [bench::value $values vod_zero]
            lassign [step_response [file join $folder model_step.txt] 7.0e-6 12.0e-6] times levels
            lassign [model_fit::settling $times $levels] tau slew
            dict set result time_constant $tau
            dict set result slew_rate $slew
        }
    }
    set points {}
    foreach code {-16 0 15} {
        lappend points $code [dict get $zero $code]
    }
    dict set result offset_step [lindex [model_fit::line $points] 0]
    return $result
}

# Read a wrdata file between two times as {times values}
proc blocks::step_response {path from to} {
    if {![file isfile $path]} {
        error "model: no step response file $path"
    }
    set handle [open $path]
    set times {}
    set levels {}
    foreach line [split [read $handle] \n] {
        if {[llength $line] < 2} {
            continue
        }
        lassign $line time level
        if {$time >= $from && $time <= $to} {
            lappend times $time
            lappend levels $level
        }
    }
    close $handle
    return [list $times $levels]
}

# Run every block and give the model's parameters as a dict
proc blocks::parameters {corner} {
    puts "blocks: block runs at [dict get $corner name]"
    set parameters [chord_parameters $corner]
    set parameters [dict merge $parameters [core_parameters $corner]]
    set parameters [dict merge $parameters [converter_parameters $corner]]
    set parameters [dict merge $parameters [wake_parameters $corner]]
    dict set parameters area_ratio 1.0
    dict set parameters ratio_unit [expr {1.0 / 192}]
    dict set parameters common_mode 1.65
    dict for {name value} $parameters {
        puts [format "blocks: %s = %.6g" $name $value]
    }
    return $parameters
}
