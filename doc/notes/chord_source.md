# Chord source supply rejection

Every figure in this note comes from the schematic of the chord source. The supply rejection and power-down figures of the last section come from the chain with the extracted core.

## Failure
In the supply rejection bench (`signoff sim signoff/olidec.toml psrr --corner tt`), the whole chain rejected AVDD by only 16.7 dB at 1 MHz (limit 30 dB), at the typical corner and chord 6 step 15, in both signs, while it met 54.8 dB at 3.4 kHz. The ripple modulated the unit current of the chord source, so it reached the output as a gain error. Two paths carried it. A chord switch that selects or dumps its branch is a source follower from its gate, and its gate came from a level shifter on AVDD, so the steer nodes followed AVDD and coupled through the cascodes' gate-drain capacitance into the unit mirror's cascode and gate. The PMOS sum diode also carries the current that charges the NMOS drains at its cascode, so at 1 MHz its gate does not follow AVDD and the copy passed the error into the unit reference.

## Fix
The seven chord level shifters run from a filtered rail (100 kOhm rppd and 15 pF cmim, about 100 kHz), and the copy takes its gate through a 100 kOhm and 15 pF low-pass referred to AVDD. Neither resistor carries DC current. In the same bench the figures moved from 16.7 to 35.3 dB at 1 MHz and from 54.8 to 54.4 dB at 3.4 kHz, with the DC level unchanged to seven digits. A chord change now dips the rail by 75 mV, which leaves about 0.1% of the level 2 us after the change and 0.03% after 3.9 us. These three figures come from a chain transient whose deck is not kept in the project. The filtered rail was later replaced by the switch rail below, which removes the dip.

## Failure at a chord change
The RC-filtered rail left every idle branch dumping to AVDD with its steer node one switch VGS below the 3.3 V gate, near 2.1 V. Selecting such a branch shared that charge with the quad's tail, which jumped from 0.5 V to 2.15 V within 2 ns and took 25 ns to return, reverse biasing both pair devices base to emitter by up to 0.84 V and glitching the output by about 80 mV at every chord change. At reltol 1e-3 the same edge also stalled the transient with a timestep too small in the quad.

## Fix
The chord level shifters now run from the block's own switch rail, a follower one switch VGS above 0.65 V (1.48 V at tt). Its gate comes from a replica stack of a 65 kOhm rppd, a switch replica at the switches' 1 uA/um and a follower replica, fed by a 10 uA copy of the trimmed reference, and a 15 pF cmim holds it while lines switch. A selected tail switch is in triode, and every switch that dumps to AVDD or feeds the return is a follower from the rail, so every idle steer node sits 0.2 V above a 0.5 V tail (0.214 V at tt in `signoff sim signoff/olidec.toml chord_source_block --corner tt`) instead of 1.6 V, and no steer node follows AVDD any longer. The RC rail is gone, so the 75 mV dip and its microseconds of recovery are gone too.

| Figure at tt, schematic | Before | After |
|---|---|---|
| tail peak over the short chain sequence | 2.15 V | 0.705 V |
| smallest VBE of any npn13G2 over it | -0.84 V | +0.388 V |
| supply rejection at 1 MHz, positive and negative sign | 35.3 dB, 35.3 dB | 55.0 dB, 60.0 dB |
| supply rejection at 3.4 kHz | 54.4 dB | 58.2 dB |

The figures after the change come from the sign-off run of `make test` (rows tail_peak, hbt_vbe_min and the psrr rows at tt), with the copy's low-pass at 50 kOhm as below, and those before it from the first chain's sign-off run and the trim bench's waveform.

The copy keeps a low-pass, now 50 kOhm and 15 pF. With 100 kOhm, `signoff sim signoff/olidec.toml psrr --corner tt` gave 58.9 and 68.8 dB at 1 MHz, and without the low-pass 43.2 and 44.1 dB. In a one-word power-up deck written by bench::stepped_deck at slow_cold, the chain at chord 7 step 15 still stood 2.0 mV below its settled level 20 us into the power-up with 100 kOhm, and 0.002 mV with 50 kOhm, so the benches keep their 20 us power-up. The 100 kOhm residue had failed the stability bench at slow_cold in the first sign-off run of this design, whose operating point at chord 7 step 15 came out 1.18 mV from its powered-up level against the bench's 1 mV check.

