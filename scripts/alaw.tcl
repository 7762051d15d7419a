# A-law levels

source [file join [file dirname [info script]] law.tcl]

namespace eval alaw {
    # One unit is 1/4096 of the 1.0 V full scale
    variable unit_volts [expr {1.0 / 4096}]
}

# Split a word on the line into sign, chord and step
proc alaw::decode {word} {
    if {![string is integer -strict $word] || $word < 0 || $word > 255} {
        error "alaw: '$word' is not an 8-bit word"
    }
    set decoded [expr {$word ^ 0x55}]
    return [list [expr {($decoded >> 7) & 1}] [expr {($decoded >> 4) & 7}] [expr {$decoded & 15}]]
}

# Build the word on the line from sign, chord and step
proc alaw::encode {sign chord step} {
    return [expr {(($sign << 7) | ($chord << 4) | $step) ^ 0x55}]
}

# Give the step code n of the step DAC
proc alaw::step_code {chord step} {
    return [expr {$chord == 0 ? 2 * $step + 1 : 2 * $step + 33}]
}

# Give the chord weight k of the chord source
proc alaw::weight {chord} {
    return [expr {$chord <= 1 ? 1 : 1 << ($chord - 1)}]
}

# Give the signed level of a word in units
proc alaw::units {word} {
    lassign [decode $word] sign chord step
    set magnitude [expr {[step_code $chord $step] * [weight $chord]}]
    return [expr {$sign ? $magnitude : -$magnitude}]
}

# Give the ideal differential output of a word in volts
proc alaw::volts {word} {
    return [law::volts alaw $word]
}

# List the 32 chord endpoints, positive sign first
proc alaw::endpoints {} {
    return [law::endpoints alaw]
}

# List the words of one sign in rising magnitude
proc alaw::magnitudes {sign} {
    return [law::magnitudes alaw $sign]
}

# Key readings by word number, each word read once
proc alaw::by_word {readings} {
    return [law::by_word alaw $readings]
}

# The smallest and the largest word of each sign, which the trim reads
proc alaw::trim_words {} {
    return [list [encode 1 0 0] [encode 0 0 0] [encode 1 7 15] [encode 0 7 15]]
}

# The words that the ratio trim reads, both signs of each level
proc alaw::ratio_words {} {
    set words {}
    foreach {chord step} {0 0 7 0 7 15} {
        foreach sign {1 0} {
            lappend words [encode $sign $chord $step]
        }
    }
    return $words
}

# Give the word whose ideal level lies nearest a voltage, as an ideal A-law encoder would
# The decoded levels are the middles of the encoder's intervals, so the nearest level is the
# interval that holds the voltage. Levels beyond full scale take the end word of their sign.
proc alaw::nearest_word {volts} {
    if {![string is double -strict $volts]} {
        error "alaw: '$volts' is not a voltage"
    }
    set best {}
    set distance {}
    for {set word 0} {$word < 256} {incr word} {
        set gap [expr {abs([volts $word] - $volts)}]
        if {$distance eq "" || $gap < $distance} {
            set best $word
            set distance $gap
        }
    }
    return $best
}
