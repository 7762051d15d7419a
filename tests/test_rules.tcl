# Layout rule check cases

source [file join $here .. layout rule_check.tcl]

namespace eval rules_test {
    variable driver [file normalize [file join $::here .. layout rule_check.tcl]]
    variable layouts [file join $::here cases rules]
    variable folder [file normalize [file join $::here .. build tests rules]]
    variable parallel 4
    variable queue {}
    variable running [dict create]
    variable results [dict create]
}

# Write the text layouts as GDS files
proc rules_test::convert {} {
    variable layouts
    variable folder
    foreach name {PYTHON_EXE PDK_ROOT} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set layer_file [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout tech sg13g2.lyp]
    set texts [lsort [glob -directory $layouts *.txt]]
    exec $::env(PYTHON_EXE) [file join $layouts text_gds.py] $layer_file $folder {*}$texts 2>@1
}

# Queue a driver run under a name
# A run takes KLayout about two seconds to start, so the runs go four at a time.
proc rules_test::submit {name arguments {path_first {}}} {
    variable queue
    lappend queue [list $name $arguments $path_first]
    fill
}

# Start queued runs while there is room
proc rules_test::fill {} {
    variable queue
    variable running
    variable parallel
    variable driver
    while {[dict size $running] < $parallel && [llength $queue]} {
        set queue [lassign $queue job]
        lassign $job name arguments path_first
        set path $::env(PATH)
        if {$path_first ne ""} {
            set ::env(PATH) $path_first:$path
        }
        dict set running $name [open |[list [info nameofexecutable] $driver {*}$arguments 2>@1] r]
        set ::env(PATH) $path
    }
}

# Wait for one run and keep its exit code and output
proc rules_test::finish {name} {
    variable running
    variable results
    set channel [dict get $running $name]
    set output [read $channel]
    set code 0
    if {[catch {close $channel} message details]} {
        set errorcode [dict get $details -errorcode]
        if {[lindex $errorcode 0] eq "CHILDSTATUS"} {
            set code [lindex $errorcode 2]
        } else {
            set code -1
            append output $message
        }
    }
    dict unset running $name
    dict set results $name [list $code $output]
}

# Give the exit code and output of a named run
proc rules_test::result {name} {
    variable running
    variable results
    while {![dict exists $results $name]} {
        if {![dict size $running]} {
            error "no run named $name"
        }
        if {[dict exists $running $name]} {
            finish $name
        } else {
            finish [lindex [dict keys $running] 0]
        }
        fill
    }
    return [dict get $results $name]
}

# Give a run's two figures and the rules that it marks with their counts
proc rules_test::checked {name} {
    lassign [result $name] code output
    if {$code != 0} {
        error "the driver exited $code: [lindex [split [string trim $output] \n] end]"
    }
    set figures {}
    foreach figure {lu_b_violations wide_space_violations} {
        if {![regexp -line "^$figure = (\\d+)\$" $output -> value]} {
            error "the driver printed no $figure"
        }
        lappend figures $value
    }
    set marked {}
    foreach {-> rule count} [regexp -all -line -inline {^rule_check: (\S+) has (\d+) markers?$} $output] {
        lappend marked $rule $count
    }
    return [list {*}$figures $marked]
}

# Give a failing run's exit code, whether it printed a figure, and its last line
proc rules_test::failed {name} {
    lassign [result $name] code output
    set printed [regexp -line {^\w+ = } $output]
    return [list $code $printed [lindex [split [string trim $output] \n] end]]
}

# Give the message of reading a report that a change of the text spoils
proc rules_test::spoiled_report {name from to} {
    variable folder
    set handle [open [file join $folder $name.rules.lyrdb]]
    set text [read $handle]
    close $handle
    set path [file join $folder spoiled.lyrdb]
    set handle [open $path w]
    puts -nonewline $handle [regsub $from $text $to]
    close $handle
    rule_check::read_report $path olidec_core
}

# Write a file
proc rules_test::write {path text {mode w}} {
    set handle [open $path $mode]
    puts -nonewline $handle $text
    close $handle
}

# Write the spoiled GDS files and the stand-ins for KLayout
proc rules_test::spoil {} {
    variable folder
    write [file join $folder garbage.gds] [string repeat "not a stream file " 100]
    write [file join $folder empty.gds] {}
    set handle [open [file join $folder lu_tie_21.gds] rb]
    set stream [read $handle]
    close $handle
    write [file join $folder truncated.gds] [string range $stream 0 [expr {[string length $stream] / 2}]] wb

    # Write stand-ins that crash, hang or write no report
    foreach {name body} {crash {kill -SEGV $$} slow {exec sleep 30} silent {exit 0}} {
        file mkdir [file join $folder $name]
        write [file join $folder $name klayout] "#!/bin/sh\n$body\n"
        file attributes [file join $folder $name klayout] -permissions 0755
    }
}

