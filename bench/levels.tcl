# Levels bench

source [file join [file dirname [file normalize [info script]]] lib bench.tcl]

set corner [bench::corner]
set first [alaw::encode 1 0 0]
set last [alaw::encode 1 7 15]

# Read the quad's nodes at chord 0 step 0 and chord 7 step 15
set probes {
    emitter {v(xdut.emitter)}
    tail {v(xdut.tail)}
    collector_p {v(xdut.xcore.collector_p)}
    collector_n {v(xdut.xcore.collector_n)}
    cascode_p_vds {v(xdut.xcore.cp) - v(xdut.xcore.collector_p)}
    cascode_n_vds {v(xdut.cn) - v(xdut.xcore.collector_n)}
    bus1_vsd {v(avdd) - v(xdut.xcore.bus1)}
    bus2_vsd {v(avdd) - v(xdut.xcore.bus2)}
}

# Repeat at the ratio trim's largest codes of both signs, which must move neither node
set tail_min 1e9
set bus_min 1e9
set emitter_shift 0
foreach {label code} {zero 0 top 31 bottom -32} {
    set values [bench::stepped levels_$label [list $first $last] [dict get $corner avdd] [dict get $corner temp] \
        [dict create ratio $code] $probes]
    foreach {probe expression} $probes {
        set suffix [expr {$label eq "zero" ? "" : "_rt_$label"}]
        bench::figure ${probe}_c0${suffix}_v [dict get $values $probe $first]
        bench::figure ${probe}_c7${suffix}_v [dict get $values $probe $last]
    }
    foreach word [list $first $last] {
        set tail_min [expr {min($tail_min, [dict get $values tail $word])}]
        set bus_min [expr {min($bus_min, [dict get $values bus1_vsd $word], [dict get $values bus2_vsd $word])}]
        if {$label eq "zero"} {
            dict set emitter_zero $word [dict get $values emitter $word]
        } else {
            set shift [expr {abs([dict get $values emitter $word] - [dict get $emitter_zero $word])}]
            set emitter_shift [expr {max($emitter_shift, $shift)}]
        }
    }
}
bench::figure tail_min_v $tail_min
bench::figure bus_vsd_min_v $bus_min
bench::figure emitter_shift_rt_mv [expr {$emitter_shift * 1000}]
