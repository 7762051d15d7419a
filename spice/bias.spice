* Bias distribution
.subckt bias AVDD AVSS IBIN ISTEP IQUAD IOTA IRATIO EARLY EARLYB LATE

* PMOS reference diode
* The resistor drops the cascode gate below the mirror gate, which sets every
* PMOS mirror drain about 0.2 V below AVDD and leaves headroom at IQUAD.
XRREF pmos_gate IBIN AVSS rppd w=0.5u l=40u b=0 $ 20 kOhm, mirror drain near 0.2 V
XMREF pmos_ref pmos_gate AVDD AVDD sg13_hv_pmos w=80u l=2u ng=8 $ 10 uA, moderate inversion
XCREF pmos_gate IBIN pmos_ref AVDD sg13_hv_pmos w=80u l=1u ng=8 $ cascode

* Quad replica output
XMQUAD quad_source pmos_gate AVDD AVDD sg13_hv_pmos w=80u l=2u ng=8 $ 10 uA copy
XCQUAD IQUAD IBIN quad_source AVDD sg13_hv_pmos w=80u l=1u ng=8 $ cascode for output resistance

* Ratio trim bias output
XMRATIO ratio_source pmos_gate AVDD AVDD sg13_hv_pmos w=80u l=2u ng=8 $ 10 uA copy
XCRATIO IRATIO IBIN ratio_source AVDD sg13_hv_pmos w=80u l=1u ng=8 $ cascode for output resistance

* Converter bias output
XMOTA ota_source pmos_gate AVDD AVDD sg13_hv_pmos w=80u l=2u ng=8 $ 10 uA copy
XCOTA IOTA IBIN ota_source AVDD sg13_hv_pmos w=80u l=1u ng=8 $ cascode for output resistance

* Feed of the NMOS reference
XMFEED feed_source pmos_gate AVDD AVDD sg13_hv_pmos w=80u l=2u ng=8 $ 10 uA copy
XCFEED nmos_cascode IBIN feed_source AVDD sg13_hv_pmos w=80u l=1u ng=8 $ cascode

* NMOS reference diode
XRNMOS nmos_cascode nmos_gate AVSS rppd w=0.5u l=40u b=0 $ 20 kOhm, mirror drain near 0.2 V
XMNMOS nmos_ref nmos_gate AVSS AVSS sg13_hv_nmos w=100u l=2u ng=20 $ 10 uA, moderate inversion
XCNMOS nmos_gate nmos_cascode nmos_ref AVSS sg13_hv_nmos w=200u l=1u ng=20 $ cascode

* Step DAC output
XMSTEP step_source nmos_gate AVSS AVSS sg13_hv_nmos w=100u l=2u ng=20 $ 10 uA copy
XCSTEP ISTEP nmos_cascode step_source AVSS sg13_hv_nmos w=200u l=1u ng=20 $ cascode

* Power-down
* The step DAC's reference and the quad's cascode gates are cut at the pins, so that the step
* DAC wakes with the bias and the cascodes only when LATE falls, after the emitter node is up.
XSPCUT pmos_gate EARLYB AVDD AVDD sg13_hv_pmos w=1u l=0.45u $ cuts every PMOS copy
XSNCUT nmos_gate EARLY AVSS AVSS sg13_hv_nmos w=1u l=0.45u $ cuts the NMOS copy
XSSTEPCUT ISTEP EARLYB AVDD AVDD sg13_hv_pmos w=1u l=0.45u $ cuts the step DAC at its gate
XSQUADCUT IQUAD LATE AVSS AVSS sg13_hv_nmos w=1u l=0.45u $ takes the quad's cascode gates to AVSS

.ends bias
