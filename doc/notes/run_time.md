# Sign-off run time

The first chain's sign-off took 60 minutes and 310 CPU-minutes on 8 cores, and chain_tt and dnl stopped at their limits. This note records what each lever measured and what was taken. Every figure comes from the schematic at tt, one thread per ngspice run.

## Levers
The first five rows come from one 32-word sweep deck written by bench::stepped_deck (chord 0 step 10 to chord 2 step 9 in level order, 1.8 us slots after a 20 us power-up), the way the DNL bench builds its deck.

| Lever | Run time | Effect on the readings | Taken |
|---|---|---|---|
| first chain, reltol 1e-4 | 154 s | reference | |
| npn13G2 self-heating off (selft=0) | 150 s | up to 9 uV | no |
| reltol 1e-3 | 78 s | none before it stalled at the first chord change | after the chord-change fix, at 5e-4 |
| KLU solver | 126 s | none | no, the kit warns that KLU does not serve every analysis |
| each group of parallel units as one multi-finger device, reltol 1e-4 | 67 s | 0.5 uV, 21 uV in the first word after a chord change | yes |
| the same at reltol 1e-3 | 36 s | 0.01 uV against 1e-4 | at 5e-4 |
| 1.0 us slots against 4.0 us, new switch rail | 27 s against 35 s | under 0.5 uV | yes, for the DNL sweep |

Self-heating costs 2.6% of the run time and each device carries under 4 uA at about 1 V, so with the model's thermal resistance of 11.4 kK/W at Nx=1 its rise is about 0.05 K. It stays on.

reltol 1e-3 stalled the trim bench's read at the first step of its sequence (chord 7 step 15 to step 0 in the negative sign) with a timestep too small at node avdd, and 5e-4 and 2e-4 ran through. The configuration takes 5e-4, and bench::run runs a stalled transient again at 1e-4 and then with a fifth of its largest step as well.

## Slots
The switch rail no longer dips at a chord change, so a word settles with the converter's own 0.16 us time constant. The DNL sweep holds each word 1.0 us, the trimmed endpoints 1.6 us (largest step 0.47 V inside chord 7), the six trim reads 2 us, and both chain sequences three register clocks of 488 ns. The power-up stays at 20 us, set by the 1.5 us low-pass on the chord source's reference copy.

## Stopped benches
GNU timeout puts its command in a process group of its own, so a bench that signoff stopped left its ngspice running. bench::attempt now runs ngspice under `timeout --foreground`, which keeps it in the bench's group. tests/test_stop.tcl stops a bench's group and checks that its simulator ran in that group and is gone.

## Result
The clean-clone sign-off run of `.ci/run` on 8 cores took 14 minutes and 75 CPU-minutes, against 60 minutes and 310 CPU-minutes before. Each bench's own simulation time in that run, with every core busy, is below. A bench's `minutes` in signoff/olidec.toml is at least twice its longest time here.

| Bench | tt | slow_cold | fast_hot |
|---|---|---|---|
| chain_tt | 352 s | | |
| chain | 96 s | 97 s | 90 s |
| trim | 71 s, and 89 s at most in each of 20 mismatch samples (1547 s in all) | 74 s | 69 s |
| dnl | 313 s | 344 s | 292 s |
| psrr | 25 s | 29 s | 95 s |
| stab | 64 s | 70 s | 404 s |
| levels | 35 s | 34 s | 31 s |
| power | 9 s | | |

stab at fast_hot is the longest bench of its corner because every operating point there steps its sources (doc/notes/benches.md). The plain decks print no times of their own. Run alone at tt with `signoff sim`, settle took 68 s, startup 70 s, transimpedance 9 s and the longest block bench 40 s.

## With the extracted core
Every bench now simulates the extracted core, with its parallel units merged (doc/notes/layout.md), and the model, SNDR, noise, logic and flow benches have joined. The clean-clone run of `.ci/run` of version 91d4358 on 8 cores took 26 minutes and 124 CPU-minutes, of which signoff/olidec_core.toml (DRC, LVS, the core bench, the own rule check and the layout fault) took about 3 minutes. Each bench's own simulation time in that run is below, and every `minutes` in signoff/olidec.toml stays at least twice its longest time.

