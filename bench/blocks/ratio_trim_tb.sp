* Ratio trim block bench

* Bench sources stand in for the step DAC, (64 + n) h into BUS1 and (64 - n) h into BUS2, and
* for the bias block's 10 uA into IBIAS. The trim feeds the quad's diodes, 16 npn13G2 a side,
* and its 8 kOhm emitter sink. A share is the drop of a diode's current against code 0, as a
* part of that current. Each n steps both sides through every code, one side at a time.

* Figures and targets
* share_rtp*_n*, share_rtn*_n*: share of each segment alone and of the full codes RTP = 31 and
* RTN = 32 at n = 1, 33 and 63. RTN = 32 is RTN5 alone.
* error_rtp*_n*_pct, error_rtn*_n*_pct: share against weight/192, within 2% for a segment and
* 1% for a full code.
* step_error_max: largest distance of any code's share from code/192, in steps of 1/192, for
* information.
* headroom_min_v: smallest AVDD minus bus over every code and n, at least 0.6 V, which the step
* DAC cells need.
* margin_min_v: smallest VDS above VDSAT of every divider device over every code and n, at least
* 0.1 V.
* tau_bus1_n*_ns, tau_bus2_n*_ns: bus time constant at code 0, from the -3 dB point of the bus
* impedance, well under 10 ns. r_bus*_n*_kohm and c_bus*_n*_ff are its two parts.
* leak_d1_n*_pa, leak_d2_n*_pa: current that reaches each diode at code 0 beyond what enters its
* bus, n-well leakage at fast_hot, for information.
* emitter_spread_mv: spread of EMITTER over every code and n, for information.
* v_gate_v, v_bus*_n*_v, v_segment_n*_v, v_d*_n*_v, v_emitter_v: levels at code 0.
* bad_points: operating points that failed or whose share lies more than 8 steps from code/192,
* over twice the worst of 20 mismatch samples, 0.
* failed_measures: pole measures that found nothing, 0. The other figures are printed only when
* both are 0.

* The corner's models replace these four lines.
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../../spice/ratio_trim.spice
.param vdd=3.3
.param n=1
.param rtp0=0 rtp1=0 rtp2=0 rtp3=0 rtp4=0
.param rtn0=0 rtn1=0 rtn2=0 rtn3=0 rtn4=0 rtn5=0

* Start every operating point near the solution
.nodeset v(diode1)=1.2 v(diode2)=1.1 v(EMITTER)=0.5 v(BUS1)=2.1 v(BUS2)=2.1 v(IBIAS)=0.9

* Supply
VAVDD AVDD 0 {vdd}

* Reference current
* The macro makes IREF as a bandgap voltage across an rppd, so every current of the chain
* follows 1/R. The bench's currents are copies of the same reference, so that a resistor
* corner moves the block's resistor drops as it does in the macro.
VBANDGAP bandgap 0 1.2
XRREF bandgap reference_sense 0 rppd w=1u l=466.8u b=0 $ 10 uA at 1.2 V, the fixture's reference resistor
VREFSENSE reference_sense 0 0

* Step DAC currents into BUS1 and BUS2, h = 0.5 uA
* VBUS1 and VBUS2 measure what enters the block, the 1 GOhm path included.
FBUS1 AVDD bus1_feed VREFSENSE {(64+n)/20}
RBUS1 AVDD bus1_feed 1G
VBUS1 bus1_feed BUS1 0
FBUS2 AVDD bus2_feed VREFSENSE {(64-n)/20}
RBUS2 AVDD bus2_feed 1G
VBUS2 bus2_feed BUS2 0

* Probes of the bus impedance, off but for the AC runs
IPROBE1 0 BUS1 dc 0 ac 0
IPROBE2 0 BUS2 dc 0 ac 0

* Step DAC drain capacitance
* An AC run of spice/step_dac.spice at 100 MHz, 3.3 V and tt gives 54 fF + 2.38 fF n on D1
* and 158 fF - 2.32 fF n on D2. The control block sets both for each n.
CDAC1 BUS1 0 {54f+2.38f*n}
CDAC2 BUS2 0 {158f-2.32f*n}

* Divider gate bias, as from a cascoded PMOS output of the bias block
FBIAS AVDD IBIAS VREFSENSE 1
RBIAS AVDD IBIAS 1G

