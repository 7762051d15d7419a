* Olidec start-up from an AVDD ramp

.param vdd=3.3 dvdd=1.2
VAVDD avdd_source 0 pwl(0 0 10u {vdd})
.include fixture.inc
.include ../build/spice/olidec_core.spice
.include ../spice/olidec_dac.spice

* register loads chord 6 step 15, positive (word 0xBA = 10111010), from the first clock
VCLK clk 0 pulse(0 {dvdd} 244n 200p 200p 244n 488.28125n)
VRST rst_n 0 pwl(0 {dvdd} 10n {dvdd} 10.2n 0 100n 0 100.2n {dvdd})
VLOAD load 0 dc {dvdd}
VLAW law 0 dc 0
VPD pd_drive 0 dc 0
VPCM7 pcm7 0 dc {dvdd}
VPCM6 pcm6 0 dc 0
VPCM5 pcm5 0 dc {dvdd}
VPCM4 pcm4 0 dc {dvdd}
VPCM3 pcm3 0 dc {dvdd}
VPCM2 pcm2 0 dc 0
VPCM1 pcm1 0 dc {dvdd}
VPCM0 pcm0 0 dc 0
.include register.inc

* AVDD reaches 90% at 9 us, so the output is judged at 29 us against its level at 60 us
.option method=gear klu
.control
set num_threads=1
save v(outp) v(outn)
tran 20n 60u 0 50n uic
let vod = v(outp) - v(outn)
meas tran vod_29us avg vod from=28.9u to=29u
meas tran vod_final avg vod from=59u to=60u
let startup_error_mv = abs(vod_29us - vod_final) * 1000
print startup_error_mv
.endc
.end
