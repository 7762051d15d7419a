* I/V converter
.subckt iv_converter AVDD AVSS INP INN OUTP OUTN VOCM IBIAS OT0 OT0B OT1 OT1B OT2 OT2B OT3 OT3B OT4 OT4B
+ EARLY EARLYB
XAMP AVDD AVSS INP INN OUTP OUTN VOCM CMSENSE IBIAS OT0 OT0B OT1 OT1B OT2 OT2B OT3 OT3B OT4 OT4B
+ EARLY EARLYB iv_amplifier                                                  $ OTA, CMFB, bias, offset trim, power-down

XFEEDBACK OUTP OUTN INP INN AVSS iv_feedback                                $ R_f and C_f, crossed
XSENSE OUTP OUTN CMSENSE AVSS iv_sense                                      $ output common-mode sense

.ends iv_converter

* The networks are subcircuits of their own so that the stability bench breaks the loops
* around the same devices.
.subckt iv_feedback OUTP OUTN INP INN AVSS
XRFP OUTP INN AVSS rppd w=2u l=120.64u b=0                                 $ 15.625 kOhm
XRFN OUTN INP AVSS rppd w=2u l=120.64u b=0                                 $ matched to XRFP
XCFP OUTP INN cap_cmim w=81.2u l=81.2u                                     $ 10 pF, tau 0.16 us
XCFN OUTN INP cap_cmim w=81.2u l=81.2u                                     $ matched to XCFP
.ends iv_feedback

.subckt iv_sense OUTP OUTN CMSENSE AVSS
XRSP OUTP CMSENSE AVSS rppd w=1u l=233u b=0                                  $ 60 kOhm, light load beside R_f
XRSN OUTN CMSENSE AVSS rppd w=1u l=233u b=0                                  $ matched to XRSP
XCSP OUTP CMSENSE cap_cmim w=18.2u l=18.2u                                   $ 0.5 pF cancels the sense pole
XCSN OUTN CMSENSE cap_cmim w=18.2u l=18.2u                                   $ matched to XCSP
.ends iv_sense

* The amplifier is its own subcircuit for the same reason.
.subckt iv_amplifier AVDD AVSS INP INN OUTP OUTN VOCM CMSENSE IBIAS OT0 OT0B OT1 OT1B OT2 OT2B OT3 OT3B OT4 OT4B
+ EARLY EARLYB

* Bias reference
* The IBIAS pin is the gate of every NMOS mirror. Fingers are 1 um wide, 0.4 uA each.
XMBIAS IBIAS IBIAS AVSS AVSS sg13_hv_nmos w=25u l=2u ng=25                 $ 10 uA diode, low overdrive for sink headroom
XMBIASP pbias IBIAS AVSS AVSS sg13_hv_nmos w=25u l=2u ng=5                 $ 10 uA into the PMOS bias diode
XMBIASC pcasc IBIAS AVSS AVSS sg13_hv_nmos w=25u l=2u ng=5                 $ 10 uA into the PMOS cascode diode
XMPBIAS pbias pbias AVDD AVDD sg13_hv_pmos w=20u l=1u ng=4                 $ PMOS unit, 10 uA at 0.5 uA per square
XMPCASC pcasc pcasc AVDD AVDD sg13_hv_pmos w=2u l=1u ng=1                  $ W/L 2 sets the PMOS cascode gate 1.2 V below AVDD
XMNCASCS ncasc pbias AVDD AVDD sg13_hv_pmos w=20u l=1u ng=4                $ 10 uA into the NMOS cascode diode
XMNCASC ncasc ncasc AVSS AVSS sg13_hv_nmos w=2.5u l=2u ng=1                $ W/L 1.25 sets the NMOS cascode gate near 1.0 V

* Input pair and tail
XMTAIL tail_sink IBIAS AVSS AVSS sg13_hv_nmos w=200u l=2u ng=20            $ 80 uA tail
XMTAILC tail ncasc tail_sink AVSS sg13_hv_nmos w=80u l=1u ng=8             $ tail cascode
XMINP fold_p INP tail AVSS sg13_hv_nmos w=80u l=1u ng=8                    $ 40 uA, wide for gm1 near 0.5 mS
XMINN fold_n INN tail AVSS sg13_hv_nmos w=80u l=1u ng=8                    $ matched to XMINP