* Trim lines from the parameters, RTPi at AVDD when rtpi is 1
VRTP0 RTP0 0 {vdd*rtp0}
VRTP0B RTP0B 0 {vdd*(1-rtp0)}
VRTP1 RTP1 0 {vdd*rtp1}
VRTP1B RTP1B 0 {vdd*(1-rtp1)}
VRTP2 RTP2 0 {vdd*rtp2}
VRTP2B RTP2B 0 {vdd*(1-rtp2)}
VRTP3 RTP3 0 {vdd*rtp3}
VRTP3B RTP3B 0 {vdd*(1-rtp3)}
VRTP4 RTP4 0 {vdd*rtp4}
VRTP4B RTP4B 0 {vdd*(1-rtp4)}
VRTN0 RTN0 0 {vdd*rtn0}
VRTN0B RTN0B 0 {vdd*(1-rtn0)}
VRTN1 RTN1 0 {vdd*rtn1}
VRTN1B RTN1B 0 {vdd*(1-rtn1)}
VRTN2 RTN2 0 {vdd*rtn2}
VRTN2B RTN2B 0 {vdd*(1-rtn2)}
VRTN3 RTN3 0 {vdd*rtn3}
VRTN3B RTN3B 0 {vdd*(1-rtn3)}
VRTN4 RTN4 0 {vdd*rtn4}
VRTN4B RTN4B 0 {vdd*(1-rtn4)}
VRTN5 RTN5 0 {vdd*rtn5}
VRTN5B RTN5B 0 {vdd*(1-rtn5)}

XDUT AVDD 0 IBIAS BUS1 BUS2 D1 D2 EMITTER RTP0 RTP0B RTP1 RTP1B RTP2 RTP2B RTP3 RTP3B RTP4 RTP4B
+ RTN0 RTN0B RTN1 RTN1B RTN2 RTN2B RTN3 RTN3B RTN4 RTN4B RTN5 RTN5B ratio_trim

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

* Keep the results in the constant plot, since each analysis plot is destroyed after
* reading, so that a failed analysis leaves nothing earlier to read.
setplot const
let vdd = 0
let bad_points = 0
let failed_measures = 0
let index = 0
let share_p = vector(96)
let share_n = vector(192)
let step_error = 0
let headroom_min = 10
let margin_min = 10
let emitter_max = -10
let emitter_min = 10
let diode1_zero = 0
let diode2_zero = 0
let leak_d1 = vector(3)
let leak_d2 = vector(3)
let v_gate = 0
let v_bus1 = vector(3)
let v_bus2 = vector(3)
let v_segment = vector(3)
let v_d1 = vector(3)
let v_d2 = vector(3)
let v_emitter = 0
let r_bus1 = vector(3)
let r_bus2 = vector(3)
let tau_bus1 = vector(3)
let tau_bus2 = vector(3)
let z_low = 0
let z_corner = 0

* Supply of the corner
op
let vdd = v(avdd)
destroy all

