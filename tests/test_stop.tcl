# Stopped bench cases

# Give the process ids of the ngspice runs of a deck path
proc simulators {path} {
    if {[catch {exec pgrep -f "ngspice -b $path"} pids]} {
        return {}
    }
    return $pids
}

# Start a bench in a process group of its own, stop the group as signoff does, and give
# whether the simulator ran in the bench's group and how many simulators ran on after it
# A simulator outside the group can die later of a broken pipe, or run on for as long
# as it prints nothing, so the group is checked as well.
proc stopped_bench {} {
    global here
    set folder [file join $here .. build tests stop]
    file delete -force $folder
    file mkdir $folder
    set ::env(SIGNOFF_DIR) [file normalize $folder]
    set path [file join $::env(SIGNOFF_DIR) stop_test.sp]
    set bench [file join $here cases stop stopped_bench.tcl]
    set pid [exec setsid tclsh $bench [file join $here cases stop long_run.sp] >/dev/null 2>@1 &]

    # Wait for the simulator to start
    for {set tries 0} {[llength [simulators $path]] == 0} {incr tries} {
        if {$tries > 100} {
            catch {exec kill -KILL -- -$pid}
            error "the bench started no simulator"
        }
        after 100
    }

    # Check the simulator's process group
    set group [string trim [exec ps -o pgid= -p [lindex [simulators $path] 0]]]
    set in_group [expr {$group == $pid}]

    # Stop the bench's process group and look again
    exec kill -TERM -- -$pid
    after 2000
    set left [simulators $path]
    foreach orphan $left {
        catch {exec kill -KILL $orphan}
    }
    unset ::env(SIGNOFF_DIR)
    return [list $in_group [llength $left]]
}

case "a bench's simulator runs in the bench's process group and stops with it" {stopped_bench} {1 0}