# Queue every run of the cases below
proc rules_test::submit_all {} {
    variable folder
    foreach path [lsort [glob -nocomplain -directory $folder *.gds]] {
        set name [file rootname [file tail $path]]
        if {$name ni {other_top garbage empty truncated}} {
            submit $name [list $path]
        }
    }
    set sound [file join $folder lu_tie_19.gds]
    submit other_top_named [list -top olidec_test [file join $folder other_top.gds]]
    foreach name {other_top missing garbage empty truncated} {
        submit $name [list [file join $folder $name.gds]]
    }
    submit slow [list -time_limit 1 -report [file join $folder slow.lyrdb] $sound] [file join $folder slow]
    foreach name {crash silent} {
        submit $name [list -report [file join $folder $name.lyrdb] $sound] [file join $folder $name]
    }
}

# Make the test folder and start the runs
file delete -force $rules_test::folder
file mkdir $rules_test::folder
case "the test layouts convert to GDS files" {rules_test::convert} {text_gds: wrote 30 layouts to *}
case "the spoiled GDS files and the stand-ins for KLayout are written" {rules_test::spoil} {}
rules_test::submit_all

# LU.b
case "LU.b passes an N+ area 19 um from a tie" {rules_test::checked lu_tie_19} {0 0 {}}
case "LU.b marks an N+ area 21 um from a tie" {rules_test::checked lu_tie_21} {1 0 {LU.b 1}}
case "LU.b passes an N+ area inside an NWell far from any tie" {rules_test::checked lu_nwell} {0 0 {}}
case "LU.b marks the part of an N+ strip beyond 20 um" {rules_test::checked lu_straddle} {1 0 {LU.b 1}}
case "LU.b takes no P+ area inside an NWell for a tie" {rules_test::checked lu_nwell_pplus} {1 0 {LU.b 1}}
case "LU.b marks an N+ area 21 um from a tie's corner" {rules_test::checked lu_slant_21} {1 0 {LU.b 1}}
case "LU.b passes an N+ area 19 um from a tie's corner" {rules_test::checked lu_slant_19} {0 0 {}}

# Metal1 beside lines wider than 0.3 um
case "M1.e marks 0.21 um beside a wide line" {rules_test::checked m1_space_021} {0 1 {M1.e 1}}
case "M1.e passes 0.23 um beside a wide line" {rules_test::checked m1_space_023} {0 0 {}}
case "M1.e passes 0.2 um between lines of 0.3 um" {rules_test::checked m1_not_wide} {0 0 {}}
case "M1.e passes a run of 0.9 um" {rules_test::checked m1_run_09} {0 0 {}}
case "M1.e marks a run of 1.1 um" {rules_test::checked m1_run_11} {0 1 {M1.e 1}}
case "M1.e marks 0.2 um between two wide lines once" {rules_test::checked m1_both_wide} {0 1 {M1.e 1}}

# Metal2 to Metal5 beside lines wider than 0.39 um
case "Mn.e marks 0.23 um beside a wide line on each metal" {rules_test::checked mn_space_023} \
    {0 4 {M2.e 1 M3.e 1 M4.e 1 M5.e 1}}
case "Mn.e passes 0.25 um beside a wide line" {rules_test::checked mn_space_025} {0 0 {}}
case "Mn.e passes 0.22 um between lines of 0.39 um" {rules_test::checked mn_not_wide} {0 0 {}}
case "Mn.e passes a run of 0.9 um" {rules_test::checked mn_run_09} {0 0 {}}
case "Mn.e marks a run of 1.1 um on each metal" {rules_test::checked mn_run_11} {0 4 {M2.e 1 M3.e 1 M4.e 1 M5.e 1}}

# Metal1 to Metal5 beside lines wider than 10 um
case "M1.f to M5.f mark 0.55 um beside a wide line on each metal" {rules_test::checked big_space_055} \
    {0 5 {M1.f 1 M2.f 1 M3.f 1 M4.f 1 M5.f 1}}
case "M1.f to M5.f pass 0.65 um beside a wide line" {rules_test::checked big_space_065} {0 0 {}}
case "M1.f to M5.f pass a run of 9.9 um" {rules_test::checked big_run_099} {0 0 {}}
case "M1.f to M5.f mark a run of 10.1 um on each metal" {rules_test::checked big_run_101} \
    {0 5 {M1.f 1 M2.f 1 M3.f 1 M4.f 1 M5.f 1}}
