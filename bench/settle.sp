* Olidec settling after a full-scale sign reversal

.param vdd=3.3 dvdd=1.2
VAVDD avdd_source 0 pwl(0 0 5u {vdd})
.include fixture.inc
.include ../build/spice/olidec_core.spice
.include ../spice/olidec_dac.spice

* register clock, reset and words
* Words 0xAA (+4032) and 0x2A (-4032) differ in PCM7 alone. The word changes at 20 us and 30 us,
* a quarter clock before the rising edges at 20.122 us and 30.007 us that take it.
VCLK clk 0 pulse(0 {dvdd} 244.14n 200p 200p 243.94n 488.28125n)
VRST rst_n 0 pwl(0 {dvdd} 10n {dvdd} 10.2n 0 100n 0 100.2n {dvdd})
VLOAD load 0 dc {dvdd}
VLAW law 0 dc 0
VPD pd_drive 0 dc 0
VPCM7 pcm7 0 pwl(0 {dvdd} 19.9u {dvdd} 19.9002u 0 29.9u 0 29.9002u {dvdd})
VPCM6 pcm6 0 dc 0
VPCM5 pcm5 0 dc {dvdd}
VPCM4 pcm4 0 dc 0
VPCM3 pcm3 0 dc {dvdd}
VPCM2 pcm2 0 dc 0
VPCM1 pcm1 0 dc {dvdd}
VPCM0 pcm0 0 dc 0
.include register.inc

.option method=gear klu

.control
set num_threads=1
save v(outp) v(outn) v(clk) v(xdut.xcore.cp) v(xdut.cn) v(xdut.xcore.d1) v(xdut.xcore.d2) v(xdut.xcore.collector_p) v(xdut.xcore.collector_n)
tran 5n 40u 0 20n uic
let vod = v(outp) - v(outn)

* Find the load edges, the first rising clock edges after the word changes
meas tran edge_fall when v(clk)=0.6 rise=1 from=19.9u
meas tran edge_rise when v(clk)=0.6 rise=1 from=29.9u

* Time from each edge until the output last leaves a 5 mV band round its final level
meas tran final_neg avg vod from=29.5u to=29.88u
meas tran final_pos avg vod from=39.5u to=39.95u
let band_fall = abs(vod - final_neg)
let band_rise = abs(vod - final_pos)
meas tran leave_fall when band_fall=5m fall=last from=19.9u to=29.88u
meas tran leave_rise when band_rise=5m fall=last from=29.9u to=39.95u
let settle_fall_us = (leave_fall - edge_fall) * 1e6
let settle_rise_us = (leave_rise - edge_rise) * 1e6
print settle_fall_us settle_rise_us

* Peak excursion of the cascode drains and peak VBC of the pair across both edges
meas tran drain_p_min min v(xdut.xcore.cp) from=19.9u to=40u
meas tran drain_n_min min v(xdut.cn) from=19.9u to=40u
meas tran drain_p_max max v(xdut.xcore.cp) from=19.9u to=40u
meas tran drain_n_max max v(xdut.cn) from=19.9u to=40u
let drain_excursion_v = drain_p_max - drain_p_min
if drain_n_max - drain_n_min > drain_excursion_v
  let drain_excursion_v = drain_n_max - drain_n_min
end
let vbc_q3 = v(xdut.xcore.d1) - v(xdut.xcore.collector_p)
let vbc_q4 = v(xdut.xcore.d2) - v(xdut.xcore.collector_n)
meas tran vbc_q3_max max vbc_q3 from=19.9u to=40u
meas tran vbc_q4_max max vbc_q4 from=19.9u to=40u
let vbc_max_v = vbc_q3_max
if vbc_q4_max > vbc_max_v
  let vbc_max_v = vbc_q4_max
end
print drain_excursion_v vbc_max_v

* Write the output over both reversals for the datasheet, on a 10 ns grid
set transient = $curplot
setplot new
compose time_grid start=19.9u stop=40u step=10n
setscale time_grid
let vod = interpolate({$transient}.vod)
set wr_singlescale
set wr_vecnames
wrdata settle_waveform.txt vod
echo settle: wrote settle_waveform.txt
.endc
.end
