* Step DAC block bench

* The outputs drive a stand-in of the quad's diodes, 16 npn13G2 a side on an 8 kOhm emitter
* sink. Each operating point steers n cells of 0.5 uA to D1, for x = (I(D1) - I(D2))/(I(D1) + I(D2)).
* In the macro the outputs feed the ratio trim's buses, which sit one PMOS VSG above its divider
* gate, higher than these diodes. The bench levels gives the cells' headroom there.

* Figures and targets
* i_d1_n*_ua, i_d2_n*_ua: diode currents at n = 1, 33 and 63, (64 + n) and (64 - n) times
* IBIAS/20, 0.5 uA at 10 uA.
* x_error_n*: x against n/64 at n = 1, 33 and 63.
* x_error_max: largest x error over the 64 codes, within 0.002, an eighth of a step of x.
* x_error_of_level_max: largest x error as a share of n/64 for n = 1 to 63, within 0.5%, a third
* of the 1.5% endpoint row.
* dnl_x_max: largest step of x against 1/64, within 0.05 of a step.
* vds_margin_min_v: smallest VDS above VDSAT of every mirror and cascode at n = 0 and 63, at
* least 0.05 V.
* bad_points: operating points whose diode currents do not sum to 6.4 IBIAS within 10%, 0. The other
* figures are printed only when it is 0.

.param vdd=3.3
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../spice/step_dac.spice

* Supply
VAVDD AVDD 0 {vdd}

* Reference current
* The macro makes IREF as a bandgap voltage across an rppd, so every current of the chain
* follows 1/R. The bench's currents are copies of the same reference, so that a resistor
* corner moves the block's resistor drops as it does in the macro.
VBANDGAP bandgap 0 1.2
XRREF bandgap reference_sense 0 rppd w=1u l=466.8u b=0 $ 10 uA at 1.2 V, the fixture's reference resistor
VREFSENSE reference_sense 0 0

* Bias current pulled out of IBIAS
FBIAS IBIAS 0 VREFSENSE 1
RBIAS IBIAS 0 1G

* Controls from DC sources at 0 or AVDD
VHALF HALF 0 {vdd}
VHALFB HALFB 0 0
VQ0 Q0 0 0
VQ0B Q0B 0 {vdd}
VQ1 Q1 0 0
VQ1B Q1B 0 {vdd}
VQ2 Q2 0 0
VQ2B Q2B 0 {vdd}
VQ3 Q3 0 0
VQ3B Q3B 0 {vdd}
VLEAD LEAD 0 0
VLEADB LEADB 0 {vdd}

XDUT AVDD 0 IBIAS HALF HALFB Q0 Q0B Q1 Q1B Q2 Q2B Q3 Q3B LEAD LEADB D1 D2 step_dac

* Ammeters into the diode stacks
VAMPONE D1 DIODEONE 0
VAMPTWO D2 DIODETWO 0

* Diode stand-in of the gain cell, 16 parallel instances a side
XQONE1 DIODEONE DIODEONE VE 0 npn13G2 Nx=1 $ one quad diode device
XQONE2 DIODEONE DIODEONE VE 0 npn13G2 Nx=1 $ one quad diode device
XQONE3 DIODEONE DIODEONE VE 0 npn13G2 Nx=1 $ one quad diode device
XQONE4 DIODEONE DIODEONE VE 0 npn13G2 Nx=1 $ one quad diode device
XQONE5 DIODEONE DIODEONE VE 0 npn13G2 Nx=1 $ one quad diode device
XQONE6 DIODEONE DIODEONE VE 0 npn13G2 Nx=1 $ one quad diode device
XQONE7 DIODEONE DIODEONE VE 0 npn13G2 Nx=1 $ one quad diode device
XQONE8 DIODEONE DIODEONE VE 0 npn13G2 Nx=1 $ one quad diode device
XQONE9 DIODEONE DIODEONE VE 0 npn13G2 Nx=1 $ one quad diode device
XQONE10 DIODEONE DIODEONE VE 0 npn13G2 Nx=1 $ one quad diode device
XQONE11 DIODEONE DIODEONE VE 0 npn13G2 Nx=1 $ one quad diode device
XQONE12 DIODEONE DIODEONE VE 0 npn13G2 Nx=1 $ one quad diode device
XQONE13 DIODEONE DIODEONE VE 0 npn13G2 Nx=1 $ one quad diode device
XQONE14 DIODEONE DIODEONE VE 0 npn13G2 Nx=1 $ one quad diode device
XQONE15 DIODEONE DIODEONE VE 0 npn13G2 Nx=1 $ one quad diode device
XQONE16 DIODEONE DIODEONE VE 0 npn13G2 Nx=1 $ one quad diode device
XQTWO1 DIODETWO DIODETWO VE 0 npn13G2 Nx=1 $ one quad diode device
XQTWO2 DIODETWO DIODETWO VE 0 npn13G2 Nx=1 $ one quad diode device
XQTWO3 DIODETWO DIODETWO VE 0 npn13G2 Nx=1 $ one quad diode device
XQTWO4 DIODETWO DIODETWO VE 0 npn13G2 Nx=1 $ one quad diode device
XQTWO5 DIODETWO DIODETWO VE 0 npn13G2 Nx=1 $ one quad diode device
XQTWO6 DIODETWO DIODETWO VE 0 npn13G2 Nx=1 $ one quad diode device
XQTWO7 DIODETWO DIODETWO VE 0 npn13G2 Nx=1 $ one quad diode device
XQTWO8 DIODETWO DIODETWO VE 0 npn13G2 Nx=1 $ one quad diode device
XQTWO9 DIODETWO DIODETWO VE 0 npn13G2 Nx=1 $ one quad diode device
XQTWO10 DIODETWO DIODETWO VE 0 npn13G2 Nx=1 $ one quad diode device
XQTWO11 DIODETWO DIODETWO VE 0 npn13G2 Nx=1 $ one quad diode device
XQTWO12 DIODETWO DIODETWO VE 0 npn13G2 Nx=1 $ one quad diode device
XQTWO13 DIODETWO DIODETWO VE 0 npn13G2 Nx=1 $ one quad diode device
XQTWO14 DIODETWO DIODETWO VE 0 npn13G2 Nx=1 $ one quad diode device
XQTWO15 DIODETWO DIODETWO VE 0 npn13G2 Nx=1 $ one quad diode device
XQTWO16 DIODETWO DIODETWO VE 0 npn13G2 Nx=1 $ one quad diode device

