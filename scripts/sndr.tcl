# Sine fit and SNDR

namespace eval sndr {}

# Solve a 3 by 3 linear system by Gaussian elimination with pivoting
proc sndr::solve3 {matrix vector} {
    set rows {}
    for {set i 0} {$i < 3} {incr i} {
        lappend rows [concat [lindex $matrix $i] [lindex $vector $i]]
    }
    for {set column 0} {$column < 3} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < 3} {incr row} {
            if {abs([lindex $rows $row $column]) > abs([lindex $rows $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $rows $pivot $column]) < 1e-300} {
            error "sndr: the sine fit is singular"
        }
        set swap [lindex $rows $pivot]
        lset rows $pivot [lindex $rows $column]
        lset rows $column $swap
        for {set row 0} {$row < 3} {incr row} {
            if {$row == $column} {
                continue
            }
            set factor [expr {[lindex $rows $row $column] / [lindex $rows $column $column]}]
            set updated {}
            foreach a [lindex $rows $row] b [lindex $rows $column] {
                lappend updated [expr {$a - $factor * $b}]
            }
            lset rows $row $updated
        }
    }
    set result {}
    for {set i 0} {$i < 3} {incr i} {
        lappend result [expr {[lindex $rows $i 3] / [lindex $rows $i $i]}]
    }
    return $result
}

# Give the SNDR in dB of samples taken at a rate against a sine of a known frequency
# The fit takes out the sine's amplitude and phase and the DC level, so a gain error or an
# offset leaves the figure alone. Everything else is noise and distortion.
proc sndr::measure {samples frequency rate} {
    lassign [fit $samples $frequency $rate] amplitude ratio
    return $ratio
}

# Give {amplitude sndr_db} of the sine fitted to the samples
proc sndr::fit {samples frequency rate} {
    if {[llength $samples] < 16} {
        error "sndr: at least 16 samples are needed, got [llength $samples]"
    }
    foreach sample $samples {
        if {![string is double -strict $sample] || [string match -nocase *nan* $sample] || [string match -nocase *inf* $sample]} {
            error "sndr: the sample '$sample' is not a number"
        }
    }
    if {![string is double -strict $frequency] || ![string is double -strict $rate] || $frequency <= 0 || $rate <= 2 * $frequency} {
        error "sndr: the frequency $frequency and rate $rate do not give a sampled sine"
    }

    # Fit a DC level and the sine's two phases by least squares
    set pi [expr {acos(-1)}]
    set matrix {{0.0 0.0 0.0} {0.0 0.0 0.0} {0.0 0.0 0.0}}
    set vector {0.0 0.0 0.0}
    set index 0
    foreach sample $samples {
        set angle [expr {2 * $pi * $frequency * $index / $rate}]
        set basis [list 1.0 [expr {sin($angle)}] [expr {cos($angle)}]]
        for {set i 0} {$i < 3} {incr i} {
            for {set j 0} {$j < 3} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + [lindex $basis $i] * [lindex $basis $j]}]
            }
            lset vector $i [expr {[lindex $vector $i] + [lindex $basis $i] * $sample}]
        }
        incr index
    }
    lassign [solve3 $matrix $vector] level sine cosine

    # Compare the sine's power with what is left
    set residual 0.0
    set index 0
    foreach sample $samples {
        set angle [expr {2 * $pi * $frequency * $index / $rate}]
        set fitted [expr {$level + $sine * sin($angle) + $cosine * cos($angle)}]
        set residual [expr {$residual + ($sample - $fitted) ** 2}]
        incr index
    }
    set residual [expr {$residual / [llength $samples]}]
    set signal [expr {($sine ** 2 + $cosine ** 2) / 2.0}]
    if {$signal == 0.0} {
        error "sndr: the samples hold no sine at $frequency Hz"
    }
    if {$residual == 0.0} {
        error "sndr: the samples are a perfect sine, so the SNDR is unbounded"
    }
    return [list [expr {sqrt(2.0 * $signal)}] [expr {10.0 * log10($signal / $residual)}]]
}