* Folding sources
* The fixed part stays below the 30 uA sink. With the input pair off, the first stage then
* falls and the outputs rise, so the loop cannot latch with its inputs near AVSS.
XMFOLDP fold_p pbias AVDD AVDD sg13_hv_pmos w=40u l=1u ng=4                $ 20 uA fixed part of the 70 uA fold
XMFOLDN fold_n pbias AVDD AVDD sg13_hv_pmos w=40u l=1u ng=4                $ matched to XMFOLDP
XMCMFP fold_p cmfb_gate AVDD AVDD sg13_hv_pmos w=100u l=1u ng=10           $ 50 uA part set by the CMFB
XMCMFN fold_n cmfb_gate AVDD AVDD sg13_hv_pmos w=100u l=1u ng=10           $ matched to XMCMFP

* Folded cascodes
XMCASP first_p pcasc fold_p AVDD sg13_hv_pmos w=60u l=1u ng=6              $ 30 uA, 0.5 uA per square like the bias diode
XMCASN first_n pcasc fold_n AVDD sg13_hv_pmos w=60u l=1u ng=6              $ matched to XMCASP

* Cascoded sinks
XMSINKCP first_p ncasc sink_p AVSS sg13_hv_nmos w=30u l=1u ng=3            $ sink cascode
XMSINKCN first_n ncasc sink_n AVSS sg13_hv_nmos w=30u l=1u ng=3            $ matched to XMSINKCP
XMSINKP sink_p IBIAS AVSS AVSS sg13_hv_nmos w=75u l=2u ng=15               $ 30 uA
XMSINKN sink_n IBIAS AVSS AVSS sg13_hv_nmos w=75u l=2u ng=15               $ matched to XMSINKP

* Output stages
XMOUTP OUTP first_p AVSS AVSS sg13_hv_nmos w=60u l=1u ng=6                 $ 110 uA, gate near 0.85 V keeps the sink cascode saturated
XMOUTN OUTN first_n AVSS AVSS sg13_hv_nmos w=60u l=1u ng=6                 $ matched to XMOUTP
XMLOADP load_p pbias AVDD AVDD sg13_hv_pmos w=220u l=1u ng=22              $ 110 uA, slews C_f plus 2 pF
XMLOADN load_n pbias AVDD AVDD sg13_hv_pmos w=220u l=1u ng=22              $ matched to XMLOADP
XMLOADCP OUTP pcasc load_p AVDD sg13_hv_pmos w=220u l=1u ng=22             $ load cascode for supply rejection
XMLOADCN OUTN pcasc load_n AVDD sg13_hv_pmos w=220u l=1u ng=22             $ matched to XMLOADCP

* Miller compensation
XRZP first_p miller_p AVSS rppd w=2u l=15.2u b=0                            $ 2 kOhm, above 1/gm2 for a left-half-plane zero
XRZN first_n miller_n AVSS rppd w=2u l=15.2u b=0                            $ matched to XRZP
XCCP miller_p OUTP cap_cmim w=57.4u l=57.4u                                $ 5 pF
XCCN miller_n OUTN cap_cmim w=57.4u l=57.4u                                $ matched to XCCP

* Common-mode amplifier
XMCMTAIL cm_sink IBIAS AVSS AVSS sg13_hv_nmos w=100u l=2u ng=10            $ 40 uA tail
XMCMTAILC cm_tail ncasc cm_sink AVSS sg13_hv_nmos w=40u l=1u ng=4          $ tail cascode
XMCMS cmfb_gate CMSENSE cm_tail AVSS sg13_hv_nmos w=20u l=1u ng=4            $ sense side, 20 uA
XMCMR cm_return VOCM cm_tail AVSS sg13_hv_nmos w=20u l=1u ng=4             $ reference side, matched to XMCMS
XMCMD cmfb_gate cmfb_gate AVDD AVDD sg13_hv_pmos w=40u l=1u ng=4           $ diode mirrored 1:2.5 into each fold
XMCMRD cm_return cm_return AVDD AVDD sg13_hv_pmos w=40u l=1u ng=4          $ balances the pair

* Offset trim reference
* Each 1 um PMOS finger carries 1.6 uA / 50 = 32 nA. Steering one from INN to INP moves Vod by 1 mV.
XMTRIMI trim_leg IBIAS AVSS AVSS sg13_hv_nmos w=4u l=2u ng=4               $ 1.6 uA, four bias fingers
XMTRIMIC trim_ref trim_casc trim_leg AVSS sg13_hv_nmos w=4u l=1u ng=1       $ holds the leg at the diode's VDS
* Bias the leg cascode from a replica stack, so the leg sits at the VDS of the IBIAS diode.
XMTRIMCS trim_casc pbias AVDD AVDD sg13_hv_pmos w=4u l=1u ng=1              $ 2 uA into the replica stack
XMTRIMCT trim_casc trim_casc trim_replica AVSS sg13_hv_nmos w=5u l=1u ng=1  $ density of XMTRIMIC
XMTRIMCB trim_replica trim_replica AVSS AVSS sg13_hv_nmos w=5u l=2u ng=5    $ density of the IBIAS diode
XMTRIMD trim_ref trim_ref AVDD AVDD sg13_hv_pmos w=50u l=10u ng=50         $ 50 unit fingers, long for matching

