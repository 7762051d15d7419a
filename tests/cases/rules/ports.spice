* Port check netlist
.subckt other A B
.ends other
.subckt olidec_core AVDD AVSS
+ TAIL RET
X0 TAIL RET AVSS AVSS npn13g2 nx=1
.ends olidec_core
