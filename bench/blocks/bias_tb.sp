* Bias block bench
* Prints each output current, its supply sensitivity from 3.0 to 3.6 V and
* the output resistance of IQUAD and IOTA at both ends of their ranges.

.param vdd=3.3
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../spice/bias.spice

* Supply
VAVDD AVDD 0 {vdd}

* Reference pulled out of IBIN
IBIN IBIN 0 10u
RBIN IBIN 0 1G

XDUT AVDD 0 IBIN ISTEP IQUAD IOTA bias

* Step DAC stand-in, PMOS diode from AVDD
VAMPSTEP STEPLOAD ISTEP 0
XPSTEP STEPLOAD STEPLOAD AVDD AVDD sg13_hv_pmos w=40u l=6u ng=4

* Quad replica stand-in, NMOS diode lifted by a bench source
VAMPQUAD IQUAD QUADLOAD 0
XNQUAD QUADLOAD QUADLOAD QUADBASE 0 sg13_hv_nmos w=4u l=4u
VQUADBASE QUADBASE 0 0

* Converter bias stand-in, NMOS diode to AVSS lifted by a bench source
VAMPOTA IOTA OTALOAD 0
XNOTA OTALOAD OTALOAD OTABASE 0 sg13_hv_nmos w=4u l=4u
VOTABASE OTABASE 0 0

.control
set num_threads=1
echo "reading the pin voltages"
op
print v(istep) v(iquad) v(iota) v(ibin)
destroy op1
let runs = 0
let current = vector(6)
let v_quad = vector(2)
let v_ota = vector(2)
let rout_quad = vector(2)
let rout_ota = vector(2)

* Supply sensitivity
let index = 0
foreach supply 3.0 3.6
 echo "supply at $supply V"
 alter vavdd dc = $supply
 op
 let current[index] = i(vampstep)
 let current[index+1] = i(vampquad)
 let current[index+2] = i(vampota)
 destroy op1
 let index = index + 3
 let runs = runs + 1
end
let istep = current[0]
let iquad = current[1]
let iota = current[2]
let istep_percent_per_volt = 100*(current[3]/current[0] - 1)/0.6
let iquad_percent_per_volt = 100*(current[4]/current[1] - 1)/0.6
let iota_percent_per_volt = 100*(current[5]/current[2] - 1)/0.6
print istep iquad iota
print istep_percent_per_volt iquad_percent_per_volt iota_percent_per_volt

* Output resistance at 3.0 V with the pins near the ends of their ranges
alter vavdd dc = 3.0
let index = 0
foreach base 0 1.1
 echo "load lifted by $base V"
 alter vquadbase dc = $base
 alter votabase dc = $base*0.25
 op
 let v_quad[index] = v(iquad)
 let v_ota[index] = v(iota)
 let rout_quad[index] = i(vampquad)
 let rout_ota[index] = i(vampota)
 destroy op1
 alter vquadbase dc = $base + 0.05
 alter votabase dc = $base*0.25 + 0.05
 op
 let rout_quad[index] = 0.05/(rout_quad[index] - i(vampquad))
 let rout_ota[index] = 0.05/(rout_ota[index] - i(vampota))
 destroy op1
 let index = index + 1
 let runs = runs + 2
end
let v_iquad_low = v_quad[0]
let v_iquad_high = v_quad[1]
let rout_iquad_low = rout_quad[0]
let rout_iquad_high = rout_quad[1]
let v_iota_low = v_ota[0]
let v_iota_high = v_ota[1]
let rout_iota_low = rout_ota[0]
let rout_iota_high = rout_ota[1]
print runs
print v_iquad_low rout_iquad_low v_iquad_high rout_iquad_high
print v_iota_low rout_iota_low v_iota_high rout_iota_high
.endc
.end
