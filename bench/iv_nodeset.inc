* I/V converter starting guess
* Without it the operating point needs the transient fallback, which can end in the state with
* both outputs near AVSS. The levels are the converter's own at tt, which lie within about
* 0.1 V of its levels at slow_cold and fast_hot.
.nodeset v(OUTP)=1.65 v(OUTN)=1.65 v(INP)=1.65 v(INN)=1.65 v(xdut.cmsense)=1.65
.nodeset v(xdut.xamp.first_p)=0.79 v(xdut.xamp.first_n)=0.79 v(xdut.xamp.tail)=0.78 v(IBIAS)=0.69
.nodeset v(xdut.xamp.ncasc)=1.01 v(xdut.xamp.fold_p)={vdd-0.28} v(xdut.xamp.fold_n)={vdd-0.28}
.nodeset v(xdut.xamp.pbias)={vdd-0.8} v(xdut.xamp.pcasc)={vdd-1.2} v(xdut.xamp.cmfb_gate)={vdd-0.79}
.nodeset v(xdut.xamp.load_p)={vdd-0.27} v(xdut.xamp.load_n)={vdd-0.27} v(xdut.xamp.cm_return)={vdd-0.79}
.nodeset v(xdut.xamp.sink_p)=0.215 v(xdut.xamp.sink_n)=0.215 v(xdut.xamp.tail_sink)=0.215 v(xdut.xamp.cm_sink)=0.215
.nodeset v(xdut.xamp.cm_tail)=0.74 v(xdut.xamp.miller_p)=0.79 v(xdut.xamp.miller_n)=0.79
.nodeset v(xdut.xamp.trim_ref)={vdd-0.78} v(xdut.xamp.trim_casc)=1.55 v(xdut.xamp.trim_leg)=0.70 v(xdut.xamp.trim_replica)=0.70
