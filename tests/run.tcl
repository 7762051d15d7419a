# Unit test runner

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set misses {}

# Run one case and compare its result with the expected one
proc case {name body expected} {
    global passed failed misses
    if {[catch {uplevel 1 $body} result]} {
        set result "error: $result"
    }
    if {[string match $expected $result]} {
        incr passed
        puts "pass  $name"
    } else {
        incr failed
        lappend misses $name
        puts "FAIL  $name: got '$result', expected '$expected'"
    }
}

# Give a number rounded to the digits that a case compares
proc near {value {digits 4}} {
    return [format %.${digits}f $value]
}

foreach file [lsort [glob -directory $here test_*.tcl]] {
    puts "== [file tail $file]"
    source $file
}

if {[llength $misses]} {
    puts "Listed misses: [join $misses {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
