# Input register cases

# Compile the register alone with every warning and give what Icarus printed
proc register_warnings {} {
    global here
    set build [file join $here .. build tests]
    file mkdir $build
    return [exec iverilog -g2012 -Wall -o [file join $build olidec_reg.vvp] [file join $here .. rtl olidec_reg.sv] 2>@1]
}

# Run the register bench in Icarus and give its closing line
proc register_bench {} {
    global here
    set build [file join $here .. build tests]
    file mkdir $build
    set vvp [file join $build olidec_reg_tb.vvp]
    exec iverilog -g2012 -Wall -o $vvp [file join $here .. rtl olidec_reg.sv] [file join $here .. tb olidec_reg_tb.sv]
    set log [exec vvp -n $vvp]
    if {![regexp {olidec_reg_tb: (\d+) failures} $log -> failures]} {
        error "the register bench printed no closing line"
    }
    return $failures
}

case "the register compiles with -Wall and no warning" {register_warnings} {}
case "the register decodes all 256 words in both laws, splits all 64 ratio codes, resets to 0xD5 and holds without LOAD" {register_bench} 0
