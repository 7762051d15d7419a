* Level shifter block bench
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../spice/level_shifter.spice
.param vdd=3.3 dvdd=1.2
.temp 27

* Supplies
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}

* Standard cell drive, 200 ps edges through 3 kOhm
VIN drive 0 pulse(0 {dvdd} 100n 200p 200p 400n 1u)
RIN drive IN 3k

XDUT DVDD AVDD 0 IN OUT OUTB level_shifter

* Load of 50 fF and a driver gate on each output
XCOUT OUT 0 cap_cmim w=5.8u l=5.8u
XCOUTB OUTB 0 cap_cmim w=5.8u l=5.8u
XMLP load_out OUT AVDD AVDD sg13_hv_pmos w=2u l=0.45u
XMLN load_out OUT 0 0 sg13_hv_nmos w=2u l=0.45u
XMLBP load_outb OUTB AVDD AVDD sg13_hv_pmos w=2u l=0.45u
XMLBN load_outb OUTB 0 0 sg13_hv_nmos w=2u l=0.45u

* Defined start, IN low
.ic v(xdut.latch_a)={vdd} v(xdut.latch_b)=0

.option method=gear reltol=1e-4
.control
set num_threads=1
echo "level_shifter_tb: transient"
tran 20p 1000n uic
let avdd_level = v(avdd)[1]
let half_a = avdd_level/2
let half_d = v(dvdd)[1]/2
* Preset every figure so that a failed measure shows as -1.
let t_in_rise = -1
let t_out_rise = -1
let t_in_fall = -1
let t_out_fall = -1
let t_outb_fall = -1
let t_outb_rise = -1
meas tran t_in_rise when v(in)=$&half_d rise=1 td=50n
meas tran t_out_rise when v(out)=$&half_a rise=1 td=50n
meas tran t_in_fall when v(in)=$&half_d fall=1 td=50n
meas tran t_out_fall when v(out)=$&half_a fall=1 td=50n
meas tran t_outb_fall when v(outb)=$&half_a fall=1 td=50n
meas tran t_outb_rise when v(outb)=$&half_a rise=1 td=50n
meas tran static_low_avdd avg i(vavdd) from=80n to=95n
meas tran static_low_dvdd avg i(vdvdd) from=80n to=95n
meas tran static_high_avdd avg i(vavdd) from=450n to=495n
meas tran static_high_dvdd avg i(vdvdd) from=450n to=495n
meas tran out_high min v(out) from=450n to=495n
meas tran out_low max v(out) from=900n to=995n
if (t_out_rise gt 0) & (t_out_fall gt 0) & (t_outb_rise gt 0) & (t_outb_fall gt 0)
  let delay_rise_ns = (t_out_rise - t_in_rise)*1e9
  let delay_fall_ns = (t_out_fall - t_in_fall)*1e9
  let delay_outb_fall_ns = (t_outb_fall - t_in_rise)*1e9
  let delay_outb_rise_ns = (t_outb_rise - t_in_fall)*1e9
  let static_low_ua = -1e6*(static_low_avdd + static_low_dvdd)
  let static_high_ua = -1e6*(static_high_avdd + static_high_dvdd)
  let flips = (out_high gt 0.9*avdd_level) * (out_low lt 0.1*avdd_level)
  print delay_rise_ns delay_fall_ns delay_outb_fall_ns delay_outb_rise_ns static_low_ua static_high_ua flips
else
  echo "level_shifter_tb: output did not switch"
  let flips = 0
  print flips
end
.endc
.end
