* I/V converter starting guess
* Without it the operating point needs the transient fallback, which can end in the state with
* both outputs near AVSS.
.nodeset v(OUTP)=1.65 v(OUTN)=1.65 v(INP)=1.65 v(INN)=1.65 v(xdut.cmsense)=1.65
.nodeset v(xdut.xamp.first_p)=0.75 v(xdut.xamp.first_n)=0.75 v(xdut.xamp.tail)=0.85 v(IBIAS)=0.6
.nodeset v(xdut.xamp.ncasc)=0.95 v(xdut.xamp.fold_p)={vdd-0.3} v(xdut.xamp.fold_n)={vdd-0.3}
.nodeset v(xdut.xamp.pbias)={vdd-0.7} v(xdut.xamp.pcasc)={vdd-1.15} v(xdut.xamp.cmfb_gate)={vdd-0.7}
.nodeset v(xdut.xamp.load_p)={vdd-0.3} v(xdut.xamp.load_n)={vdd-0.3} v(xdut.xamp.cm_return)={vdd-0.7}
.nodeset v(xdut.xamp.sink_p)=0.24 v(xdut.xamp.sink_n)=0.24 v(xdut.xamp.tail_sink)=0.24 v(xdut.xamp.cm_sink)=0.24
.nodeset v(xdut.xamp.cm_tail)=0.81 v(xdut.xamp.miller_p)=0.75 v(xdut.xamp.miller_n)=0.75
.nodeset v(xdut.xamp.trim_ref)={vdd-0.67} v(xdut.xamp.trim_casc)=1.35 v(xdut.xamp.trim_leg)=0.62 v(xdut.xamp.trim_replica)=0.61
