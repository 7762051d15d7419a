# Gilbert quad design notes

The quad is two diode positions D1 and D2 and a pair Q3, Q4, each 16 parallel npn13G2 instances with Nx=1, on an 8 kOhm rppd emitter sink. hv NMOS cascodes hold the collectors, and a cascoded hv PMOS return feeds k u/2 into each cascode drain. The emitter node is the port EMITTER, where the ratio trim (doc/notes/ratio_trim.md) returns its share. This note records the failures met while sizing it. Its figures come from the schematic, in the block bench bench/blocks/quad_tb.sp at the three corners.

## Cascode gate set the collectors too high

The first replica stacked a 10u/0.5u cascode replica on a 1u/4u NMOS diode. At 10 uA the long diode needs 1.6 V of VGS, so the cascode gate sat at 2.48 V and both collectors at 1.6 V. That left the cascodes 54 mV of VDS at 1.65 V on the drains, so they were in triode.

The fix sets the collector level with a 1.2u/2.5u diode, about 1.2 V at 10 uA, and widens the cascodes and their replica to 40u/0.5u. The VGS of the wider cascode moves less than 0.3 V between 10 nA and 64 uA, so the collectors stay between 1.11 and 1.44 V at every corner and every code, with at least 0.2 V of VDS on each cascode. The block crossings of doc/notes/crossings.md take that down to 0.167 V with ss transistors and bcs passives, which signoff/pending lists.

## Return cascode gate collapsed

The PMOS stack that sets the return cascode gate first used a 2u/4u top replica and a 6u/1u cascode replica. hv PMOS devices carry far less current per square than a hand estimate gives, and the cascode replica sits on a source 0.7 V below its well, so the stack needed more than AVDD. The gate fell to 0.24 V and every return cascode left saturation.

The fix uses a 40u/1u top replica, which drops about 0.7 V at 10 uA, and a cascode replica of the same size as the return cascodes. The return tops then keep 0.53 V or more of VSD and the cascodes 0.59 V or more, both at least 0.17 V above their saturation voltage at every corner.

## Convergence

Every operating point converges with self-heating on, through ngspice's dynamic gmin stepping. The first iteration prints one warning that the temperature limiting function received NaN, and the run goes on. Nothing in the block or its bench treats self-heating otherwise.
