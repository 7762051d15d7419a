# Levels bench

source [file join [file dirname [file normalize [info script]]] lib bench.tcl]

set corner [bench::corner]
set first [alaw::encode 1 0 0]
set last [alaw::encode 1 7 15]

# Read the quad's nodes at chord 0 step 0 and chord 7 step 15
set probes {
    emitter {v(xdut.xcore.xquad.emitter)}
    tail {v(xdut.tail)}
    collector_p {v(xdut.xcore.xquad.collector_p)}
    collector_n {v(xdut.xcore.xquad.collector_n)}
    cascode_p_vds {v(xdut.xcore.cp) - v(xdut.xcore.xquad.collector_p)}
    cascode_n_vds {v(xdut.xcore.cn) - v(xdut.xcore.xquad.collector_n)}
}
set values [bench::stepped levels [list $first $last] [dict get $corner avdd] [dict get $corner temp] 0 0 $probes]
foreach {probe expression} $probes {
    bench::figure ${probe}_c0_v [dict get $values $probe $first]
    bench::figure ${probe}_c7_v [dict get $values $probe $last]
}
bench::figure tail_min_v [expr {min([dict get $values tail $first], [dict get $values tail $last])}]
