# I/V converter design notes

The I/V converter is a two-stage fully differential amplifier with an hv NMOS folded-cascode first stage, a Miller-compensated common-source stage per side and rppd feedback resistors of 15.625 kOhm with 10 pF cmim capacitors across them. These notes record the design failures met in its block benches, with their cause and fix. Every figure comes from the schematic.

## The loop latched with its outputs at AVSS

In the first cut the folding sources carried a fixed 60 uA and the CMFB controlled only 10 uA of the 70 uA per side. The operating point then had a second stable state with both outputs and both summing nodes near 0 V. There the input pair is off, so each folding source pushes its whole fixed current into a 30 uA sink, the first stage rises to AVDD, the output devices turn fully on and hold the summing nodes low through R_f. The CMFB can remove only 10 uA, which does not undo the 40 uA surplus.

The fix makes the fixed part of each folding source 20 uA, below the 30 uA sink, and lets the CMFB set the other 50 uA through a 1:2.5 mirror from a 40 uA pair. With the input pair off, the first stage now falls, the outputs rise and pull the summing nodes up until the input pair conducts. Keep the fixed folding current below the sink current if you resize the stage.

## The offset trim step came out 5% low

The 1.6 uA trim reference was first taken from the IBIAS diode by a leg cascoded with the common NMOS cascode bias. That held the leg at a VDS of 0.27 V against the diode's 0.69 V, and the channel-length modulation of the L = 2 um devices made the leg 5% short, so the trim step was 0.95 mV in the converter's block bench at tt, which is now the bench `transimpedance`. Without a cascode the leg sees 2.6 V and runs about 10% high.

The fix biases the leg cascode from a replica stack of two diodes, one at the density of the IBIAS diode and one at the density of the leg cascode, so that the leg sits at the VDS of the IBIAS diode. The step is now within 0.3% of 1 mV in the same bench.

## The differential phase margin fell to 56 degrees at fast_hot

With a 4 pF Miller capacitor and a 0.9 kOhm nulling resistor near 1/gm2, the differential loop reached only 56 degrees and the common-mode loop 54 degrees in the converter's stability bench at fast_hot, which is now the bench `stab`. A 5 pF capacitor and a 2 kOhm resistor move the zero into the left half plane near the crossover, which restores the margin at every corner.

## Power-down and the starting guess

The converter holds the switches that cut its mirrors in power-down, the two that hold its first stage low, and the transmission gates that hold both outputs at VOCM (doc/notes/power_down.md). With them in place, its operating point at slow_cold, alone in the transimpedance bench and in the model's block run, converged only by ngspice's transient fallback, which the model's bench refuses. The starting guess of bench/iv_nodeset.inc had been written at fast_hot levels and lay up to 0.35 V off at slow_cold (trim_casc at 1.35 V against 1.70 V). It now holds the converter's own levels at tt, and the operating point converges directly at tt and fast_hot and through gmin stepping at slow_cold (hand runs of the model's converter deck at each corner).
