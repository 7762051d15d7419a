* Gilbert quad block bench

* Bench sources stand in for the step DAC, (64 + n) h into D1 and (64 - n) h into D2, and for
* the chord source's tail and return, k u each, with h = IREF/20 and u = IREF/10. The collector
* cascodes' drains are held at 1.65 V as ammeters, so x = (I(CN) - I(CP)) / (k u).

* Figures and targets
* x_error_k*_n*_pct: x against n/64 at k = 1 and 64 and n = 1, 33 and 63, within 0.5%, a third
* of the 1.5% endpoint row. A common error is taken out by the gain trim.
* v_e_c0, v_e_c7, v_tail_c0, v_tail_c7, v_collector_c0, v_collector_c7: emitter, tail and Q3's
* collector at chord 0 step 0 (k = 1, n = 1) and chord 7 step 15 (k = 64, n = 63), the tail at
* least 0.45 V, the tail_headroom row's level.
* vds_cascode_min_v: smallest VDS of the collector cascodes over the six points, at least 0.2 V,
* the level that the quad's design note gives at every corner.
* cascode_margin_min_v: smallest VDS above VDSAT of the collector cascodes, at least 0.05 V.
* return_margin_min_v: smallest VDS above VDSAT of the return tops and cascodes, at least 0.1 V.
* vce_max_v, vce_ramp_max_v: largest VCE of any position over the six points and over a 10 us
* AVDD ramp, at most 1.2 V, the hbt_vce row.
* vbc_max_v, vbc_ramp_late_max_v: largest VBC of Q3 and Q4 over the six points and over the ramp
* once AVDD has passed 2 V, at most 0.3 V, so that no base-collector junction conducts.
* vbc_ramp_max_v: the same from the start of the ramp, where the bench sources force current
* that the real cells do not give, for information.
* bad_points: points whose x lies more than 5% from n/64, 0. failed_measures: measures that found
* nothing, 0. The other figures are printed only when both are 0.

.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../spice/gilbert_quad.spice
.param vdd=3.3
.param k=1 n=1

* Supply
VAVDD AVDD 0 dc {vdd} pwl(0 0 10u {vdd})

* Reference current
* The macro makes IREF as a bandgap voltage across an rppd, so every current of the chain
* follows 1/R. The bench's currents are copies of the same reference, so that a resistor
* corner moves the block's resistor drops as it does in the macro. The transient ramps
* the reference, and so every source, with AVDD over 10 us to the last point's code.
VBANDGAP bandgap 0 dc 1.2 pwl(0 0 10u 1.2)
XRREF bandgap reference_sense 0 rppd w=1u l=466.8u b=0 $ 10 uA at 1.2 V, the fixture's reference resistor
VREFSENSE reference_sense 0 0

* Step DAC currents into D1 and D2, h = IREF/20
FD1 AVDD D1 VREFSENSE {(64+n)/20}
RD1 AVDD D1 1G
FD2 AVDD D2 VREFSENSE {(64-n)/20}
RD2 AVDD D2 1G

* Chord source tail and twin branch, u = IREF/10
FTAIL TAIL 0 VREFSENSE {k/10}
RTAIL TAIL 0 1G
FRET RET 0 VREFSENSE {k/10}
RRET RET 0 1G

* Cascode gate bias
FBIAS AVDD IBIAS VREFSENSE 1
RBIAS AVDD IBIAS 1G

* Summing nodes as ammeters
VCP CP 0 dc 1.65 pwl(0 0 10u {vdd/2})
VCN CN 0 dc 1.65 pwl(0 0 10u {vdd/2})

XDUT AVDD 0 D1 D2 EMITTER TAIL RET IBIAS CP CN collector_p collector_n gilbert_quad

.control
set num_threads=1

* Keep the results in the constant plot, since each analysis plot is destroyed after
* reading, so that a failed analysis leaves nothing earlier to read.
setplot const
let bad_points = 0
let x_error = vector(6)
let vce_max = 0
let vbc_max = -10
let vds_cascode_min = 10
let cascode_margin_min = 10
let return_margin_min = 10
let v_e_c0 = 0
let v_e_c7 = 0
let v_tail_c0 = 0
let v_tail_c7 = 0
let v_collector_c0 = 0
let v_collector_c7 = 0

