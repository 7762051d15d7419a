# Logic benches

# Compiles and runs the logic bench and the reset test with Icarus in the run folder, and
# prints the bench's failures and the outputs that reset leaves unknown.
source [file join [file dirname [file normalize [info script]]] lib bench.tcl]

namespace eval logic {
    variable root $bench::root
    variable minutes 5
    variable parameters [file join $root tests cases model nominal.params]
    variable sources [list [file join $root rtl olidec_reg.sv] [file join $root model olidec_model.sv]]

    # Figure, top module, label and closing line of each bench
    # The closing line gives the number of checks and then the count of the figure.
    variable benches {
        failures {
            top olidec_logic_tb
            label failures
            closing {^olidec_logic_tb: (\d+) checks, (\d+) failures$}
        }
        reset_x_outputs {
            top olidec_reset_tb
            label {outputs unknown after reset}
            closing {^olidec_reset_tb: (\d+) checks, (\d+) unknown outputs$}
        }
    }
}

# Compile a bench with the register and the model, and give the program
proc logic::compile {folder top} {
    variable root
    variable sources
    set program [file join $folder $top.vvp]
    file delete $program
    set command [list iverilog -g2012 -Wall -o $program {*}$sources [file join $root tb $top.sv]]
    if {[catch {exec {*}$command 2>@1} message]} {
        error "logic: iverilog failed on $top: $message"
    }
    if {![file isfile $program]} {
        error "logic: iverilog left no program for $top"
    }
    return $program
}

# Run a program with the nominal parameters and give its log, also written beside it
proc logic::simulate {program} {
    variable minutes
    variable parameters
    if {![file isfile $parameters]} {
        error "logic: no parameter file $parameters"
    }
    set failed [catch {exec timeout --foreground [expr {$minutes * 60}] vvp -n $program +params=$parameters 2>@1} log]
    set handle [open [file rootname $program].log w]
    puts $handle $log
    close $handle
    if {$failed} {
        error "logic: [file tail $program] failed or passed $minutes minutes: [lrange [split $log \n] end-4 end]"
    }
    return $log
}

# Give the count of a bench's closing line
# The log must hold no fatal or error line, and exactly one closing line with some checks.
proc logic::count {log pattern} {
    foreach line [split $log \n] {
        if {[regexp {^(FATAL|ERROR|Error|Fatal)\M} $line]} {
            error "logic: the simulation stopped: $line"
        }
    }
    set closings [regexp -all -inline -line $pattern $log]
    if {[llength $closings] == 0} {
        error "logic: the log has no closing line"
    }
    if {[llength $closings] != 3} {
        error "logic: the log has [expr {[llength $closings] / 3}] closing lines"
    }
    lassign $closings line checks count
    if {$checks == 0} {
        error "logic: the bench made no check"
    }
    return $count
}

# Compile and run one bench and give its figure
proc logic::run {folder name} {
    variable benches
    set top [dict get $benches $name top]
    puts "logic: compiling $top"
    set program [compile $folder $top]
    puts "logic: running $top"
    set started [clock milliseconds]
    set log [simulate $program]
    set count [count $log [dict get $benches $name closing]]
    puts "logic: $top took [expr {([clock milliseconds] - $started) / 1000.0}] s, $count [dict get $benches $name label]"
    return $count
}

# Run both benches when this file is the command, not when a test sources it
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    set folder [bench::setting SIGNOFF_DIR]
    file mkdir $folder
    set figures {}
    set errors 0
    foreach name [dict keys $logic::benches] {
        if {[catch {logic::run $folder $name} result]} {
            puts stderr $result
            incr errors
        } else {
            lappend figures $name $result
        }
    }
    if {$errors} {
        puts stderr "logic: $errors of the benches did not run to their closing line"
        exit 1
    }
    foreach {name count} $figures {
        puts "$name = $count"
    }
}
