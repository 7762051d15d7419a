* Step DAC block bench
* Prints the diode currents, the modulation index error, its step error
* across all 64 codes and the smallest cell saturation margin.

.param vdd=3.3
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../spice/step_dac.spice

* Supply
VAVDD AVDD 0 {vdd}

* Bias current pulled out of IBIAS
IBIAS IBIAS 0 10u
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
XQONE1 DIODEONE DIODEONE VE 0 npn13G2 Nx=1
XQONE2 DIODEONE DIODEONE VE 0 npn13G2 Nx=1
XQONE3 DIODEONE DIODEONE VE 0 npn13G2 Nx=1
XQONE4 DIODEONE DIODEONE VE 0 npn13G2 Nx=1
XQONE5 DIODEONE DIODEONE VE 0 npn13G2 Nx=1
XQONE6 DIODEONE DIODEONE VE 0 npn13G2 Nx=1
XQONE7 DIODEONE DIODEONE VE 0 npn13G2 Nx=1
XQONE8 DIODEONE DIODEONE VE 0 npn13G2 Nx=1
XQONE9 DIODEONE DIODEONE VE 0 npn13G2 Nx=1
XQONE10 DIODEONE DIODEONE VE 0 npn13G2 Nx=1
XQONE11 DIODEONE DIODEONE VE 0 npn13G2 Nx=1
XQONE12 DIODEONE DIODEONE VE 0 npn13G2 Nx=1
XQONE13 DIODEONE DIODEONE VE 0 npn13G2 Nx=1
XQONE14 DIODEONE DIODEONE VE 0 npn13G2 Nx=1
XQONE15 DIODEONE DIODEONE VE 0 npn13G2 Nx=1
XQONE16 DIODEONE DIODEONE VE 0 npn13G2 Nx=1
XQTWO1 DIODETWO DIODETWO VE 0 npn13G2 Nx=1
XQTWO2 DIODETWO DIODETWO VE 0 npn13G2 Nx=1
XQTWO3 DIODETWO DIODETWO VE 0 npn13G2 Nx=1
XQTWO4 DIODETWO DIODETWO VE 0 npn13G2 Nx=1
XQTWO5 DIODETWO DIODETWO VE 0 npn13G2 Nx=1
XQTWO6 DIODETWO DIODETWO VE 0 npn13G2 Nx=1
XQTWO7 DIODETWO DIODETWO VE 0 npn13G2 Nx=1
XQTWO8 DIODETWO DIODETWO VE 0 npn13G2 Nx=1
XQTWO9 DIODETWO DIODETWO VE 0 npn13G2 Nx=1
XQTWO10 DIODETWO DIODETWO VE 0 npn13G2 Nx=1
XQTWO11 DIODETWO DIODETWO VE 0 npn13G2 Nx=1
XQTWO12 DIODETWO DIODETWO VE 0 npn13G2 Nx=1
XQTWO13 DIODETWO DIODETWO VE 0 npn13G2 Nx=1
XQTWO14 DIODETWO DIODETWO VE 0 npn13G2 Nx=1
XQTWO15 DIODETWO DIODETWO VE 0 npn13G2 Nx=1
XQTWO16 DIODETWO DIODETWO VE 0 npn13G2 Nx=1

* Emitter sink of about 8 kOhm
XRE VE 0 0 rppd w=2u l=61u b=0

.control
set num_threads=1
* Read the supply of the corner
op
setplot const
let vdd = op1.v(avdd)
destroy op1
let xerr = vector(64)
let xval = vector(64)
let ione = vector(64)
let itwo = vector(64)
let margin = 10
let code = 0
echo "sweeping 64 codes"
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
      destroy op1
      let code = code + 1
     end
    end
   end
  end
 end