* Emitter sink of about 8 kOhm
XRE VE 0 0 rppd w=2u l=60u b=0 $ the quad's emitter sink

.control
set num_threads=1

* Keep the results in the constant plot, since each analysis plot is destroyed after
* reading, so that a failed analysis leaves nothing earlier to read.
setplot const
let vdd = 0
let bad_points = 0
let code = 0
let xerr = vector(64)
let xval = vector(64)
let ione = vector(64)
let itwo = vector(64)
let margin = 10
let v_e = 0
let v_ibias = 0

* Supply of the corner
op
let vdd = v(avdd)
destroy all

* Sweep the 64 codes
echo "step_dac_tb: sweeping 64 codes"
foreach lead 0 1
 foreach q3 0 1
  foreach q2 0 1
   foreach q1 0 1
    foreach q0 0 1
     foreach half 0 1
      let n = $half + 2*$q0 + 4*$q1 + 8*$q2 + 16*$q3 + 32*$lead
      alter vhalf dc = $half*vdd
      alter vhalfb dc = (1-$half)*vdd
      alter vq0 dc = $q0*vdd
      alter vq0b dc = (1-$q0)*vdd
      alter vq1 dc = $q1*vdd
      alter vq1b dc = (1-$q1)*vdd
      alter vq2 dc = $q2*vdd
      alter vq2b dc = (1-$q2)*vdd
      alter vq3 dc = $q3*vdd
      alter vq3b dc = (1-$q3)*vdd
      alter vlead dc = $lead*vdd
      alter vleadb dc = (1-$lead)*vdd
      op
      let ione[n] = i(vampone)
      let itwo[n] = i(vamptwo)
      let xval[n] = (i(vampone) - i(vamptwo))/(i(vampone) + i(vamptwo))
      let xerr[n] = xval[n] - n/64
      let bad_points = bad_points + (abs((i(vampone) + i(vamptwo))/(6.4*i(vrefsense)) - 1) gt 0.1)

      * Cell margins at n = 0 and n = 63
      if (n = 0) | (n = 63)
        foreach device xmref xcref xmfixone xcfixone xmfixtwo xcfixtwo xmhalf xchalf xmq0 xcq0 xmq1 xcq1 xmq2 xcq2 xmq3 xcq3 xmlead xclead
          let m = @n.xdut.{$device}.nsg13_hv_pmos[vds] - @n.xdut.{$device}.nsg13_hv_pmos[vdss]
          let margin = margin + (m - margin)*(m lt margin)
        end
      end
      if n = 63
        let v_e = v(ve)
        let v_ibias = v(ibias)
      end
      destroy all
      let code = code + 1
     end
    end
   end
  end
 end
end
echo "step_dac_tb: codes done"

* Figures
print bad_points
if (code = 64) & (bad_points = 0)
  let i_d1_n1_ua = 1e6*ione[1]
  let i_d2_n1_ua = 1e6*itwo[1]
  let x_error_n1 = xerr[1]
  let i_d1_n33_ua = 1e6*ione[33]
  let i_d2_n33_ua = 1e6*itwo[33]
  let x_error_n33 = xerr[33]
  let i_d1_n63_ua = 1e6*ione[63]
  let i_d2_n63_ua = 1e6*itwo[63]
  let x_error_n63 = xerr[63]
  let dnl = vector(63)
  let relerr = vector(63)
  let k = 1
  while k < 64
    let dnl[k-1] = (xval[k] - xval[k-1])*64 - 1
    let relerr[k-1] = xerr[k]/(k/64)
    let k = k + 1
  end
  let dnl_x_max = vecmax(abs(dnl))
  let x_error_max = vecmax(abs(xerr))
  let x_error_of_level_max_pct = 100*vecmax(abs(relerr))
  let vds_margin_min_v = margin
  print i_d1_n1_ua i_d2_n1_ua x_error_n1
  print i_d1_n33_ua i_d2_n33_ua x_error_n33
  print i_d1_n63_ua i_d2_n63_ua x_error_n63
  print dnl_x_max x_error_max x_error_of_level_max_pct vds_margin_min_v v_e v_ibias
else
  echo "step_dac_tb: some codes did not run or left their intended state, no figures"
end
.endc
.end
