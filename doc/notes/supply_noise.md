# Switching supply

The macro shares AVDD with the codec's DSP, whose clock draws current in steps. The supply rejection bench (bench/psrr.tcl) gives the linear response to a small signal at one operating point. A large disturbance can also move the output's average through the chain's nonlinearity, a rectification that no AC analysis shows. The bench supply_noise (bench/supply_noise.tcl) plays the same words on a quiet and on a disturbed supply in one transient and compares their averaged levels.

## The bench

The bench powers the macro up from zero over 20 us, as the other transient benches do, and then clocks eight words through the input register, three register clocks (1.465 us) each. The first four slots run on a quiet supply and the last four repeat the same words with the disturbance on. Each word's output is averaged over the last 0.5 us of its slot, which ends 20 ns before the next word is taken.

| Slot | Word | Sign, chord, step | Ideal level | Supply |
|---|---|---|---|---|
| 1, 5 | 0xBA | +, 6, 15 | +492.188 mV | quiet, disturbed |
| 2, 6 | 0x3A | -, 6, 15 | -492.188 mV | quiet, disturbed |
| 3, 7 | 0x55 | -, 0, 0 | -0.244 mV | quiet, disturbed |
| 4, 8 | 0xD5 | +, 0, 0 | +0.244 mV | quiet, disturbed |

The register resets to 0xD5, which closes the sequence, so each word follows the same word on both supplies. Whatever settling is left at the end of a slot then cancels in the comparison. It is not negligible: after the step from chord 6 to chord 0, word 0x55's quiet reading at tt lay 0.33 mV lower with three clocks a slot than in an earlier run with four clocks and a 0.6 us window. That earlier run gave a figure of 0.0146 at tt, at word 0xBA, against 0.0106 with the slots of this bench.

## The disturbance

The AVDD source steps to a new level at every edge of a 100 MHz clock, every 5 ns, with 0.5 ns edges. Each level is drawn uniformly within 50 mV of the corner's AVDD and reaches the macro through the fixture's 0.5 Ohm supply resistance (bench/fixture.inc). The disturbance starts when the first disturbed word is presented and lasts to the end of the run, 1221 levels, since over the power-up its steps would cost the transient many time points for nothing.

The levels come from a 32-bit linear congruential generator with the constants of Numerical Recipes (multiplier 1664525, increment 1013904223), in scripts/supply_noise.tcl, so every run and machine draws the same levels. The seed is the bench's variable `disturbance_seed`, 16001. Each state s gives the level AVDD + 50 mV (2 s / 2^32 - 1).

The bench checks that the disturbance reached the macro. The AVDD pin must span at least 80 mV over the disturbed slots and at most 5 mV over the quiet ones, or the bench stops. Every run below saw 99.85 mV and at most 1.4 mV.

## The figure

For each word the shift is the disturbed average less the quiet one. Its share of the word's limit, 1.5% of the ideal level plus 1 mV as for the endpoints, is the word's ratio, and supply_noise_ratio is the largest of the four. The row supply_noise requires at most 0.25 at every corner. A missing or unreadable average stops the bench.

The 100 levels of a 0.5 us window do not average to AVDD exactly. Each disturbed window's mean AVDD at the pin lay up to 5.2 mV off the quiet one, and at the 46 dB limit of the rejection at 3.4 kHz this alone could move the output by up to 26 uV. The figure keeps this part, as the codec would see it.

## Results

Each column comes from `signoff sim signoff/olidec.toml supply_noise --corner CORNER` at that corner, on the schematic chain with the extracted core. The times are the ngspice run's own, one thread each, at a load average of 3 to 4 on the machine's eight cores.

| Word | tt shift | slow_cold shift | fast_hot shift |
|---|---|---|---|
| 0xBA | +0.0587 mV | +0.0797 mV | +0.0896 mV |
| 0x3A | +0.0681 mV | +0.0555 mV | +0.0194 mV |
| 0x55 | -0.0002 mV | +0.0555 mV | -0.0085 mV |
| 0xD5 | +0.0106 mV | +0.0177 mV | +0.0056 mV |
| supply_noise_ratio | 0.0106 (0xD5) | 0.0553 (0x55) | 0.0107 (0xBA) |
| run time | 265 s | 293 s | 310 s |

The row is met at all three corners with at least four times margin. The worst share is word 0x55 at slow_cold, whose 0.056 mV shift meets the smallest limit, 1.004 mV. An earlier run at tt of the same deck without the span check took 325 s while the load average fell from 15 to 6, and the bench's `minutes` of 22 is four times that.

## Slots of two clocks

Two register clocks a slot (0.977 us) would shorten the disturbed part by a third, and a run at tt read 0.283 of the limit with it (`signoff sim signoff/olidec.toml supply_noise --corner tt` on a copy with `slot_clocks` at 2, 220 s against 265 s), against 0.0106 with three clocks. Word 0x55 then read -8.15 mV on the quiet supply against -0.24 mV ideal, so the window sat on the step's tail, and the disturbance moved that tail by 0.28 mV. The bench keeps three clocks, where each word is settled before its window.