## Unit size
The 1 uA unit grew from w=10u l=2u to w=10u l=10u, which brings its current spread from 2.9% to 0.78% sigma (a 100-seed Monte Carlo of a 1-unit and a 64-unit branch at tt, in a deck that is not kept in the project). The 64-unit branch holds its current within 0.015% from a 0.7 V tail down to 0.45 V at all three corners. Each branch is simulated as one multi-finger device of k units, whose mismatch the kit scales with 1/sqrt(w l) like the average of k units.

## Gain trim cells
After the ratio trim, two of 20 mismatch samples at tt still missed the stretch limit of 1% plus 1 mV, 0.8 to 0.9% low at chord 7 step 15, the endpoint that sets the gain, after GT = -1 and GT = -4. The gain trim is offset binary, so code 0 to -1 swaps the 16-step cell for the other four, and those cells were w=0.8u l=2u a step, about 11% sigma of a step each, while the solver takes every step as exactly 0.8%. The reference mirror, the fixed part and the trim cells are now 6 um long at the same W/L. In `signoff sim signoff/olidec.toml trim --corner tt` on the schematic every one of the 20 samples then keeps all 32 trimmed endpoints within 1% plus 1 mV, the worst endpoint falls from 0.81 to 0.70 of the limit, and the untrimmed gain's spread from 1.7% to 0.95% sigma.

## Mu-law branches and power-down
The block also holds the half units and the zero subtraction of mu-law (doc/notes/mulaw.md) and the switches that cut it in power-down, with the switch that holds the quad's tail at the emitter node (doc/notes/power_down.md). The copies of the input reference now take their cascode gates from IREF through pass switches, so that power-down cuts them while IREF still flows into its diode. The block bench prints the half unit's and the subtraction's errors, the block's power-down current and the tail switch's resistance, and doc/notes/crossings.md gives them at the crossings.

## Avalanche in the reference cascodes
The PMOS sum diode holds sum_cascode about 0.86 V below AVDD, so the single NMOS cascodes of the trimmed reference (XCFIX and the gain trim cells) and of the copy into IBOUT (XCOUT) stood 2.4 to 2.6 V drain to source at 3.6 V. At fast_hot their impact ionization passed 0.2% of the fixed part's current from drain to bulk, rising steeply with AVDD. The sum diode counts that current as reference, so the unit current and the output moved 0.82% of their level per volt of AVDD, and the supply rejection at 3.4 kHz fell to 47.85 dB at half scale and 41.8 dB at full scale.

## Fix
An upper NMOS cascode now stands between each of the two PMOS loads and the lower cascodes: XCSUMUPPER under the sum diode, which the fixed part and the trim cells' selecting switches feed at sum_lower, and XCOUTUPPER above XCOUT. Their gates come from a line that holds the lower cascodes' drains near 1.2 V above AVSS at every supply. A 5 uA copy of the input reference flows through a PMOS mirror into a diode at the upper cascodes' 50 nA/um and a 240 kOhm rppd. The upper cascodes' sources then sit at I R, which follows 1/R like every current of the chain, and the diode's VGS cancels theirs together with its body effect. The line follows IREF alone, so it has no zero-current state, and it wakes with EARLY through the copy's cascode on out_cascode, so the copy into IBOUT keeps its place in the wake sequence (doc/notes/power_down.md). A PMOS switch on EARLYB cuts the line's mirror in power-down, and a 0.6 pF cmim holds the line against the upper cascodes' gate-drain coupling. The line adds 10 uA of supply.

Each lower cascode now stands about 1 V, where it passes almost no drain-to-bulk current, and only the upper cascode's drain follows AVDD. At 3.0 V and slow_cold sum_cascode sits at 1.95 V, so the upper cascode keeps about 0.75 V. A trim cell that is not selected still dumps its step to AVDD with its cascode near 2.4 V, and its avalanche current goes to AVDD with it.

The drain-to-bulk current is the internal PSP device's operating-point value iavl (`@n.xdut.xcfix.nsg13_hv_nmos[iavl]`). The figures below come from a scratch copy of the block bench at fast_hot with k = 1, GT = 0 and the return and IBOUT held 1.0 V below AVDD, on the schematic. Each slope is taken from 3.55 to 3.65 V.