* Six points of the modulation index
echo "quad_tb: operating points"
let index = 0
foreach kk 1 64
  foreach nn 1 33 63
    alterparam k=$kk
    alterparam n=$nn
    reset
    echo "quad_tb: k = $kk, n = $nn"
    op
    let x_ideal = $nn/64
    let x_meas = (i(vcn) - i(vcp))/($kk*i(vrefsense)/10)
    let x_error[index] = 100*(x_meas/x_ideal - 1)
    let bad_points = bad_points + (abs(x_meas/x_ideal - 1) gt 0.05)

    * Junction voltages of the four positions
    let vce = vector(4)
    let vce[0] = v(d1) - v(emitter)
    let vce[1] = v(d2) - v(emitter)
    let vce[2] = v(collector_p) - v(tail)
    let vce[3] = v(collector_n) - v(tail)
    let vce_max = vce_max + (vecmax(vce) - vce_max)*(vecmax(vce) gt vce_max)
    let vbc = vector(2)
    let vbc[0] = v(d1) - v(collector_p)
    let vbc[1] = v(d2) - v(collector_n)
    let vbc_max = vbc_max + (vecmax(vbc) - vbc_max)*(vecmax(vbc) gt vbc_max)

    * Cascode and return headroom
    let vds = vector(2)
    let vds[0] = @n.xdut.xmcp.nsg13_hv_nmos[vds]
    let vds[1] = @n.xdut.xmcn.nsg13_hv_nmos[vds]
    let vds_cascode_min = vds_cascode_min + (vecmin(vds) - vds_cascode_min)*(vecmin(vds) lt vds_cascode_min)
    let vds[0] = vds[0] - @n.xdut.xmcp.nsg13_hv_nmos[vdss]
    let vds[1] = vds[1] - @n.xdut.xmcn.nsg13_hv_nmos[vdss]
    let cascode_margin_min = cascode_margin_min + (vecmin(vds) - cascode_margin_min)*(vecmin(vds) lt cascode_margin_min)
    let margin = vector(4)
    let margin[0] = @n.xdut.xmrp.nsg13_hv_pmos[vds] - @n.xdut.xmrp.nsg13_hv_pmos[vdss]
    let margin[1] = @n.xdut.xmrn.nsg13_hv_pmos[vds] - @n.xdut.xmrn.nsg13_hv_pmos[vdss]
    let margin[2] = @n.xdut.xmrcp.nsg13_hv_pmos[vds] - @n.xdut.xmrcp.nsg13_hv_pmos[vdss]
    let margin[3] = @n.xdut.xmrcn.nsg13_hv_pmos[vds] - @n.xdut.xmrcn.nsg13_hv_pmos[vdss]
    let return_margin_min = return_margin_min + (vecmin(margin) - return_margin_min)*(vecmin(margin) lt return_margin_min)

    * Levels at the ends of the code range
    if index = 0
      let v_e_c0 = v(emitter)
      let v_tail_c0 = v(tail)
      let v_collector_c0 = v(collector_p)
    end
    if index = 5
      let v_e_c7 = v(emitter)
      let v_tail_c7 = v(tail)
      let v_collector_c7 = v(collector_p)
    end
    destroy all
    let index = index + 1
  end
end

* Power-up
echo "quad_tb: power-up, AVDD ramp of 10 us"
tran 20n 20u uic
let vce_q3 = v(collector_p) - v(tail)
let vce_q4 = v(collector_n) - v(tail)
let vce_d1 = v(d1) - v(emitter)
let vce_d2 = v(d2) - v(emitter)
let vbc_q3 = v(d1) - v(collector_p)
let vbc_q4 = v(d2) - v(collector_n)

* Preset each measure, since a failed one keeps the value it held.
let missing = -1e30
foreach name vce_q3_max vce_q4_max vce_d1_max vce_d2_max vbc_q3_max vbc_q4_max vbc_q3_late vbc_q4_late
  let $name = missing
end
meas tran vce_q3_max max vce_q3
meas tran vce_q4_max max vce_q4
meas tran vce_d1_max max vce_d1
meas tran vce_d2_max max vce_d2
meas tran vbc_q3_max max vbc_q3
meas tran vbc_q4_max max vbc_q4
* AVDD passes 2 V at 6 us.
meas tran vbc_q3_late max vbc_q3 from=6u
meas tran vbc_q4_late max vbc_q4 from=6u
let failed_measures = 0
foreach name vce_q3_max vce_q4_max vce_d1_max vce_d2_max vbc_q3_max vbc_q4_max vbc_q3_late vbc_q4_late
  let failed_measures = failed_measures + ($name eq missing)
end

* Figures
print bad_points
print failed_measures
if (bad_points = 0) & (failed_measures = 0)
  let x_error_k1_n1_pct = x_error[0]
  let x_error_k1_n33_pct = x_error[1]
  let x_error_k1_n63_pct = x_error[2]
  let x_error_k64_n1_pct = x_error[3]
  let x_error_k64_n33_pct = x_error[4]
  let x_error_k64_n63_pct = x_error[5]
  let vce_max_v = vce_max
  let vbc_max_v = vbc_max
  let vds_cascode_min_v = vds_cascode_min
  let cascode_margin_min_v = cascode_margin_min
  let return_margin_min_v = return_margin_min
  let ramp = vector(4)
  let ramp[0] = vce_q3_max
  let ramp[1] = vce_q4_max
  let ramp[2] = vce_d1_max
  let ramp[3] = vce_d2_max
  let vce_ramp_max_v = vecmax(ramp)
  let vbc_ramp_max_v = (vbc_q3_max + vbc_q4_max + abs(vbc_q3_max - vbc_q4_max))/2
  let vbc_ramp_late_max_v = (vbc_q3_late + vbc_q4_late + abs(vbc_q3_late - vbc_q4_late))/2
  print x_error_k1_n1_pct x_error_k1_n33_pct x_error_k1_n63_pct x_error_k64_n1_pct x_error_k64_n33_pct x_error_k64_n63_pct
  print v_e_c0 v_e_c7 v_tail_c0 v_tail_c7 v_collector_c0 v_collector_c7
  print vds_cascode_min_v cascode_margin_min_v return_margin_min_v vce_max_v vbc_max_v
  print vce_ramp_max_v vbc_ramp_late_max_v vbc_ramp_max_v
else
  echo "quad_tb: a point left its intended state or a measure found nothing, no figures"
end
.endc
.end
