# Chord source supply rejection

Every figure in this note comes from the schematic.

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
