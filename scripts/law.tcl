# Word lists of a companding law

# Each law is a namespace (alaw, mulaw) with decode, encode, units and unit_volts. The lists
# below are the same for both, so each law's procedures of the same names call these.
namespace eval law {}

# Give the ideal differential output of a word in volts
proc law::volts {law word} {
    return [expr {[${law}::units $word] * [set ${law}::unit_volts]}]
}

# List the 32 chord endpoints, positive sign first
proc law::endpoints {law} {
    set words {}
    foreach sign {1 0} {
        for {set chord 0} {$chord < 8} {incr chord} {
            foreach step {0 15} {
                lappend words [${law}::encode $sign $chord $step]
            }
        }
    }
    return $words
}

# List the words of one sign in rising magnitude
proc law::magnitudes {law sign} {
    set words {}
    for {set chord 0} {$chord < 8} {incr chord} {
        for {set step 0} {$step < 16} {incr step} {
            lappend words [${law}::encode $sign $chord $step]
        }
    }
    return $words
}

# Key readings by word number, so that 0xD5 and 213 are one word
# The pairs are read as a list, so that a word given twice never hides in a dictionary.
proc law::by_word {law readings} {
    if {[catch {llength $readings} count] || $count % 2 != 0} {
        error "$law: the readings are not a list of word and volts pairs"
    }
    set result {}
    foreach {word volts} $readings {
        ${law}::decode $word
        set key [expr {$word + 0}]
        if {[dict exists $result $key]} {
            error "$law: word [format 0x%02X $key] is read twice"
        }
        dict set result $key $volts
    }
    return $result
}
