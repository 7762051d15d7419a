# Mu-law levels

source [file join [file dirname [info script]] law.tcl]

# The levels are those of the mu-law of ITU-T Recommendation G.711 (Pulse code modulation of
# voice frequencies), in the A-law's unit, so that both laws share the 1.0 V full scale. The
# recommendation's decoder outputs are twice these levels.
namespace eval mulaw {
    # One unit is 1/4096 of the 1.0 V full scale
    variable unit_volts [expr {1.0 / 4096}]
    # The subtraction takes 16.5 units off every magnitude, so that 0xFF and 0x7F give zero.
    variable subtracted 16.5
}

# Split a word on the line into sign, chord and step
# The line code inverts the seven magnitude bits and keeps the sign bit.
proc mulaw::decode {word} {
    if {![string is integer -strict $word] || $word < 0 || $word > 255} {
        error "mulaw: '$word' is not an 8-bit word"
    }
    set magnitude [expr {~$word & 0x7F}]
    return [list [expr {($word >> 7) & 1}] [expr {$magnitude >> 4}] [expr {$magnitude & 15}]]
}

# Build the word on the line from sign, chord and step
proc mulaw::encode {sign chord step} {
    return [expr {($sign << 7) | (~(($chord << 4) | $step) & 0x7F)}]
}

# Give the step code n of the step DAC, the same in every chord
proc mulaw::step_code {chord step} {
    return [expr {2 * $step + 33}]
}

# Give the chord weight k of the chord source, half a unit in chord 0
proc mulaw::weight {chord} {
    return [expr {$chord == 0 ? 0.5 : 1 << ($chord - 1)}]
}

# Give the signed level of a word in units
# Both zero words give 0.0, never -0.0.
proc mulaw::units {word} {
    variable subtracted
    lassign [decode $word] sign chord step
    set magnitude [expr {[step_code $chord $step] * [weight $chord] - $subtracted}]
    if {$magnitude == 0} {
        return 0.0
    }
    return [expr {$sign ? $magnitude : -$magnitude}]
}

# Give the ideal differential output of a word in volts
proc mulaw::volts {word} {
    return [law::volts mulaw $word]
}

# List the 32 chord endpoints, positive sign first
proc mulaw::endpoints {} {
    return [law::endpoints mulaw]
}

# List the words of one sign in rising magnitude
proc mulaw::magnitudes {sign} {
    return [law::magnitudes mulaw $sign]
}

# Key readings by word number, each word read once
proc mulaw::by_word {readings} {
    return [law::by_word mulaw $readings]
}

# The two words of level zero, positive and negative
proc mulaw::zero_words {} {
    return [list [encode 1 0 0] [encode 0 0 0]]
}
