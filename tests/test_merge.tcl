# Extracted core reduction cases

source [file join $here .. scripts merge_units.tcl]

# Reduce a case netlist and give its lines
proc reduced {name} {
    set handle [open [file join $::here cases merge $name]]
    set text [read $handle]
    close $handle
    return [split [lindex [merge::reduce $text] 0] \n]
}

# Give the reduced line of a device
proc device {lines name} {
    foreach line $lines {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    return "no $name"
}

case "three parallel units, one with drain and source swapped, become one device of 6u and 3 fingers" {
    set line [device [reduced units.spice] X0]
    list [lrange $line 1 5] [regexp -inline {w=\S+} $line] [regexp -inline {ng=\S+} $line] [regexp -inline {ad=\S+} $line]
} {{D1 G AVDD AVDD sg13_hv_pmos} w=6u ng=3 ad=2.04p}
case "a unit of another length stays apart, with no finger count" {
    set line [device [reduced units.spice] X3]
    list [regexp -inline {w=\S+} $line] [regexp -inline {l=\S+} $line] [regexp -inline {ng=\S+} $line]
} {w=2u l=1u {}}
case "the merged units leave no line of their own" {
    set lines [reduced units.spice]
    list [device $lines X1] [device $lines X2]
} {{no X1} {no X2}}
case "a MOS dummy and an npn13G2 dummy are left out, a working npn13G2 stays" {
    set lines [reduced units.spice]
    list [device $lines X4] [device $lines X7] [lrange [device $lines X6] 1 5]
} {{no X4} {no X7} {D1 D1 AVSS AVSS npn13g2}}
case "the resistor and the NMOS stay as they are" {
    set lines [reduced units.spice]
    list [device $lines X8] [lrange [device $lines X5] 1 5]
} {{X8 D1 AVSS AVSS rppd l=60u w=0.5u} {D2 G AVSS AVSS sg13_hv_nmos}}
case "capacitors between the same nets in either order are summed" {
    set total {}
    foreach line [reduced units.spice] {
        if {[string match C* $line] && [lsort [lrange $line 1 2]] eq {AVSS D1}} {
            lappend total [lindex $line 3]
        }
    }
    set total
} {5e-15}
case "the counts are units 6, devices 3, dummies 2, capacitors 2, npn13G2 1" {
    set handle [open [file join $here cases merge units.spice]]
    set text [read $handle]
    close $handle
    lrange [merge::reduce $text] 1 end
} {6 3 2 2 1}
case "the expected count of npn13G2 passes" {
    set target [file join $here .. build tests merged_units.spice]
    file mkdir [file dirname $target]
    merge::main [list -npn 1 [file join $here cases merge units.spice] $target]
    file exists $target
} 1
case "one npn13G2 more than the netlist holds fails" {
    merge::main [list -npn 2 [file join $here cases merge units.spice] [file join $here .. build tests merged_units.spice]]
} {error: *1 npn13G2 instances stand separately*not 2}
case "an npn13G2 that joins two devices fails" {
    merge::reduce ".subckt olidec_core A B\nX0 A B A B sg13_hv_pmos w=2u l=1u\nX1 A B B A npn13g2 nx=1 m=2\n.ends"
} {error: *npn13G2 joins several devices (m=2)*}
case "an npn13G2 of two emitters fails" {
    merge::reduce ".subckt olidec_core A B\nX0 A B A B sg13_hv_pmos w=2u l=1u\nX1 A B B A npn13g2 nx=2\n.ends"
} {error: *npn13G2 joins several devices (nx=2)*}
case "a garbled count fails" {
    merge::main [list -npn many [file join $here cases merge units.spice] [file join $here .. build tests merged_units.spice]]
} {error: *'many' is not a count*}
case "a unit with no width fails" {
    merge::reduce ".subckt olidec_core A B\nX0 A B A B sg13_hv_pmos l=1u\n.ends"
} {error: *no w in*}
case "a garbled width fails" {
    merge::reduce ".subckt olidec_core A B\nX0 A B A B sg13_hv_pmos w=2q l=1u\n.ends"
} {error: *not a SPICE number*}
case "a garbled parameter fails" {
    merge::reduce ".subckt olidec_core A B\nX0 A B A B sg13_hv_pmos w 2u l=1u\n.ends"
} {error: *cannot read*}
case "a netlist with no subcircuit fails" {
    merge::reduce "X0 A B A B sg13_hv_pmos w=2u l=1u"
} {error: *no .subckt*}
case "a missing file fails" {
    merge::main [list [file join $here cases merge none.spice] [file join $here cases merge out.spice]]
} {error: *no extracted netlist*}