end
echo "codes done"
* Check saturation margins at the last code (n = 63) and at n = 0
echo "checking cell margins"
op
 let m = @n.xdut.xmref1.nsg13_hv_pmos[vds] - @n.xdut.xmref1.nsg13_hv_pmos[vdss]
 if m < margin
  let margin = m
 end
 let m = @n.xdut.xcref1.nsg13_hv_pmos[vds] - @n.xdut.xcref1.nsg13_hv_pmos[vdss]
 if m < margin
  let margin = m
 end
 let m = @n.xdut.xmfixone1.nsg13_hv_pmos[vds] - @n.xdut.xmfixone1.nsg13_hv_pmos[vdss]
 if m < margin
  let margin = m
 end
 let m = @n.xdut.xcfixone1.nsg13_hv_pmos[vds] - @n.xdut.xcfixone1.nsg13_hv_pmos[vdss]
 if m < margin
  let margin = m
 end
 let m = @n.xdut.xmfixtwo1.nsg13_hv_pmos[vds] - @n.xdut.xmfixtwo1.nsg13_hv_pmos[vdss]
 if m < margin
  let margin = m
 end
 let m = @n.xdut.xcfixtwo1.nsg13_hv_pmos[vds] - @n.xdut.xcfixtwo1.nsg13_hv_pmos[vdss]
 if m < margin
  let margin = m
 end
 let m = @n.xdut.xmhalf1.nsg13_hv_pmos[vds] - @n.xdut.xmhalf1.nsg13_hv_pmos[vdss]
 if m < margin
  let margin = m
 end
 let m = @n.xdut.xchalf1.nsg13_hv_pmos[vds] - @n.xdut.xchalf1.nsg13_hv_pmos[vdss]
 if m < margin
  let margin = m
 end
 let m = @n.xdut.xmq01.nsg13_hv_pmos[vds] - @n.xdut.xmq01.nsg13_hv_pmos[vdss]
 if m < margin
  let margin = m
 end
 let m = @n.xdut.xcq01.nsg13_hv_pmos[vds] - @n.xdut.xcq01.nsg13_hv_pmos[vdss]
 if m < margin
  let margin = m
 end
 let m = @n.xdut.xmq11.nsg13_hv_pmos[vds] - @n.xdut.xmq11.nsg13_hv_pmos[vdss]
 if m < margin
  let margin = m
 end
 let m = @n.xdut.xcq11.nsg13_hv_pmos[vds] - @n.xdut.xcq11.nsg13_hv_pmos[vdss]
 if m < margin
  let margin = m
 end
 let m = @n.xdut.xmq21.nsg13_hv_pmos[vds] - @n.xdut.xmq21.nsg13_hv_pmos[vdss]
 if m < margin
  let margin = m
 end
 let m = @n.xdut.xcq21.nsg13_hv_pmos[vds] - @n.xdut.xcq21.nsg13_hv_pmos[vdss]
 if m < margin
  let margin = m
 end
 let m = @n.xdut.xmq31.nsg13_hv_pmos[vds] - @n.xdut.xmq31.nsg13_hv_pmos[vdss]
 if m < margin
  let margin = m
 end
 let m = @n.xdut.xcq31.nsg13_hv_pmos[vds] - @n.xdut.xcq31.nsg13_hv_pmos[vdss]
 if m < margin
  let margin = m
 end
 let m = @n.xdut.xmlead1.nsg13_hv_pmos[vds] - @n.xdut.xmlead1.nsg13_hv_pmos[vdss]
 if m < margin
  let margin = m
 end
 let m = @n.xdut.xclead1.nsg13_hv_pmos[vds] - @n.xdut.xclead1.nsg13_hv_pmos[vdss]
 if m < margin
  let margin = m
 end