| Device at fast_hot, 3.6 V | VDS before | iavl before | slope before | VDS after | iavl after | slope after |
|---|---|---|---|---|---|---|
| XCFIX, lower cascode of the fixed part | 2.56 V | 19.4 nA | 73.7 nA/V | 1.07 V | 0.03 pA | |
| XCTRIM4, lower cascode of the 16-step cell | 2.38 V | 1.39 nA | 5.5 nA/V | 1.03 V | 0.003 pA | |
| XCSUMUPPER, upper cascode under the sum diode | | | | 1.51 V | 11.7 pA | 0.13 nA/V |
| XCOUT, lower cascode of the copy into IBOUT | 2.42 V | 12.4 nA | 53.0 nA/V | 1.07 V | 0.04 pA | |
| XCOUTUPPER, upper cascode into IBOUT | | | | 1.36 V | 1.97 pA | 0.027 nA/V |

In the same deck the unit current at k = 1 moved 0.820% per volt of AVDD before and 0.044% after, and the copy into IBOUT 0.56% and 0.012%. The block bench now prints the upper cascode's current as sum_avalanche_na and its slope as sum_avalanche_slope_na_per_v: 0.0117 nA and 0.132 nA/V in `signoff sim signoff/olidec.toml chord_source_block --corner fast_hot`. The same runs at tt, slow_cold and fast_hot keep every other figure of the block where it was (the unit's error at fast_hot falls from 0.65% to 0.35% with the avalanche current gone, and the gain trim's ends move by at most 0.05% of the gain). Two figures sat outside their deck's targets before the change and still do, as doc/notes/crossings.md records: the idle steer node's height above the tail (0.23 V at fast_hot) and the k = 64 cascode's margin at fast_hot (0.043 V).

The supply rejection comes from the chain with the extracted core and the other blocks' schematics, after `make rtl layout netlist extracted`. The full-scale figures come from a copy of bench/psrr.tcl outside the project that runs chord 7 step 15 instead of chord 6 step 15, with the sign-off run's netlist and each corner's header.

| Supply rejection, positive and negative sign | Before | After |
|---|---|---|
| 3.4 kHz, half scale, fast_hot | 47.85 dB, 47.85 dB | 71.75 dB, 71.38 dB |
| 1 MHz, half scale, fast_hot | 34.36 dB, 34.68 dB | 34.29 dB, 34.54 dB |
| 3.4 kHz, full scale, fast_hot | 41.83 dB, 41.83 dB | 66.08 dB, 65.91 dB |
| 1 MHz, full scale, fast_hot | 27.84 dB, 28.35 dB | 27.85 dB, 28.33 dB |
| 3.4 kHz, half scale, tt | 58.3 dB | 74.34 dB, 73.51 dB |
| 3.4 kHz, half scale, slow_cold | | 69.55 dB, 68.94 dB |
| 3.4 kHz, full scale, tt | | 69.21 dB, 68.77 dB |
| 1 MHz, full scale, tt | | 27.72 dB, 28.17 dB |
| 3.4 kHz, full scale, slow_cold | | 64.26 dB, 63.92 dB |
| 1 MHz, full scale, slow_cold | | 28.43 dB, 28.95 dB |

The half-scale figures after the change come from `signoff sim signoff/olidec.toml psrr --corner fast_hot`, `--corner tt` and `--corner slow_cold`, which also read 34.01 and 34.21 dB at 1 MHz at tt and 34.85 and 35.04 dB at slow_cold. The figure before it at tt is the README's, from the sign-off run of version 91d4358, and those at fast_hot come from copies of the bench run by hand with the previous chord source in the same netlist. At full scale the 1 MHz rejection stays near 28 dB at every corner, below the 30 dB that the half-scale row asks, and the change does not move it at fast_hot.

The power-down bench (`signoff sim signoff/olidec.toml power_down`) keeps every row after the change, with wake-up times of 14.67 us at tt, 16.81 us at slow_cold and 12.83 us at fast_hot. The same bench run by hand at slow_cold with the previous chord source in its netlist read 16.76 us. Without the line's hold capacitor the slow_cold transient stalled once with a timestep too small in a pair device of the quad at 34.4 us, as LATE wakes the trimmed reference, and took 2.2 minutes with bench::run's retry at reltol 1e-4. With it the run goes through at once in 51 s, against 60 s with the previous chord source.
