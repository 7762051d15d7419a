# Mu-law decoding

With the static pin LAW high the macro decodes ITU-T G.711 mu-law through the same chain and the same trim. In the A-law unit of 1/4096 of full scale a mu-law word's magnitude is (2q + 33) 2^(c-1) - 16.5, so every chord uses the step code n = 2q + 33 of A-law chords 1 to 7, with LEAD and HALF on, and the chord weights run from k = 0.5 at chord 0 to 64 at chord 7. The register drives the lines (doc/notes/logic.md), and the chord source holds the two parts that A-law does not use.

| Part | Circuit | Line |
|---|---|---|
| half unit | one finger of the unit (5u by 10u) with its cascode and switches, to the tail, and a twin to the return | KH |
| zero subtraction | a sink of (33/128) u from the CN drain, and a twin that adds the same into the return | SUB |

The return splits what it receives between the two drains, so the twin gives each drain half the subtraction, and the sink takes the whole of it from CN. The drains therefore see a differential current of (33/128) u, 16.5 units, with no common mode, and it follows the sign because it enters ahead of the commutator. In A-law both branches of the subtraction dump to AVDD. Every branch comes from the unit mirror's gate, which the gain trim sets, so the A-law trim holds for mu-law and the tester reads nothing more.

## The subtraction's ratio

The two mu-law zero words 0xFF and 0x7F decode to ±16.5 (e_h - e_s) units, where e_h is the half-unit tail's error and e_s the subtraction's. Their ideal step is zero against a chord-0 step of 1 unit, so the two currents must agree within 1.5%. The subtraction is drawn at the half unit's width, since devices of different width in weak inversion differ by that much. A finger of 64/33 of the unit's length carried 2.5 to 3.4% more than 33/64 of the half unit, and one of 33/64 of its width 3.7 to 4.6% less. Two fingers of the half unit's width in series sit closest, and the kit's model gives a stack of two equal 10 um fingers 0.509 of one finger, not 0.5. Each finger of the stack is therefore 9.87 um long. These figures come from an operating point of a unit reference and the candidate devices with their drains at 0.2 V, at tt, slow_cold and fast_hot, in a deck that is not kept in the project.

In the chord source's block bench (`signoff sim signoff/olidec.toml chord_source_block`) the sink then lies 0.13% below 33/64 of the half-unit tail at tt, 0.01% above at slow_cold and 0.25% below at fast_hot, and the half unit within 0.0001% of half the unit.

## Failures

| Failure | Cause | Fix |
|---|---|---|
| mulaw_dnl read 0.53 steps at tt, from chord 0 step 15 to chord 1 step 0 in the positive sign and from chord 0 step 15 to step 14 in the negative | the half-unit tail leaves the minority side of the pair 3.9 nA at chord 0 step 15, half of A-law chord 1's least, and the minority collector that the extracted core's wiring loads (design review row R26) settled about twice as slowly as in chord 1, so the 1 us slots read chord 0 short | the DNL sweep holds every word of mu-law chord 0 for 3 us, as it holds a chord or sign change, and mulaw_dnl then read 0.351 steps at tt and 0.349 at slow_cold |

The codec's sample period is 125 us, so the chord 0 words settle long before the codec reads them. The slow node is the one that R26 names, and its fix (less capacitance on the collector nets, or a higher least current on the minority side) would shorten both laws' holds.

## Results

| Row | Bench | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|
| mulaw_function | chain, sixteen mu-law words after the sixteen A-law words | 0 words off | 0 | | |
| mulaw_endpoint_error | mulaw_trim, the A-law trim at 27 C and the 32 mu-law endpoints at the corner | 1.0 of the limit | 0.218 | | |
| mulaw_dnl | mulaw_dnl, all 256 words before trim | 0.5 step | 0.351 | 0.349 | |
| mulaw_zero_gap | mulaw_dnl, 0x7F to 0xFF | 0.5 step | 0.028 | 0.010 | |

These figures come from `signoff sim signoff/olidec.toml` of each bench, on the schematic chain with the extracted core.
