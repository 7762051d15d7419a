* Ratio trim block bench
* Prints the share of every segment and of the two full codes at n = 1, 33
* and 63, the bus headroom and the divider saturation margin over every code,
* and the time constant of each bus.

* The corner's models replace these four lines.
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../spice/ratio_trim.spice
.param vdd=3.3
.temp 27
.param n=1 h=0.5u

* A 100 TOhm shunt on every node lets the operating point converge in mismatch
* samples too. It adds under 0.04 pA a node.
.option rshunt=1e14

* Supply
VAVDD AVDD 0 {vdd}

* Step DAC currents into BUS1 and BUS2
* VBUS1 and VBUS2 measure what enters the block, the 1 GOhm path included.
IBUS1 AVDD bus1_feed dc {(64+n)*h} ac 0
RBUS1 AVDD bus1_feed 1G
VBUS1 bus1_feed BUS1 0
IBUS2 AVDD bus2_feed dc {(64-n)*h} ac 0
RBUS2 AVDD bus2_feed 1G
VBUS2 bus2_feed BUS2 0

* Step DAC drain capacitance
* An AC run of spice/step_dac.spice at 100 MHz, 3.3 V and tt gives 54 fF +
* 2.45 fF n on D1 and 158 fF - 2.32 fF n on D2. The control block sets both
* for each n.
CDAC1 BUS1 0 {54f+2.45f*n}
CDAC2 BUS2 0 {158f-2.32f*n}

* Divider gate bias
IBIAS AVDD IBIAS 10u
RBIAS AVDD IBIAS 1G

* Trim lines, all clear
VRTP0 RTP0 0 0
VRTP0B RTP0B 0 {vdd}
VRTP1 RTP1 0 0
VRTP1B RTP1B 0 {vdd}
VRTP2 RTP2 0 0
VRTP2B RTP2B 0 {vdd}
VRTP3 RTP3 0 0
VRTP3B RTP3B 0 {vdd}
VRTP4 RTP4 0 0
VRTP4B RTP4B 0 {vdd}
VRTN0 RTN0 0 0
VRTN0B RTN0B 0 {vdd}
VRTN1 RTN1 0 0
VRTN1B RTN1B 0 {vdd}
VRTN2 RTN2 0 0
VRTN2B RTN2B 0 {vdd}
VRTN3 RTN3 0 0
VRTN3B RTN3B 0 {vdd}
VRTN4 RTN4 0 0
VRTN4B RTN4B 0 {vdd}
VRTN5 RTN5 0 0
VRTN5B RTN5B 0 {vdd}

XDUT AVDD 0 IBIAS BUS1 BUS2 D1 D2 EMITTER RTP0 RTP0B RTP1 RTP1B RTP2 RTP2B RTP3 RTP3B RTP4 RTP4B RTN0 RTN0B RTN1 RTN1B RTN2 RTN2B RTN3 RTN3B RTN4 RTN4B RTN5 RTN5B ratio_trim

* Ammeters into the diodes
VD1 D1 diode1 0
VD2 D2 diode2 0