* Each operating point starts from a freshly loaded circuit
* In one long sweep, operating points that follow one another failed at random, while each
* of them converged when run alone. Every point therefore sets its parameters and reloads.
foreach nn 1 33 63
  echo "ratio_trim_tb: n = $nn, every code of both sides"
  alterparam n=$nn

  * Diode currents and levels at code 0
  reset
  op
  let diode1_zero = i(vd1)
  let diode2_zero = i(vd2)
  let leak_d1[index] = 1e12*(i(vd1) - i(vbus1))
  let leak_d2[index] = 1e12*(i(vd2) - i(vbus2))
  let v_gate = v(ibias)
  let v_bus1[index] = v(bus1)
  let v_bus2[index] = v(bus2)
  let v_segment[index] = v(xdut.segment_p4)
  let v_d1[index] = v(d1)
  let v_d2[index] = v(d2)
  let v_emitter = v(emitter)
  destroy all

  * Step the D1 side through its 32 codes
  foreach b4 0 1
   foreach b3 0 1
    foreach b2 0 1
     foreach b1 0 1
      foreach b0 0 1
       alterparam rtp0=$b0
       alterparam rtp1=$b1
       alterparam rtp2=$b2
       alterparam rtp3=$b3
       alterparam rtp4=$b4
       reset
       op
       let code = $b0 + 2*$b1 + 4*$b2 + 8*$b3 + 16*$b4
       let share = (diode1_zero - i(vd1))/diode1_zero
       let share_p[32*index + code] = share
       let distance = abs(192*share - code)
       let step_error = step_error + (distance - step_error)*(distance gt step_error)
       * Headroom, margins and emitter level
       let headroom = vector(2)
       let headroom[0] = v(avdd) - v(bus1)
       let headroom[1] = v(avdd) - v(bus2)
       let headroom_min = headroom_min + (vecmin(headroom) - headroom_min)*(vecmin(headroom) lt headroom_min)
       foreach device xmp0 xmp1 xmp2 xmp3 xmp4 xmpr xmn0 xmn1 xmn2 xmn3 xmn4 xmn5 xmnr
         let m = @n.xdut.{$device}.nsg13_hv_pmos[vds] - @n.xdut.{$device}.nsg13_hv_pmos[vdss]
         let margin_min = margin_min + (m - margin_min)*(m lt margin_min)
       end
       let emitter_max = emitter_max + (v(emitter) - emitter_max)*(v(emitter) gt emitter_max)
       let emitter_min = emitter_min + (v(emitter) - emitter_min)*(v(emitter) lt emitter_min)
       * A failed point can give NaN, which no comparison passes.
       let bad_points = bad_points + 1 - ((distance lt 8) & (vecmin(headroom) gt 0) & (vecmax(headroom) lt vdd))
       destroy all
      end
     end
    end
   end
  end
  alterparam rtp0=0
  alterparam rtp1=0
  alterparam rtp2=0
  alterparam rtp3=0
  alterparam rtp4=0

  * Step the D2 side through its 64 codes
  foreach b5 0 1
   foreach b4 0 1
    foreach b3 0 1
     foreach b2 0 1
      foreach b1 0 1
       foreach b0 0 1
        alterparam rtn0=$b0
        alterparam rtn1=$b1
        alterparam rtn2=$b2
        alterparam rtn3=$b3
        alterparam rtn4=$b4
        alterparam rtn5=$b5
        reset
        op
        let code = $b0 + 2*$b1 + 4*$b2 + 8*$b3 + 16*$b4 + 32*$b5
        let share = (diode2_zero - i(vd2))/diode2_zero
        let share_n[64*index + code] = share
        let distance = abs(192*share - code)
        let step_error = step_error + (distance - step_error)*(distance gt step_error)
        * Headroom, margins and emitter level
        let headroom = vector(2)
        let headroom[0] = v(avdd) - v(bus1)
        let headroom[1] = v(avdd) - v(bus2)
        let headroom_min = headroom_min + (vecmin(headroom) - headroom_min)*(vecmin(headroom) lt headroom_min)
        foreach device xmp0 xmp1 xmp2 xmp3 xmp4 xmpr xmn0 xmn1 xmn2 xmn3 xmn4 xmn5 xmnr
          let m = @n.xdut.{$device}.nsg13_hv_pmos[vds] - @n.xdut.{$device}.nsg13_hv_pmos[vdss]
          let margin_min = margin_min + (m - margin_min)*(m lt margin_min)
        end
        let emitter_max = emitter_max + (v(emitter) - emitter_max)*(v(emitter) gt emitter_max)
        let emitter_min = emitter_min + (v(emitter) - emitter_min)*(v(emitter) lt emitter_min)
        * A failed point can give NaN, which no comparison passes.
        let bad_points = bad_points + 1 - ((distance lt 8) & (vecmin(headroom) gt 0) & (vecmax(headroom) lt vdd))
        destroy all
       end
      end
     end
    end
   end
  end
  alterparam rtn0=0
  alterparam rtn1=0
  alterparam rtn2=0
  alterparam rtn3=0
  alterparam rtn4=0
  alterparam rtn5=0

  * Bus poles at code 0
  echo "ratio_trim_tb: n = $nn, bus poles"
  reset
  alter iprobe1 acmag = 1
  alter iprobe2 acmag = 0
  ac dec 20 10k 10g
  let z_low = vm(bus1)[0]
  let z_corner = z_low/sqrt(2)
  let f_bus1_n$nn = -1
  meas ac f_bus1_n$nn when vm(bus1)=$&z_corner fall=1
  let failed_measures = failed_measures + (f_bus1_n$nn lt 0)
  let r_bus1[index] = z_low
  let tau_bus1[index] = 1/(2*pi*f_bus1_n$nn)
  destroy all
  alter iprobe2 acmag = 1
  alter iprobe1 acmag = 0
  ac dec 20 10k 10g
  let z_low = vm(bus2)[0]
  let z_corner = z_low/sqrt(2)
  let f_bus2_n$nn = -1
  meas ac f_bus2_n$nn when vm(bus2)=$&z_corner fall=1
  let failed_measures = failed_measures + (f_bus2_n$nn lt 0)
  let r_bus2[index] = z_low
  let tau_bus2[index] = 1/(2*pi*f_bus2_n$nn)
  destroy all
  let index = index + 1
