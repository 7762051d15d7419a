# Unit test runner

# Usage: tclsh tests/run.tcl ?case_folder? ?misses_file?
# The runner sources every test_*.tcl in the case folder (tests/ by default). A failing case named
# in the misses file (known_misses.txt in the case folder by default) is a listed miss and does
# not fail the run. Any other failing case does, and the runner then exits 1.

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set failures {}
set listed_misses {}
set listed_passes {}
set case_names {}

# Take the case folder and the misses file
if {[llength $argv] > 2} {
    puts stderr "usage: tclsh tests/run.tcl ?case_folder? ?misses_file?"
    exit 2
}
set case_folder $here
if {[llength $argv] >= 1} {
    set case_folder [file normalize [lindex $argv 0]]
}
set misses_file [file join $case_folder known_misses.txt]
if {[llength $argv] == 2} {
    set misses_file [file normalize [lindex $argv 1]]
    if {![file isfile $misses_file]} {
        puts stderr "run: no misses file $misses_file"
        exit 2
    }
}

# Read the known misses, one case name a line
proc read_misses {path} {
    set names {}
    if {![file isfile $path]} {
        return $names
    }
    set handle [open $path]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend names $line
        }
    }
    close $handle
    return $names
}
set known_misses [read_misses $misses_file]

# Run one case and compare its result with the expected one
proc case {name body expected} {
    global passed failed failures listed_misses listed_passes known_misses case_names
    lappend case_names $name
    if {[catch {uplevel 1 $body} result]} {
        set result "error: $result"
    }
    set listed [expr {$name in $known_misses}]
    if {[string match $expected $result]} {
        incr passed
        if {$listed} {
            lappend listed_passes $name
            puts "pass  $name (a listed miss that now passes, take it off the list)"
        } else {
            puts "pass  $name"
        }
    } elseif {$listed} {
        lappend listed_misses $name
        puts "miss  $name: got '$result', expected '$expected' (listed)"
    } else {
        incr failed
        lappend failures $name
        puts "FAIL  $name: got '$result', expected '$expected'"
    }
}

# Give a number rounded to the digits that a case compares
proc near {value {digits 4}} {
    return [format %.${digits}f $value]
}

# Run the runner on a case folder and give {exit_code output}
proc run_folder {folder misses} {
    global here
    set command [list [info nameofexecutable] [file join $here run.tcl] $folder $misses]
    if {[catch {exec {*}$command 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "the runner did not run: $output"
        }
        # Drop the line that exec adds to the output of a child that exits non-zero
        regsub {\n?child process exited abnormally$} $output {} output
        return [list [lindex $code 2] $output]
    }
    return [list 0 $output]
}

# Source the test files
set test_files [lsort [glob -nocomplain -directory $case_folder test_*.tcl]]
if {![llength $test_files]} {
    puts "run: no test_*.tcl in $case_folder"
    exit 1
}
foreach file $test_files {
    puts "== [file tail $file]"
    source $file
}

# Check the runner on its own cases, in a run of its own so that they count only there
if {$case_folder eq $here} {
    puts "== runner self-test"
    set runner_cases [file join $here cases runner]
    case "the runner exits 0 when its one failing case is listed" {
        lassign [run_folder $runner_cases [file join $runner_cases listed.txt]] code output
        list $code [lrange [split [string trimright $output \n] \n] end-1 end]
    } {0 {{1 listed miss: a deliberately failing case} {1 passed, 0 failed}}}
    case "the runner exits 1 when its failing case is not listed" {
        lassign [run_folder $runner_cases [file join $runner_cases unlisted.txt]] code output
        list $code [lindex [split [string trimright $output \n] \n] end]
    } {1 {1 passed, 1 failed}}
    case "the runner reports a listed case that passes" {
        lassign [run_folder $runner_cases [file join $runner_cases unlisted.txt]] code output
        regexp -line -inline {^pass  a passing case .*$} $output
    } {{pass  a passing case (a listed miss that now passes, take it off the list)}}
}

# Report names on the list that no case has
foreach name $known_misses {
    if {$name ni $case_names} {
        puts "note  [file tail $misses_file] lists '$name', which no case has"
    }
}

# Close with the listed misses and the totals
set count [llength $listed_misses]
if {$count} {
    puts "$count listed [expr {$count == 1 ? "miss" : "misses"}]: [join $listed_misses {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
