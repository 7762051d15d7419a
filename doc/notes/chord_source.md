# Chord source supply rejection

Every figure in this note comes from the schematic.

## Failure
In the supply rejection bench (`signoff sim signoff/olidec.toml psrr --corner tt`), the whole chain rejected AVDD by only 16.7 dB at 1 MHz (limit 30 dB), at the typical corner and chord 6 step 15, in both signs, while it met 54.8 dB at 3.4 kHz. The ripple modulated the unit current of the chord source, so it reached the output as a gain error. Two paths carried it. A chord switch that selects or dumps its branch is a source follower from its gate, and its gate came from a level shifter on AVDD, so the steer nodes followed AVDD and coupled through the cascodes' gate-drain capacitance into the unit mirror's cascode and gate. The PMOS sum diode also carries the current that charges the NMOS drains at its cascode, so at 1 MHz its gate does not follow AVDD and the copy passed the error into the unit reference.

## Fix
The seven chord level shifters run from a filtered rail (100 kOhm rppd and 15 pF cmim, about 100 kHz), and the copy takes its gate through a 100 kOhm and 15 pF low-pass referred to AVDD. Neither resistor carries DC current. In the same bench the figures moved from 16.7 to 35.3 dB at 1 MHz and from 54.8 to 54.4 dB at 3.4 kHz, with the DC level unchanged to seven digits. A chord change now dips the rail by 75 mV, which leaves about 0.1% of the level 2 us after the change and 0.03% after 3.9 us. These three figures come from a chain transient whose deck is not kept in the project. The trim and DNL benches hold each word for 2 us and 1.8 us, and their passing figures include this residue.