end

* Figures
print bad_points
print failed_measures
if (bad_points = 0) & (failed_measures = 0)
  let share_rtp0_n1 = share_p[1]
  let error_rtp0_n1_pct = 100*(192*share_p[1]/1 - 1)
  let share_rtp1_n1 = share_p[2]
  let error_rtp1_n1_pct = 100*(192*share_p[2]/2 - 1)
  let share_rtp2_n1 = share_p[4]
  let error_rtp2_n1_pct = 100*(192*share_p[4]/4 - 1)
  let share_rtp3_n1 = share_p[8]
  let error_rtp3_n1_pct = 100*(192*share_p[8]/8 - 1)
  let share_rtp4_n1 = share_p[16]
  let error_rtp4_n1_pct = 100*(192*share_p[16]/16 - 1)
  let share_rtp31_n1 = share_p[31]
  let error_rtp31_n1_pct = 100*(192*share_p[31]/31 - 1)
  print share_rtp0_n1 error_rtp0_n1_pct share_rtp1_n1 error_rtp1_n1_pct share_rtp2_n1 error_rtp2_n1_pct share_rtp3_n1 error_rtp3_n1_pct share_rtp4_n1 error_rtp4_n1_pct share_rtp31_n1 error_rtp31_n1_pct
  let share_rtn0_n1 = share_n[1]
  let error_rtn0_n1_pct = 100*(192*share_n[1]/1 - 1)
  let share_rtn1_n1 = share_n[2]
  let error_rtn1_n1_pct = 100*(192*share_n[2]/2 - 1)
  let share_rtn2_n1 = share_n[4]
  let error_rtn2_n1_pct = 100*(192*share_n[4]/4 - 1)
  let share_rtn3_n1 = share_n[8]
  let error_rtn3_n1_pct = 100*(192*share_n[8]/8 - 1)
  let share_rtn4_n1 = share_n[16]
  let error_rtn4_n1_pct = 100*(192*share_n[16]/16 - 1)
  let share_rtn5_n1 = share_n[32]
  let error_rtn5_n1_pct = 100*(192*share_n[32]/32 - 1)
  let share_rtn32_n1 = share_n[32]
  let error_rtn32_n1_pct = 100*(192*share_n[32]/32 - 1)
  print share_rtn0_n1 error_rtn0_n1_pct share_rtn1_n1 error_rtn1_n1_pct share_rtn2_n1 error_rtn2_n1_pct share_rtn3_n1 error_rtn3_n1_pct share_rtn4_n1 error_rtn4_n1_pct share_rtn5_n1 error_rtn5_n1_pct share_rtn32_n1 error_rtn32_n1_pct
  let share_rtp0_n33 = share_p[33]
  let error_rtp0_n33_pct = 100*(192*share_p[33]/1 - 1)
  let share_rtp1_n33 = share_p[34]
  let error_rtp1_n33_pct = 100*(192*share_p[34]/2 - 1)
  let share_rtp2_n33 = share_p[36]
  let error_rtp2_n33_pct = 100*(192*share_p[36]/4 - 1)
  let share_rtp3_n33 = share_p[40]
  let error_rtp3_n33_pct = 100*(192*share_p[40]/8 - 1)
  let share_rtp4_n33 = share_p[48]
  let error_rtp4_n33_pct = 100*(192*share_p[48]/16 - 1)
  let share_rtp31_n33 = share_p[63]
  let error_rtp31_n33_pct = 100*(192*share_p[63]/31 - 1)
  print share_rtp0_n33 error_rtp0_n33_pct share_rtp1_n33 error_rtp1_n33_pct share_rtp2_n33 error_rtp2_n33_pct share_rtp3_n33 error_rtp3_n33_pct share_rtp4_n33 error_rtp4_n33_pct share_rtp31_n33 error_rtp31_n33_pct
  let share_rtn0_n33 = share_n[65]
  let error_rtn0_n33_pct = 100*(192*share_n[65]/1 - 1)
  let share_rtn1_n33 = share_n[66]
  let error_rtn1_n33_pct = 100*(192*share_n[66]/2 - 1)
  let share_rtn2_n33 = share_n[68]
  let error_rtn2_n33_pct = 100*(192*share_n[68]/4 - 1)
  let share_rtn3_n33 = share_n[72]
  let error_rtn3_n33_pct = 100*(192*share_n[72]/8 - 1)
  let share_rtn4_n33 = share_n[80]
  let error_rtn4_n33_pct = 100*(192*share_n[80]/16 - 1)
  let share_rtn5_n33 = share_n[96]
  let error_rtn5_n33_pct = 100*(192*share_n[96]/32 - 1)
  let share_rtn32_n33 = share_n[96]
  let error_rtn32_n33_pct = 100*(192*share_n[96]/32 - 1)
  print share_rtn0_n33 error_rtn0_n33_pct share_rtn1_n33 error_rtn1_n33_pct share_rtn2_n33 error_rtn2_n33_pct share_rtn3_n33 error_rtn3_n33_pct share_rtn4_n33 error_rtn4_n33_pct share_rtn5_n33 error_rtn5_n33_pct share_rtn32_n33 error_rtn32_n33_pct
  let share_rtp0_n63 = share_p[65]
  let error_rtp0_n63_pct = 100*(192*share_p[65]/1 - 1)
  let share_rtp1_n63 = share_p[66]
  let error_rtp1_n63_pct = 100*(192*share_p[66]/2 - 1)
  let share_rtp2_n63 = share_p[68]
  let error_rtp2_n63_pct = 100*(192*share_p[68]/4 - 1)
  let share_rtp3_n63 = share_p[72]
  let error_rtp3_n63_pct = 100*(192*share_p[72]/8 - 1)
  let share_rtp4_n63 = share_p[80]
  let error_rtp4_n63_pct = 100*(192*share_p[80]/16 - 1)
  let share_rtp31_n63 = share_p[95]
  let error_rtp31_n63_pct = 100*(192*share_p[95]/31 - 1)
  print share_rtp0_n63 error_rtp0_n63_pct share_rtp1_n63 error_rtp1_n63_pct share_rtp2_n63 error_rtp2_n63_pct share_rtp3_n63 error_rtp3_n63_pct share_rtp4_n63 error_rtp4_n63_pct share_rtp31_n63 error_rtp31_n63_pct
  let share_rtn0_n63 = share_n[129]
  let error_rtn0_n63_pct = 100*(192*share_n[129]/1 - 1)
  let share_rtn1_n63 = share_n[130]
  let error_rtn1_n63_pct = 100*(192*share_n[130]/2 - 1)
  let share_rtn2_n63 = share_n[132]
  let error_rtn2_n63_pct = 100*(192*share_n[132]/4 - 1)
  let share_rtn3_n63 = share_n[136]
  let error_rtn3_n63_pct = 100*(192*share_n[136]/8 - 1)
  let share_rtn4_n63 = share_n[144]
  let error_rtn4_n63_pct = 100*(192*share_n[144]/16 - 1)
  let share_rtn5_n63 = share_n[160]
  let error_rtn5_n63_pct = 100*(192*share_n[160]/32 - 1)
  let share_rtn32_n63 = share_n[160]
  let error_rtn32_n63_pct = 100*(192*share_n[160]/32 - 1)
  print share_rtn0_n63 error_rtn0_n63_pct share_rtn1_n63 error_rtn1_n63_pct share_rtn2_n63 error_rtn2_n63_pct share_rtn3_n63 error_rtn3_n63_pct share_rtn4_n63 error_rtn4_n63_pct share_rtn5_n63 error_rtn5_n63_pct share_rtn32_n63 error_rtn32_n63_pct
  let step_error_max = step_error
  let headroom_min_v = headroom_min
  let margin_min_v = margin_min
  let emitter_spread_mv = 1000*(emitter_max - emitter_min)
  print step_error_max headroom_min_v margin_min_v emitter_spread_mv
  let r_bus1_n1_kohm = r_bus1[0]/1000
  let c_bus1_n1_ff = 1e15*tau_bus1[0]/r_bus1[0]
  let tau_bus1_n1_ns = 1e9*tau_bus1[0]
  let r_bus2_n1_kohm = r_bus2[0]/1000
  let c_bus2_n1_ff = 1e15*tau_bus2[0]/r_bus2[0]
  let tau_bus2_n1_ns = 1e9*tau_bus2[0]
  print r_bus1_n1_kohm c_bus1_n1_ff tau_bus1_n1_ns r_bus2_n1_kohm c_bus2_n1_ff tau_bus2_n1_ns
  let r_bus1_n33_kohm = r_bus1[1]/1000
  let c_bus1_n33_ff = 1e15*tau_bus1[1]/r_bus1[1]
  let tau_bus1_n33_ns = 1e9*tau_bus1[1]
  let r_bus2_n33_kohm = r_bus2[1]/1000
  let c_bus2_n33_ff = 1e15*tau_bus2[1]/r_bus2[1]
  let tau_bus2_n33_ns = 1e9*tau_bus2[1]
  print r_bus1_n33_kohm c_bus1_n33_ff tau_bus1_n33_ns r_bus2_n33_kohm c_bus2_n33_ff tau_bus2_n33_ns
  let r_bus1_n63_kohm = r_bus1[2]/1000
  let c_bus1_n63_ff = 1e15*tau_bus1[2]/r_bus1[2]
  let tau_bus1_n63_ns = 1e9*tau_bus1[2]
  let r_bus2_n63_kohm = r_bus2[2]/1000
  let c_bus2_n63_ff = 1e15*tau_bus2[2]/r_bus2[2]
  let tau_bus2_n63_ns = 1e9*tau_bus2[2]
  print r_bus1_n63_kohm c_bus1_n63_ff tau_bus1_n63_ns r_bus2_n63_kohm c_bus2_n63_ff tau_bus2_n63_ns
  let leak_d1_n1_pa = leak_d1[0]
  let leak_d2_n1_pa = leak_d2[0]
  print leak_d1_n1_pa leak_d2_n1_pa
  let leak_d1_n33_pa = leak_d1[1]
  let leak_d2_n33_pa = leak_d2[1]
  print leak_d1_n33_pa leak_d2_n33_pa
  let leak_d1_n63_pa = leak_d1[2]
  let leak_d2_n63_pa = leak_d2[2]
  print leak_d1_n63_pa leak_d2_n63_pa
  let v_gate_v = v_gate
  let v_emitter_v = v_emitter
  print v_gate_v v_emitter_v
  let v_bus1_n1_v = v_bus1[0]
  let v_bus2_n1_v = v_bus2[0]
  let v_segment_n1_v = v_segment[0]
  let v_d1_n1_v = v_d1[0]
  let v_d2_n1_v = v_d2[0]
  print v_bus1_n1_v v_bus2_n1_v v_segment_n1_v v_d1_n1_v v_d2_n1_v
  let v_bus1_n33_v = v_bus1[1]
  let v_bus2_n33_v = v_bus2[1]
  let v_segment_n33_v = v_segment[1]
  let v_d1_n33_v = v_d1[1]
  let v_d2_n33_v = v_d2[1]
  print v_bus1_n33_v v_bus2_n33_v v_segment_n33_v v_d1_n33_v v_d2_n33_v
  let v_bus1_n63_v = v_bus1[2]
  let v_bus2_n63_v = v_bus2[2]
  let v_segment_n63_v = v_segment[2]
  let v_d1_n63_v = v_d1[2]
  let v_d2_n63_v = v_d2[2]
  print v_bus1_n63_v v_bus2_n63_v v_segment_n63_v v_d1_n63_v v_d2_n63_v
else
  echo "ratio_trim_tb: a share left its intended value or a measure found nothing, no figures"
end
.endc
.end