case "M1.f to M5.f pass 0.55 um between lines of 9.9 um" {rules_test::checked big_not_wide} {0 0 {}}

# TopMetal2 beside lines wider than 5 um
case "TM2.bR marks 4.9 um beside a wide line" {rules_test::checked tm2_space_49} {0 1 {TM2.bR 1}}
case "TM2.bR passes 5.1 um beside a wide line" {rules_test::checked tm2_space_51} {0 0 {}}
case "TM2.bR passes a run of 49 um" {rules_test::checked tm2_run_49} {0 0 {}}
case "TM2.bR passes 4.9 um between lines of 4.9 um" {rules_test::checked tm2_not_wide} {0 0 {}}
case "TM2.bR passes lines inside an inductor mark" {rules_test::checked tm2_inductor} {0 0 {}}

# Driver
case "the driver gives both figures of one layout" {rules_test::checked both_rules} {1 1 {LU.b 1 M1.e 1}}
case "the driver checks the cell that -top names" {rules_test::checked other_top_named} {0 1 {M1.e 1}}
case "a layout without cell olidec_core fails" {rules_test::failed other_top} \
    {1 0 {*cannot check cell olidec_core*not found*}}
case "a missing GDS file fails" {rules_test::failed missing} {1 0 {rule_check: no GDS file *}}
case "a garbage GDS file fails" {rules_test::failed garbage} {1 0 {*KLayout failed*unknown format*}}
case "an empty GDS file fails" {rules_test::failed empty} {1 0 {rule_check: the GDS file * is empty}}
case "a truncated GDS file fails" {rules_test::failed truncated} {1 0 {rule_check: KLayout failed*}}
case "a KLayout run over its time limit fails" {rules_test::failed slow} {1 0 {*time limit of 1 s}}
case "a KLayout crash fails" {rules_test::failed crash} {1 0 {*KLayout crashed with SIGSEGV}}
case "a KLayout run that writes no report fails" {rules_test::failed silent} {1 0 {*KLayout wrote no report*}}

# Report reader
case "a truncated report fails" {rules_test::spoiled_report lu_tie_21 {</items>.*} {}} {error: *cannot parse*}
case "a report without the TM2.bR section fails" {rules_test::spoiled_report lu_tie_21 {<name>TM2.bR</name>} {}} \
    {error: *no section for TM2.bR}
case "a report of another cell fails" {rules_test::spoiled_report lu_tie_21 {<top-cell>olidec_core} {<top-cell>nocell}} \
    {error: *not of cell olidec_core}
case "a report marker of an unknown rule fails" {rules_test::spoiled_report lu_tie_21 {'LU.b'} {'XX.a'}} \
    {error: *unknown rule XX.a}
case "a report item without a rule fails" {rules_test::spoiled_report lu_tie_21 {<category>'LU.b'</category>} {}} \
    {error: *cannot parse the items*}
case "a sound report gives its counts" {rules_test::spoiled_report lu_tie_21 {^} {}} \
    {LU.b 1 M1.e 0 M1.f 0 M2.e 0 M2.f 0 M3.e 0 M3.f 0 M4.e 0 M4.f 0 M5.e 0 M5.f 0 TM2.bR 0}

# Port check
case "the ports of olidec_core are read across a continuation line" {
    rule_check::netlist_ports [file join $here cases rules ports.spice] olidec_core
} {AVDD AVSS TAIL RET}
case "a netlist without the cell fails" {
    rule_check::netlist_ports [file join $here cases rules ports.spice] nocell
} {error: *holds no subcircuit nocell}
case "a missing netlist fails" {
    rule_check::netlist_ports [file join $here cases rules none.spice] olidec_core
} {error: *cannot read the netlist*}
case "labels of every port pass, in any case and order" {
    set folder [file join $here .. build tests rules ports]
    file mkdir $folder
    set options [dict create report [file join $folder pass.lyrdb] top olidec_core netlist [file join $here cases rules ports.spice]]
    rules_test::write [file join $folder pass.labels] "ret\nTAIL\nAVSS\nAVDD\nIREF\n"
    rule_check::check_ports $options
    string trim ok
} ok
case "a port without a label fails and is named" {
    set folder [file join $here .. build tests rules ports]
    file mkdir $folder
    set options [dict create report [file join $folder fail.lyrdb] top olidec_core netlist [file join $here cases rules ports.spice]]
    rules_test::write [file join $folder fail.labels] "AVDD\nAVSS\nTAIL\n"
    rule_check::check_ports $options
} {error: *no label for the ports RET of olidec_core*}