alter vhalf dc = 0
alter vhalfb dc = vdd
alter vq0 dc = 0
alter vq0b dc = vdd
alter vq1 dc = 0
alter vq1b dc = vdd
alter vq2 dc = 0
alter vq2b dc = vdd
alter vq3 dc = 0
alter vq3b dc = vdd
alter vlead dc = 0
alter vleadb dc = vdd
op
 let m = @n.xdut.xmref1.nsg13_hv_pmos[vds] - @n.xdut.xmref1.nsg13_hv_pmos[vdss]
 if m < margin
  let margin = m
 end
 let m = @n.xdut.xcref1.nsg13_hv_pmos[vds] - @n.xdut.xcref1.nsg13_hv_pmos[vdss]
 if m < margin
  let margin = m
 end
 let m = @n.xdut.xmfixone1.nsg13_hv_pmos[vds] - @n.xdut.xmfixone1.nsg13_hv_pmos[vdss]
 if m < margin
  let margin = m
 end
 let m = @n.xdut.xcfixone1.nsg13_hv_pmos[vds] - @n.xdut.xcfixone1.nsg13_hv_pmos[vdss]
 if m < margin
  let margin = m
 end
 let m = @n.xdut.xmfixtwo1.nsg13_hv_pmos[vds] - @n.xdut.xmfixtwo1.nsg13_hv_pmos[vdss]
 if m < margin
  let margin = m
 end
 let m = @n.xdut.xcfixtwo1.nsg13_hv_pmos[vds] - @n.xdut.xcfixtwo1.nsg13_hv_pmos[vdss]
 if m < margin
  let margin = m
 end
 let m = @n.xdut.xmhalf1.nsg13_hv_pmos[vds] - @n.xdut.xmhalf1.nsg13_hv_pmos[vdss]
 if m < margin
  let margin = m
 end
 let m = @n.xdut.xchalf1.nsg13_hv_pmos[vds] - @n.xdut.xchalf1.nsg13_hv_pmos[vdss]
 if m < margin
  let margin = m
 end
 let m = @n.xdut.xmq01.nsg13_hv_pmos[vds] - @n.xdut.xmq01.nsg13_hv_pmos[vdss]
 if m < margin
  let margin = m
 end
 let m = @n.xdut.xcq01.nsg13_hv_pmos[vds] - @n.xdut.xcq01.nsg13_hv_pmos[vdss]
 if m < margin
  let margin = m
 end
 let m = @n.xdut.xmq11.nsg13_hv_pmos[vds] - @n.xdut.xmq11.nsg13_hv_pmos[vdss]
 if m < margin
  let margin = m
 end
 let m = @n.xdut.xcq11.nsg13_hv_pmos[vds] - @n.xdut.xcq11.nsg13_hv_pmos[vdss]
 if m < margin
  let margin = m
 end
 let m = @n.xdut.xmq21.nsg13_hv_pmos[vds] - @n.xdut.xmq21.nsg13_hv_pmos[vdss]
 if m < margin
  let margin = m
 end
 let m = @n.xdut.xcq21.nsg13_hv_pmos[vds] - @n.xdut.xcq21.nsg13_hv_pmos[vdss]
 if m < margin
  let margin = m
 end
 let m = @n.xdut.xmq31.nsg13_hv_pmos[vds] - @n.xdut.xmq31.nsg13_hv_pmos[vdss]
 if m < margin
  let margin = m
 end
 let m = @n.xdut.xcq31.nsg13_hv_pmos[vds] - @n.xdut.xcq31.nsg13_hv_pmos[vdss]
 if m < margin
  let margin = m
 end
 let m = @n.xdut.xmlead1.nsg13_hv_pmos[vds] - @n.xdut.xmlead1.nsg13_hv_pmos[vdss]
 if m < margin
  let margin = m
 end
 let m = @n.xdut.xclead1.nsg13_hv_pmos[vds] - @n.xdut.xclead1.nsg13_hv_pmos[vdss]
 if m < margin
  let margin = m
 end
if code = 64
 let i_d1_n1 = ione[1]
 let i_d2_n1 = itwo[1]
 let x_error_n1 = xerr[1]
 let i_d1_n33 = ione[33]
 let i_d2_n33 = itwo[33]
 let x_error_n33 = xerr[33]
 let i_d1_n63 = ione[63]
 let i_d2_n63 = itwo[63]
 let x_error_n63 = xerr[63]
 print i_d1_n1 i_d2_n1 x_error_n1
 print i_d1_n33 i_d2_n33 x_error_n33
 print i_d1_n63 i_d2_n63 x_error_n63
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
 let x_error_of_level_max = vecmax(abs(relerr))
 let vds_margin_min = margin
 let v_e = v(ve)
 let v_ibias = v(ibias)
 print dnl_x_max x_error_max x_error_of_level_max vds_margin_min v_e v_ibias
else
 echo "error: only some codes ran"
end
.endc
.end