* Diodes D1 and D2 of the gain cell
XQD1_01 diode1 diode1 EMITTER 0 npn13G2 Nx=1 $ diode D1, 1 of 16, Nx=1 so each draws its own area
XQD1_02 diode1 diode1 EMITTER 0 npn13G2 Nx=1 $ diode D1, 2 of 16, Nx=1 so each draws its own area
XQD1_03 diode1 diode1 EMITTER 0 npn13G2 Nx=1 $ diode D1, 3 of 16, Nx=1 so each draws its own area
XQD1_04 diode1 diode1 EMITTER 0 npn13G2 Nx=1 $ diode D1, 4 of 16, Nx=1 so each draws its own area
XQD1_05 diode1 diode1 EMITTER 0 npn13G2 Nx=1 $ diode D1, 5 of 16, Nx=1 so each draws its own area
XQD1_06 diode1 diode1 EMITTER 0 npn13G2 Nx=1 $ diode D1, 6 of 16, Nx=1 so each draws its own area
XQD1_07 diode1 diode1 EMITTER 0 npn13G2 Nx=1 $ diode D1, 7 of 16, Nx=1 so each draws its own area
XQD1_08 diode1 diode1 EMITTER 0 npn13G2 Nx=1 $ diode D1, 8 of 16, Nx=1 so each draws its own area
XQD1_09 diode1 diode1 EMITTER 0 npn13G2 Nx=1 $ diode D1, 9 of 16, Nx=1 so each draws its own area
XQD1_10 diode1 diode1 EMITTER 0 npn13G2 Nx=1 $ diode D1, 10 of 16, Nx=1 so each draws its own area
XQD1_11 diode1 diode1 EMITTER 0 npn13G2 Nx=1 $ diode D1, 11 of 16, Nx=1 so each draws its own area
XQD1_12 diode1 diode1 EMITTER 0 npn13G2 Nx=1 $ diode D1, 12 of 16, Nx=1 so each draws its own area
XQD1_13 diode1 diode1 EMITTER 0 npn13G2 Nx=1 $ diode D1, 13 of 16, Nx=1 so each draws its own area
XQD1_14 diode1 diode1 EMITTER 0 npn13G2 Nx=1 $ diode D1, 14 of 16, Nx=1 so each draws its own area
XQD1_15 diode1 diode1 EMITTER 0 npn13G2 Nx=1 $ diode D1, 15 of 16, Nx=1 so each draws its own area
XQD1_16 diode1 diode1 EMITTER 0 npn13G2 Nx=1 $ diode D1, 16 of 16, Nx=1 so each draws its own area
XQD2_01 diode2 diode2 EMITTER 0 npn13G2 Nx=1 $ diode D2, 1 of 16, Nx=1 so each draws its own area
XQD2_02 diode2 diode2 EMITTER 0 npn13G2 Nx=1 $ diode D2, 2 of 16, Nx=1 so each draws its own area
XQD2_03 diode2 diode2 EMITTER 0 npn13G2 Nx=1 $ diode D2, 3 of 16, Nx=1 so each draws its own area
XQD2_04 diode2 diode2 EMITTER 0 npn13G2 Nx=1 $ diode D2, 4 of 16, Nx=1 so each draws its own area
XQD2_05 diode2 diode2 EMITTER 0 npn13G2 Nx=1 $ diode D2, 5 of 16, Nx=1 so each draws its own area
XQD2_06 diode2 diode2 EMITTER 0 npn13G2 Nx=1 $ diode D2, 6 of 16, Nx=1 so each draws its own area
XQD2_07 diode2 diode2 EMITTER 0 npn13G2 Nx=1 $ diode D2, 7 of 16, Nx=1 so each draws its own area
XQD2_08 diode2 diode2 EMITTER 0 npn13G2 Nx=1 $ diode D2, 8 of 16, Nx=1 so each draws its own area
XQD2_09 diode2 diode2 EMITTER 0 npn13G2 Nx=1 $ diode D2, 9 of 16, Nx=1 so each draws its own area
XQD2_10 diode2 diode2 EMITTER 0 npn13G2 Nx=1 $ diode D2, 10 of 16, Nx=1 so each draws its own area
XQD2_11 diode2 diode2 EMITTER 0 npn13G2 Nx=1 $ diode D2, 11 of 16, Nx=1 so each draws its own area
XQD2_12 diode2 diode2 EMITTER 0 npn13G2 Nx=1 $ diode D2, 12 of 16, Nx=1 so each draws its own area
XQD2_13 diode2 diode2 EMITTER 0 npn13G2 Nx=1 $ diode D2, 13 of 16, Nx=1 so each draws its own area
XQD2_14 diode2 diode2 EMITTER 0 npn13G2 Nx=1 $ diode D2, 14 of 16, Nx=1 so each draws its own area
XQD2_15 diode2 diode2 EMITTER 0 npn13G2 Nx=1 $ diode D2, 15 of 16, Nx=1 so each draws its own area
XQD2_16 diode2 diode2 EMITTER 0 npn13G2 Nx=1 $ diode D2, 16 of 16, Nx=1 so each draws its own area

* Emitter sink
XRE EMITTER 0 0 rppd w=2u l=60u b=0 $ about 8 kOhm, 0.5 V at 64 uA

