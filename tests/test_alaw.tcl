# A-law level cases

source [file join $here .. scripts alaw.tcl]

case "smallest positive word 0xD5 is +1 unit" {alaw::units 0xD5} 1
case "smallest negative word 0x55 is -1 unit" {alaw::units 0x55} -1
case "largest positive word 0xAA is +4032 units" {alaw::units 0xAA} 4032
case "largest negative word 0x2A is -4032 units" {alaw::units 0x2A} -4032
case "word 0x80 decodes to sign 1, chord 5, step 5" {alaw::decode 0x80} {1 5 5}
case "word 0x80 is 43 steps of weight 16" {alaw::units 0x80} 688
case "chord 1 starts at 33 units" {alaw::units [alaw::encode 1 1 0]} 33
case "chord 2 starts at 66 units" {alaw::units [alaw::encode 1 2 0]} 66
case "one unit is 244.14 uV" {near [expr {[alaw::volts 0xD5] * 1e6}] 2} 244.14
case "encode undoes decode" {alaw::decode [alaw::encode 0 3 9]} {0 3 9}
case "there are 32 distinct endpoints" {llength [lsort -unique [alaw::endpoints]]} 32
case "a word above 255 fails" {alaw::decode 256} {error: *not an 8-bit word}
case "a garbled word fails" {alaw::decode 0xZZ} {error: *not an 8-bit word}