* Offset trim cells
* Bits 0 to 3 steer into INP when set. Bit 4 weighs -16 and steers into INN when set.
XMTRIM0 trim_0 trim_ref AVDD AVDD sg13_hv_pmos w=1u l=10u ng=1             $ 32 nA, 1 step
XMSWP0 INP OT0B trim_0 AVDD sg13_hv_pmos w=1u l=1u ng=1                    $ on when OT0 is high
XMSWN0 INN OT0 trim_0 AVDD sg13_hv_pmos w=1u l=1u ng=1                     $ on when OT0 is low
XMTRIM1 trim_1 trim_ref AVDD AVDD sg13_hv_pmos w=2u l=10u ng=2             $ 64 nA, 2 steps
XMSWP1 INP OT1B trim_1 AVDD sg13_hv_pmos w=1u l=1u ng=1                    $ on when OT1 is high
XMSWN1 INN OT1 trim_1 AVDD sg13_hv_pmos w=1u l=1u ng=1                     $ on when OT1 is low
XMTRIM2 trim_2 trim_ref AVDD AVDD sg13_hv_pmos w=4u l=10u ng=4             $ 128 nA, 4 steps
XMSWP2 INP OT2B trim_2 AVDD sg13_hv_pmos w=1u l=1u ng=1                    $ on when OT2 is high
XMSWN2 INN OT2 trim_2 AVDD sg13_hv_pmos w=1u l=1u ng=1                     $ on when OT2 is low
XMTRIM3 trim_3 trim_ref AVDD AVDD sg13_hv_pmos w=8u l=10u ng=8             $ 256 nA, 8 steps
XMSWP3 INP OT3B trim_3 AVDD sg13_hv_pmos w=1u l=1u ng=1                    $ on when OT3 is high
XMSWN3 INN OT3 trim_3 AVDD sg13_hv_pmos w=1u l=1u ng=1                     $ on when OT3 is low
XMTRIM4 trim_4 trim_ref AVDD AVDD sg13_hv_pmos w=16u l=10u ng=16           $ 512 nA, 16 steps
XMSWN4 INN OT4B trim_4 AVDD sg13_hv_pmos w=1u l=1u ng=1                    $ on when OT4 is high
XMSWP4 INP OT4 trim_4 AVDD sg13_hv_pmos w=1u l=1u ng=1                     $ on when OT4 is low
* Add one fixed step into INN so that code 0 gives equal currents.
XMTRIMF INN trim_ref AVDD AVDD sg13_hv_pmos w=1u l=10u ng=1                $ 32 nA, balances code 0

* Power-down
* Every mirror is cut at its gate, and the first stage is held low so that the output devices
* stay off. The outputs go to VOCM through transmission gates, so that the next stage sees no
* step. The gates open with the converter's bias, since gates held until LATE released a
* converter that had fought them for microseconds, and the step reached the quad's drains.
XSBIASCUT IBIAS EARLY AVSS AVSS sg13_hv_nmos w=1u l=0.45u                  $ cuts every NMOS mirror
XSPBIASCUT pbias EARLYB AVDD AVDD sg13_hv_pmos w=1u l=0.45u                $ cuts the folding sources and loads
XSCMFBCUT cmfb_gate EARLYB AVDD AVDD sg13_hv_pmos w=1u l=0.45u             $ cuts the CMFB's share of the fold
XSTRIMCUT trim_ref EARLYB AVDD AVDD sg13_hv_pmos w=1u l=0.45u              $ cuts the offset trim cells
XSFIRSTP first_p EARLY AVSS AVSS sg13_hv_nmos w=0.5u l=0.45u               $ holds XMOUTP off, small on a high-impedance node
XSFIRSTN first_n EARLY AVSS AVSS sg13_hv_nmos w=0.5u l=0.45u               $ matched to XSFIRSTP
XSOUTPN OUTP EARLY VOCM AVSS sg13_hv_nmos w=2u l=0.45u                      $ output to VOCM, NMOS side
XSOUTPP OUTP EARLYB VOCM AVDD sg13_hv_pmos w=4u l=0.45u                     $ output to VOCM, PMOS side
XSOUTNN OUTN EARLY VOCM AVSS sg13_hv_nmos w=2u l=0.45u                      $ matched to XSOUTPN
XSOUTNP OUTN EARLYB VOCM AVDD sg13_hv_pmos w=4u l=0.45u                     $ matched to XSOUTPP

.ends iv_amplifier
