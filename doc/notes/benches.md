# Bench traps

## A transient that ran twice
ngspice in batch mode runs a `.tran` line of the netlist and then again on `run` in the control block, which doubled every bench's time. The benches start their transient from the control block alone (`tran ... uic`), and the `.meas` lines of the netlist still apply to it.

## Measures with a window
A `.meas` result line carries its window after the number (`vod = 2.4e-04 from= ... to= ...`). The bench parser takes the number and the window, and a line it cannot read gives no value, which stops the bench.

## Mismatch samples that stalled
In 8 of the 20 mismatch samples of the trim bench at tt, on the schematic, the endpoint transient stopped 30 to 130 ns after a chord change on the positive side, with a timestep too small in a Q4 device of the quad. The kit's npn13G2 carries a self-heating node, and gear's step control stalled there with a largest step of 100 ns. A stalled transient was then run again with a fifth of its largest step, at most twice. Seven of the eight ran through at 20 ns, and sample 10 at 4 ns. The stalls came from the tail jumping at chord changes (doc/notes/chord_source.md), and since the switch rail fixed that no sample has stalled. bench::run now runs a stalled transient again at reltol 1e-4, then also with a fifth of its largest step, prints each retry, and stops the bench when the last retry stalls too.

## An operating point stepped from zero
At fast_hot the supply rejection bench's operating point does not hold to the nodeset taken from the power-up run. ngspice's dynamic gmin stepping fails, and source stepping then completes it. The bench passes that warning only where a later stepping completed, and it checks that the operating point's output lies within 1 mV of the powered-up level before it reads the rejection. In the run of `signoff sim signoff/olidec.toml psrr --corner fast_hot` on the schematic, the two agreed within 0.002 mV in each sign.

## Operating points of the whole chain at fast_hot
From a power-up transient's node voltages the whole chain's operating point converges at once at tt and slow_cold, and at fast_hot it does not: Newton's iteration from that nodeset, or even from the exact operating point written back as a nodeset, cycles until ngspice gives up, and its gmin stepping fails before source stepping completes. More iterations (itl1 of 2000), a larger gmin, rshunt, looser tolerances and self-heating off were tried on the stability bench's deck at fast_hot, and none converged directly. The stability and supply rejection benches therefore skip gmin stepping (option gminsteps=0), so that source stepping follows a failed iteration at once, in 20 s an operating point against 42 s with gmin stepping tried first. ngspice runs one operating point before each of the stability bench's four AC analyses. Each bench checks that the stepped operating point's output lies within 1 mV of the powered-up level, and the transient fallback fails a bench.

The failure lies in the quad's npn13G2 that carry the least current, under the kit's hbt_bcs parameters at 85 C, and it stays. The supply rejection deck was run by hand at fast_hot at chord 7 step 15 and at chord 0 step 0 with Newton's iteration alone (`optran 1 0 0 0 0 0` with gminsteps=0 and srcsteps=0), each variant from its own power-up nodeset. After a failed run ngspice's node table shows every node of the nodeset unchanged to six digits between the last two iterates, so the iteration cycles inside device state that the table does not list, and looser tolerances cannot end it. The corner's parts were then set back to their typical values one at a time.

| Variant at fast_hot, chord 7 step 15 | Newton from the nodeset |
|---|---|
| as signed off (ff, 85 C, bcs passives and HBTs, 3.6 V) | fails after 100 iterations, 9.7 s |
| the same at 3.3 V | fails |
| 27 C | converges, 40 iterations, 2.1 s |
| tt MOS, typical passives and HBTs, 85 C | converges, 37 iterations |
| typical resistors only | fails |
| typical HBTs only | converges, 36 iterations, 2.1 s |
| typical HBT parameters in the 16 D2 diodes alone | converges, 36 iterations, 2.2 s |
| typical HBT parameters in the D1 diodes, or in either half of the pair | fails |
| bcs saturation and base currents only in the D2 diodes, or bcs emitter resistance only, or bcs base and collector resistances only | converges |
| every bcs factor in the D2 diodes | fails |
| impact ionization off in every MOS model (a1o = 0) | fails after 100 iterations |
| abstol 1e-9, reltol 1e-2, vntol 1e-3, all three at once, gmin 1e-10 or 1e-9, pivrel 1e-2, pivtol 1e-15 | fails |
| itl1 of 1000 | fails after 1000 iterations, 108 s |
| KLU | refuses a nodeset on an element that its matrix lacks |