| Bench | tt | slow_cold | fast_hot |
|---|---|---|---|
| chain_tt | 447 s | | |
| chain | 116 s | 109 s | 108 s |
| trim | 91 s, and 107 s at most in each of 20 mismatch samples | 93 s | 95 s |
| dnl | 443 s | 412 s | 410 s |
| psrr | 32 s | 32 s | 144 s |
| stab | 100 s | 123 s | 554 s |
| levels | 47 s | 53 s | 37 s |
| power | 14 s | | |
| model | 113 s | 112 s | 104 s |
| sndr | 11 s | | |
| noise | 39 s | | |
| logic | 6 s, no corner | | |
| flow | 119 s, no corner | | |

The merged extraction costs little against the schematic. A 64-word sweep of the DNL kind at tt took 102 s on the schematic core, 111 s on the merged extraction, and 117 s with the couplings under 1 fF left out as well, so those stay in (signoff sim of one scratch bench each, on a busy machine). The DNL bench grew from 313 s to 443 s at tt with its 3 us holds after a chord change and the extraction.

## With the redrawn core
The version with power-down and mu-law (865520b) took 28.2 minutes and 160 CPU-minutes on 8 cores, over the budget of 150 CPU-minutes. The redraw of the core let the DNL sweeps hold every word 1 us again (mu-law chord 0 keeps 2 us), the supply rejection decks read their state from a probe of the AC analysis instead of an operating point of their own, the stability and supply rejection decks go straight to source stepping at fast_hot (doc/notes/benches.md), and an endpoint sweep holds a word within 16 mV of the previous one 1.2 us instead of 1.6 us. The supply rejection bench now reads three levels in each sign, and the benches supply_noise and recovery joined. The clean-clone run of `.ci/run` of version ca748ef with an empty HOME took 24.0 minutes and 142.6 CPU-minutes on 8 cores, and that of version 9efb53b, which adds only the supply rejection bench's optional trim codes, gave the same figures in 20.6 minutes and 123.3 CPU-minutes, so the same work varies by about 15% from run to run. Each bench's own simulation time in that run is below, and every `minutes` in signoff/olidec.toml is at least twice its longest time there.

| Bench | tt | slow_cold | fast_hot |
|---|---|---|---|
| chain_tt | 333 s | | |
| chain | 181 s | 184 s | 181 s |
| trim | 86 s, and 98 s at most in each of 20 mismatch samples (1567 s in all) | 81 s | 82 s |
| mulaw_trim | 77 s | 79 s | 78 s |
| dnl | 333 s | 332 s | 334 s |
| mulaw_dnl | 387 s | 374 s | 379 s |
| supply_noise | 362 s | 364 s | 345 s |
| psrr | 91 s | 95 s | 154 s |
| stab | 79 s | 85 s | 362 s |
| model | 62 s | 69 s | 65 s |
| power_down | 62 s | 63 s | 64 s |
| levels | 40 s | 44 s | 39 s |
| recovery | | 17 s | |
| noise | 32 s | | |
| power | 12 s | | |
| sndr | 10 s | | |
| logic | 8 s, no corner | | |
| settle, plain deck | 57 s | 62 s | 58 s |
| startup, plain deck | 62 s | 64 s | 58 s |
| transimpedance, plain deck | 1 s | 2 s | 1 s |

The plain decks print no time of their own, so theirs is the time between the deck's and its log's writing in the run folder. The first clean-clone run of this work, before the straight source stepping, the shorter endpoint slots, the wake deck's supply ramp (doc/notes/benches.md) and the quad's tail track (doc/notes/layout.md), and with the fault check of the model bench stopped early by that deck, took 25.3 minutes and 156 CPU-minutes, with stab at 587 s and psrr at 329 s at fast_hot, so that run decided the changes. Looser tolerances were tried and not taken: reltol 1e-3 for every transient stalled the trim bench's reads and endpoint sweeps in several mismatch samples, each then run again at 1e-4, and two register clocks a slot in the supply_noise bench misread it (doc/notes/supply_noise.md).
