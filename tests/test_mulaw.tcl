# Mu-law level cases

source [file join $here .. scripts mulaw.tcl]

# Cases typed from the decoder table of ITU-T Recommendation G.711, whose outputs are twice
# these levels (8031 for 0x80, 4191 for chord 7 step 0, 99 for chord 2 step 0, 33 for chord 1
# step 0, 2 for 0xFE)
case "G.711: 0x80 is +4015.5 units" {mulaw::units 0x80} 4015.5
case "G.711: 0x00 is -4015.5 units" {mulaw::units 0x00} -4015.5
case "G.711: 0xFF is +0" {mulaw::units 0xFF} 0.0
case "G.711: 0x7F is -0, read as 0.0" {mulaw::units 0x7F} 0.0
case "G.711: 0xFE is +1 unit" {mulaw::units 0xFE} 1.0
case "G.711: 0x7E is -1 unit" {mulaw::units 0x7E} -1.0
case "G.711: chord 7 step 0 (0x8F) is +2095.5 units" {mulaw::units 0x8F} 2095.5
case "G.711: chord 2 step 0 (0xDF) is +49.5 units" {mulaw::units 0xDF} 49.5
case "G.711: chord 1 step 0 (0xEF) is +16.5 units, chord 0 step 15 (0xF0) +15" {
    list [mulaw::units 0xEF] [mulaw::units 0xF0]
} {16.5 15.0}

# Decode, encode and the chain's codes
case "word 0x80 decodes to sign 1, chord 7, step 15" {mulaw::decode 0x80} {1 7 15}
case "word 0x35 decodes to sign 0, chord 4, step 10" {mulaw::decode 0x35} {0 4 10}
case "encode undoes decode for every word" {
    set wrong 0
    for {set word 0} {$word < 256} {incr word} {
        if {[mulaw::encode {*}[mulaw::decode $word]] != $word} {
            incr wrong
        }
    }
    set wrong
} 0
case "the step code is 2q + 33 in chords 0 and 5" {list [mulaw::step_code 0 0] [mulaw::step_code 0 15] [mulaw::step_code 5 7]} {33 63 47}
case "the chord weights are 0.5, 1, 2 and on to 64" {lmap chord {0 1 2 3 4 5 6 7} {mulaw::weight $chord}} {0.5 1 2 4 8 16 32 64}
case "one unit is 244.14 uV" {near [expr {[mulaw::volts 0xFE] * 1e6}] 2} 244.14
case "0x7F gives 0.0 V, not -0.0" {mulaw::volts 0x7F} 0.0
case "the zero words are 0xFF and 0x7F" {lmap word [mulaw::zero_words] {format 0x%02X $word}} {0xFF 0x7F}

# Word lists
case "there are 32 distinct endpoints, positive first from 0xFF" {
    set words [mulaw::endpoints]
    list [llength [lsort -unique $words]] [format 0x%02X [lindex $words 0]] [format 0x%02X [lindex $words 15]] \
        [format 0x%02X [lindex $words 16]] [format 0x%02X [lindex $words end]]
} {32 0xFF 0x80 0x7F 0x00}
case "each sign's 128 words rise in magnitude" {
    set result {}
    foreach sign {1 0} {
        set words [mulaw::magnitudes $sign]
        set rising 1
        for {set i 1} {$i < [llength $words]} {incr i} {
            if {abs([mulaw::units [lindex $words $i]]) <= abs([mulaw::units [lindex $words [expr {$i - 1}]]])} {
                set rising 0
            }
        }
        lappend result [llength $words] $rising
    }
    set result
} {128 1 128 1}

# Readings and bad words
case "readings keyed by word make 0xFF and 255 one word" {mulaw::by_word {0xFF 0.001 0x7F 0.0}} {255 0.001 127 0.0}
case "a word read twice under two spellings fails" {mulaw::by_word {0xFF 0.0 255 0.0}} {error: *word 0xFF is read twice}
case "a word read twice under one spelling fails" {mulaw::by_word {255 0.0 255 0.1}} {error: *word 0xFF is read twice}
case "an odd list of readings fails" {mulaw::by_word {255 0.0 127}} {error: *not a list of word and volts pairs}
case "a word above 255 fails" {mulaw::decode 256} {error: *not an 8-bit word}
case "a garbled word fails" {mulaw::units 0xZZ} {error: *not an 8-bit word}