| Variant at fast_hot, chord 0 step 0 | Newton from the nodeset |
|---|---|
| as signed off | fails after 100 iterations, 11.5 s |
| typical HBTs only | converges, 36 iterations, 2.9 s |
| typical HBT parameters in both halves of the pair | converges, 36 iterations, 2.7 s |
| typical HBT parameters in the D1 diodes, the D2 diodes, both diode sets, or one half of the pair | fails |

Self-heating off in every npn13G2 (selft = 0) also failed at chord 6 step 15. At chord 7 step 15 the D2 diodes carry one of the 128 units of the diodes' current and stand 0.467 V, and at chord 0 step 0 the pair shares the smallest tail, so in each state the devices that block Newton are those at the lowest current. That is the multiplier as designed, not a circuit fault. The reference's avalanche current of doc/notes/chord_source.md is not the cause either: the decks fail with the reference's upper cascodes in place and with impact ionization off in every MOS. Node voltages of the VBIC and PSP devices' internal nodes cannot be given as a nodeset, since ngspice reads the nodeset before it creates those nodes (it ignores all 5251 of them with a warning). No option of the deck made the operating point converge directly, so the benches keep source stepping. In `signoff sim signoff/olidec.toml psrr --corner fast_hot` each sign's deck took 69 s, in which ngspice steps the sources twice, once for the deck's own operating point and once before the AC analysis, while Newton alone converges in 2 to 3 s wherever it converges.

## One operating point for each supply rejection deck
ngspice runs the operating point again before an AC analysis, so a deck that ran its own `op` to check the state stepped its sources twice at fast_hot. The supply rejection decks now carry a probe instead (bench::state_probe), a behavioural source whose output is the differential output times a line that is 0 V in DC and 1 in AC. Its AC value is then the operating point's differential output, which bench::check_state compares with the powered-up level, and the deck runs no `op` of its own. At fast_hot the deck psrr_pos took 24 s against 41 s with the same figures to every printed digit (the deck of `signoff sim signoff/olidec.toml psrr --corner fast_hot` run by hand both ways), and the whole bench took 3.6 minutes against 5.1. The stability bench keeps its explicit `op`. With the probe there, the source stepping of its state c0_neg at fast_hot ran for more than 10 minutes before it was stopped, against 2.3 minutes for the same deck without the probe, so the probe is used only where it was run at every corner.

## A wake deck that stalled at its first time point
The model's wake-up run (blocks::wake_parameters) stepped AVDD to the corner's supply at the first time point with PD high. With the planted fault of a gain trim cell of twice its size in the chord source, that deck stopped at fast_hot with a timestep too small at its initial time point at node iref, after both retries, so the fault check saw an error instead of a missed row. AVDD now ramps up over 5 us in power-down, 5 us before PD falls, and `signoff sim signoff/olidec.toml model --corner fast_hot` on a copy with the fault applied read 4.06% FS against the 0.5% limit.

## Operating points that skip a Newton iteration that fails
At fast_hot the decks of the stability and supply rejection benches go straight to source stepping (bench::operating_point_options, option noopiter), since Newton's iteration from the nodeset fails there after about 10 s. The stability bench's deck of state c0_neg at fast_hot took 79 s against 140 s, with every printed figure the same to seven digits (that deck run by hand both ways), and the whole stability bench at fast_hot took 334 s of simulation against 587 s in the clean-clone run before the change.

## A probe of a node that no longer exists
When EMITTER and CN became ports of the core, the benches still probed v(xdut.xcore.emitter). ngspice took the name in a `.meas` expression as a new node, connected to nothing, and the chain bench stopped at its first time point with a singular matrix at that node. Every probe of the two nets now names the analog top's net, xdut.emitter and xdut.cn. A probe of a net inside a drawn cell must name a net that the extraction keeps, and a port of the core is named by its net in the level above.

## Self-heating in the power-down bench
The power-down bench alone runs the quad's npn13G2 with selft=0, through a copy of the sign-off's netlist that bench::without_self_heating writes in the run folder and that must hold the quad's 64 instances. With self-heating on, the transient stalled with a timestep too small in the pair as PD fell and as LATE fell, at reltol 1e-4 and with a fifth of the largest step too, and at fast_hot also with 4 ns. The pair passes through zero current there, where the kit's self-heating is known to stall. The devices dissipate nothing in power-down and under 4 uA at about 1 V after it. Every other bench keeps self-heating on.