.control
set num_threads=1
* Read the supply of the corner
op
setplot const
let vdd = op1.v(avdd)
destroy op1
let h = 0.5u
let share_p = vector(32)
let share_n = vector(64)
let headroom_min = 10
let margin_min = 10
let emitter_max = -10
let emitter_min = 10
let step_error_p = 0
let step_error_n = 0
let f_bus = 0
let z_low = 0
let z_corner = 0
let diode1_zero = 0
let diode2_zero = 0
let leak_d1_pa = 0
let leak_d2_pa = 0
echo "ratio_trim_tb: shares, headroom and margins over every code"
foreach nn 1 33 63
  echo "n = $nn"
  alter ibus1 dc = (64 + $nn)*h
  alter ibus2 dc = (64 - $nn)*h
  alter cdac1 = 54e-15 + 2.45e-15*$nn
  alter cdac2 = 158e-15 - 2.32e-15*$nn
  let headroom_min = 10
  let margin_min = 10
  let emitter_max = -10
  let emitter_min = 10
  let step_error_p = 0
  let step_error_n = 0
  * Take the diode currents at code 0
  op
  let diode1_zero = i(vd1)
  let diode2_zero = i(vd2)
  let leak_d1_pa = 1e12*(i(vd1) - i(vbus1))
  let leak_d2_pa = 1e12*(i(vd2) - i(vbus2))
  destroy op1
  * Step the D1 side through its 32 codes
  foreach b4 0 1
   foreach b3 0 1
    foreach b2 0 1
     foreach b1 0 1
      foreach b0 0 1
       alter vrtp0 dc = $b0*vdd
       alter vrtp0b dc = (1-$b0)*vdd
       alter vrtp1 dc = $b1*vdd
       alter vrtp1b dc = (1-$b1)*vdd
       alter vrtp2 dc = $b2*vdd
       alter vrtp2b dc = (1-$b2)*vdd
       alter vrtp3 dc = $b3*vdd
       alter vrtp3b dc = (1-$b3)*vdd
       alter vrtp4 dc = $b4*vdd
       alter vrtp4b dc = (1-$b4)*vdd
       op
       let code = $b0 + 2*$b1 + 4*$b2 + 8*$b3 + 16*$b4
       let share_p[code] = (diode1_zero - i(vd1))/diode1_zero
       if abs(192*share_p[code] - code) > step_error_p
        let step_error_p = abs(192*share_p[code] - code)
       end
       * Check headroom, margins and emitter level
       let headroom = v(avdd) - v(bus1)
       if v(avdd) - v(bus2) < headroom
        let headroom = v(avdd) - v(bus2)
       end
       if headroom < headroom_min
        let headroom_min = headroom
       end
       let margin = vector(13)
       let margin[0] = @n.xdut.xmp0.nsg13_hv_pmos[vds] - @n.xdut.xmp0.nsg13_hv_pmos[vdss]
       let margin[1] = @n.xdut.xmp1.nsg13_hv_pmos[vds] - @n.xdut.xmp1.nsg13_hv_pmos[vdss]
       let margin[2] = @n.xdut.xmp2.nsg13_hv_pmos[vds] - @n.xdut.xmp2.nsg13_hv_pmos[vdss]
       let margin[3] = @n.xdut.xmp3.nsg13_hv_pmos[vds] - @n.xdut.xmp3.nsg13_hv_pmos[vdss]
       let margin[4] = @n.xdut.xmp4.nsg13_hv_pmos[vds] - @n.xdut.xmp4.nsg13_hv_pmos[vdss]
       let margin[5] = @n.xdut.xmpr.nsg13_hv_pmos[vds] - @n.xdut.xmpr.nsg13_hv_pmos[vdss]
       let margin[6] = @n.xdut.xmn0.nsg13_hv_pmos[vds] - @n.xdut.xmn0.nsg13_hv_pmos[vdss]
       let margin[7] = @n.xdut.xmn1.nsg13_hv_pmos[vds] - @n.xdut.xmn1.nsg13_hv_pmos[vdss]
       let margin[8] = @n.xdut.xmn2.nsg13_hv_pmos[vds] - @n.xdut.xmn2.nsg13_hv_pmos[vdss]
       let margin[9] = @n.xdut.xmn3.nsg13_hv_pmos[vds] - @n.xdut.xmn3.nsg13_hv_pmos[vdss]
       let margin[10] = @n.xdut.xmn4.nsg13_hv_pmos[vds] - @n.xdut.xmn4.nsg13_hv_pmos[vdss]
       let margin[11] = @n.xdut.xmn5.nsg13_hv_pmos[vds] - @n.xdut.xmn5.nsg13_hv_pmos[vdss]
       let margin[12] = @n.xdut.xmnr.nsg13_hv_pmos[vds] - @n.xdut.xmnr.nsg13_hv_pmos[vdss]
       if vecmin(margin) < margin_min
        let margin_min = vecmin(margin)
       end
       if v(emitter) > emitter_max
        let emitter_max = v(emitter)
       end
       if v(emitter) < emitter_min
        let emitter_min = v(emitter)
       end
       destroy op1
      end
     end
    end
   end
  end
  alter vrtp0 dc = 0
  alter vrtp0b dc = vdd
  alter vrtp1 dc = 0
  alter vrtp1b dc = vdd
  alter vrtp2 dc = 0
  alter vrtp2b dc = vdd
  alter vrtp3 dc = 0
  alter vrtp3b dc = vdd
  alter vrtp4 dc = 0
  alter vrtp4b dc = vdd
  * Step the D2 side through its 64 codes
  foreach b5 0 1
   foreach b4 0 1
    foreach b3 0 1
     foreach b2 0 1
      foreach b1 0 1
       foreach b0 0 1
        alter vrtn0 dc = $b0*vdd
        alter vrtn0b dc = (1-$b0)*vdd
        alter vrtn1 dc = $b1*vdd
        alter vrtn1b dc = (1-$b1)*vdd
        alter vrtn2 dc = $b2*vdd
        alter vrtn2b dc = (1-$b2)*vdd
        alter vrtn3 dc = $b3*vdd
        alter vrtn3b dc = (1-$b3)*vdd
        alter vrtn4 dc = $b4*vdd
        alter vrtn4b dc = (1-$b4)*vdd
        alter vrtn5 dc = $b5*vdd
        alter vrtn5b dc = (1-$b5)*vdd
        op
        let code = $b0 + 2*$b1 + 4*$b2 + 8*$b3 + 16*$b4 + 32*$b5
        let share_n[code] = (diode2_zero - i(vd2))/diode2_zero
        if abs(192*share_n[code] - code) > step_error_n
         let step_error_n = abs(192*share_n[code] - code)
        end
        * Check headroom, margins and emitter level
        let headroom = v(avdd) - v(bus1)
        if v(avdd) - v(bus2) < headroom
         let headroom = v(avdd) - v(bus2)
        end
        if headroom < headroom_min
         let headroom_min = headroom
        end
        let margin = vector(13)
        let margin[0] = @n.xdut.xmp0.nsg13_hv_pmos[vds] - @n.xdut.xmp0.nsg13_hv_pmos[vdss]
        let margin[1] = @n.xdut.xmp1.nsg13_hv_pmos[vds] - @n.xdut.xmp1.nsg13_hv_pmos[vdss]
        let margin[2] = @n.xdut.xmp2.nsg13_hv_pmos[vds] - @n.xdut.xmp2.nsg13_hv_pmos[vdss]
        let margin[3] = @n.xdut.xmp3.nsg13_hv_pmos[vds] - @n.xdut.xmp3.nsg13_hv_pmos[vdss]
        let margin[4] = @n.xdut.xmp4.nsg13_hv_pmos[vds] - @n.xdut.xmp4.nsg13_hv_pmos[vdss]
        let margin[5] = @n.xdut.xmpr.nsg13_hv_pmos[vds] - @n.xdut.xmpr.nsg13_hv_pmos[vdss]
        let margin[6] = @n.xdut.xmn0.nsg13_hv_pmos[vds] - @n.xdut.xmn0.nsg13_hv_pmos[vdss]
        let margin[7] = @n.xdut.xmn1.nsg13_hv_pmos[vds] - @n.xdut.xmn1.nsg13_hv_pmos[vdss]
        let margin[8] = @n.xdut.xmn2.nsg13_hv_pmos[vds] - @n.xdut.xmn2.nsg13_hv_pmos[vdss]
        let margin[9] = @n.xdut.xmn3.nsg13_hv_pmos[vds] - @n.xdut.xmn3.nsg13_hv_pmos[vdss]
        let margin[10] = @n.xdut.xmn4.nsg13_hv_pmos[vds] - @n.xdut.xmn4.nsg13_hv_pmos[vdss]
        let margin[11] = @n.xdut.xmn5.nsg13_hv_pmos[vds] - @n.xdut.xmn5.nsg13_hv_pmos[vdss]
        let margin[12] = @n.xdut.xmnr.nsg13_hv_pmos[vds] - @n.xdut.xmnr.nsg13_hv_pmos[vdss]
        if vecmin(margin) < margin_min
         let margin_min = vecmin(margin)
        end
        if v(emitter) > emitter_max
         let emitter_max = v(emitter)
        end
        if v(emitter) < emitter_min
         let emitter_min = v(emitter)
        end
        destroy op1
       end
      end
     end
    end
   end
  end
  alter vrtn0 dc = 0
  alter vrtn0b dc = vdd
  alter vrtn1 dc = 0
  alter vrtn1b dc = vdd
  alter vrtn2 dc = 0
  alter vrtn2b dc = vdd
  alter vrtn3 dc = 0
  alter vrtn3b dc = vdd
  alter vrtn4 dc = 0
  alter vrtn4b dc = vdd
  alter vrtn5 dc = 0
  alter vrtn5b dc = vdd
  * Print the shares and their errors against weight/192
  let share_rtp0 = share_p[1]
  let error_rtp0_pct = 100*(192*share_p[1]/1 - 1)
  let share_rtp1 = share_p[2]
  let error_rtp1_pct = 100*(192*share_p[2]/2 - 1)
  let share_rtp2 = share_p[4]
  let error_rtp2_pct = 100*(192*share_p[4]/4 - 1)
  let share_rtp3 = share_p[8]
  let error_rtp3_pct = 100*(192*share_p[8]/8 - 1)
  let share_rtp4 = share_p[16]
  let error_rtp4_pct = 100*(192*share_p[16]/16 - 1)
  let share_rtp31 = share_p[31]
  let error_rtp31_pct = 100*(192*share_p[31]/31 - 1)
  let share_rtn0 = share_n[1]
  let error_rtn0_pct = 100*(192*share_n[1]/1 - 1)
  let share_rtn1 = share_n[2]
  let error_rtn1_pct = 100*(192*share_n[2]/2 - 1)
  let share_rtn2 = share_n[4]
  let error_rtn2_pct = 100*(192*share_n[4]/4 - 1)
  let share_rtn3 = share_n[8]
  let error_rtn3_pct = 100*(192*share_n[8]/8 - 1)
  let share_rtn4 = share_n[16]
  let error_rtn4_pct = 100*(192*share_n[16]/16 - 1)
  let share_rtn5 = share_n[32]
  let error_rtn5_pct = 100*(192*share_n[32]/32 - 1)
  let share_rtn32 = share_n[32]
  let error_rtn32_pct = 100*(192*share_n[32]/32 - 1)
  let emitter_spread_mv = 1000*(emitter_max - emitter_min)
  print share_rtp0 error_rtp0_pct share_rtp1 error_rtp1_pct share_rtp2 error_rtp2_pct share_rtp3 error_rtp3_pct share_rtp4 error_rtp4_pct share_rtp31 error_rtp31_pct
  print share_rtn0 error_rtn0_pct share_rtn1 error_rtn1_pct share_rtn2 error_rtn2_pct share_rtn3 error_rtn3_pct share_rtn4 error_rtn4_pct share_rtn5 error_rtn5_pct share_rtn32 error_rtn32_pct
  print step_error_p step_error_n leak_d1_pa leak_d2_pa headroom_min margin_min emitter_spread_mv
  * Read the levels at code 0
  op
  let v_gate = v(ibias)
  let v_bus1 = v(bus1)
  let v_bus2 = v(bus2)
  let v_d1 = v(d1)
  let v_d2 = v(d2)
  let v_segment = v(xdut.segment_p4)
  let v_emitter = v(emitter)
  print v_gate v_bus1 v_bus2 v_d1 v_d2 v_segment v_emitter
  destroy op1
  * Find each bus pole from its impedance, code 0
  alter ibus1 acmag = 1
  alter ibus2 acmag = 0
  ac dec 20 10k 10g
  let z_low = vm(bus1)[0]
  let z_corner = z_low/sqrt(2)
  meas ac f_pole when vm(bus1)=$&z_corner fall=1
  let r_bus1_kohm = z_low/1000
  let tau_bus1_ns = 1e9/(2*pi*f_pole)
  let c_bus1_ff = 1e15*tau_bus1_ns*1e-9/z_low
  print r_bus1_kohm c_bus1_ff tau_bus1_ns
  destroy ac1
  alter ibus2 acmag = 1
  alter ibus1 acmag = 0
  ac dec 20 10k 10g
  let z_low = vm(bus2)[0]
  let z_corner = z_low/sqrt(2)
  meas ac f_pole when vm(bus2)=$&z_corner fall=1
  let r_bus2_kohm = z_low/1000
  let tau_bus2_ns = 1e9/(2*pi*f_pole)
  let c_bus2_ff = 1e15*tau_bus2_ns*1e-9/z_low
  print r_bus2_kohm c_bus2_ff tau_bus2_ns
  destroy ac1
  alter ibus2 acmag = 0
end
.endc
.end
