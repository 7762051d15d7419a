* Gilbert quad block bench
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../spice/gilbert_quad.spice
.param vdd=3.3 dvdd=1.2
.temp 27
.param k=1 n=1 h=0.5u u=1u

* Supply
VAVDD AVDD 0 dc {vdd} pwl(0 0 10u {vdd})

* Step DAC currents into D1 and D2
* The transient ramps every source with AVDD over 10 us to chord 7 step 15.
ID1 AVDD D1 dc {(64+n)*h} pwl(0 0 10u {127*h})
RD1 AVDD D1 1G
ID2 AVDD D2 dc {(64-n)*h} pwl(0 0 10u {1*h})
RD2 AVDD D2 1G

* Chord source tail and twin branch
ITAIL TAIL 0 dc {k*u} pwl(0 0 10u {64*u})
RTAIL TAIL 0 1G
IRET RET 0 dc {k*u} pwl(0 0 10u {64*u})
RRET RET 0 1G

* Cascode gate bias
IBIAS AVDD IBIAS dc 10u pwl(0 0 10u 10u)
RBIAS AVDD IBIAS 1G

* Summing nodes as ammeters
VCP CP 0 dc 1.65 pwl(0 0 10u {vdd/2})
VCN CN 0 dc 1.65 pwl(0 0 10u {vdd/2})

XDUT AVDD 0 D1 D2 TAIL RET IBIAS CP CN gilbert_quad

.control
set num_threads=1
echo "quad_tb: operating points"
foreach point 1 2
  if $point = 1
    alterparam k=1
    alterparam n=1
    echo "chord 0 step 0 (k = 1, n = 1)"
  else
    alterparam k=64
    alterparam n=63
    echo "chord 7 step 15 (k = 64, n = 63)"
  end
  reset
  op
  let v_e = v(xdut.emitter)
  let v_tail = v(tail)
  let v_cp = v(xdut.collector_p)
  let v_cn = v(xdut.collector_n)
  let vds_cp = 1.65 - v_cp
  let vds_cn = 1.65 - v_cn
  let vce_d1 = v(d1) - v_e
  let vce_d2 = v(d2) - v_e
  let vce_q3 = v_cp - v_tail
  let vce_q4 = v_cn - v_tail
  let vce_a = (vce_d1 + vce_d2 + abs(vce_d1 - vce_d2))/2
  let vce_b = (vce_q3 + vce_q4 + abs(vce_q3 - vce_q4))/2
  let vce_max = (vce_a + vce_b + abs(vce_a - vce_b))/2
  let vbc_q3 = v(d1) - v_cp
  let vbc_q4 = v(d2) - v_cn
  let vbc_max = (vbc_q3 + vbc_q4 + abs(vbc_q3 - vbc_q4))/2
  let vsd_return_p = v(avdd) - v(xdut.return_p)
  let vsd_return_n = v(avdd) - v(xdut.return_n)
  let v_ret = v(ret)
  let v_gate = v(ibias)
  let v_bias_p = v(xdut.return_bias)
  print v_e v_tail v_cp v_cn vds_cp vds_cn vce_max vbc_max v_ret v_gate v_bias_p vsd_return_p vsd_return_n
end
echo "quad_tb: modulation index"
foreach kk 1 64
  foreach nn 1 33 63
    alterparam k=$kk
    alterparam n=$nn
    reset
    op
    let x_meas = (-i(vcp) + i(vcn))/($kk*1u)
    let x_ideal = $nn/64
    let x_error_pct = 100*(x_meas - x_ideal)/x_ideal
    let vce_q3 = v(xdut.collector_p) - v(tail)
    let vce_q4 = v(xdut.collector_n) - v(tail)
    let vce_pair = (vce_q3 + vce_q4 + abs(vce_q3 - vce_q4))/2
    let vbc_q3 = v(d1) - v(xdut.collector_p)
    let vbc_q4 = v(d2) - v(xdut.collector_n)
    let vbc_pair = (vbc_q3 + vbc_q4 + abs(vbc_q3 - vbc_q4))/2
    let vds_a = 1.65 - v(xdut.collector_p)
    let vds_b = 1.65 - v(xdut.collector_n)
    let vds_min = (vds_a + vds_b - abs(vds_a - vds_b))/2
    echo "k = $kk n = $nn"
    print x_meas x_ideal x_error_pct vce_pair vbc_pair vds_min
  end
end
echo "quad_tb: power-up, AVDD ramp of 10 us"
tran 20n 20u uic
let vce_q3 = v(xdut.collector_p) - v(tail)
let vce_q4 = v(xdut.collector_n) - v(tail)
let vbc_q3 = v(d1) - v(xdut.collector_p)
let vbc_q4 = v(d2) - v(xdut.collector_n)
let vce_d1 = v(d1) - v(xdut.emitter)
let vce_d2 = v(d2) - v(xdut.emitter)
let vce_ramp_max = -1
let vbc_ramp_max = -1
meas tran vce_q3_max max vce_q3
meas tran vce_q4_max max vce_q4
meas tran vce_d1_max max vce_d1
meas tran vce_d2_max max vce_d2
meas tran vbc_q3_max max vbc_q3
meas tran vbc_q4_max max vbc_q4
let vce_a = (vce_q3_max + vce_q4_max + abs(vce_q3_max - vce_q4_max))/2
let vce_b = (vce_d1_max + vce_d2_max + abs(vce_d1_max - vce_d2_max))/2
let vce_ramp_max = (vce_a + vce_b + abs(vce_a - vce_b))/2
let vbc_ramp_max = (vbc_q3_max + vbc_q4_max + abs(vbc_q3_max - vbc_q4_max))/2
* Bench sources force current even below 1 V of AVDD, where the real cells
* give none, so VBC is also taken once AVDD has passed 2 V (6 us).
let vbc_late_max = -1
meas tran vbc_q3_late max vbc_q3 from=6u
meas tran vbc_q4_late max vbc_q4 from=6u
let vbc_late_max = (vbc_q3_late + vbc_q4_late + abs(vbc_q3_late - vbc_q4_late))/2
print vce_ramp_max vbc_ramp_max vbc_late_max
.endc
.end
