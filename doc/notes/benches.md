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

## A probe of a node that no longer exists
When EMITTER and CN became ports of the core, the benches still probed v(xdut.xcore.emitter). ngspice took the name in a `.meas` expression as a new node, connected to nothing, and the chain bench stopped at its first time point with a singular matrix at that node. Every probe of the two nets now names the analog top's net, xdut.emitter and xdut.cn. A probe of a net inside a drawn cell must name a net that the extraction keeps, and a port of the core is named by its net in the level above.

## Self-heating in the power-down bench
The power-down bench alone runs the quad's npn13G2 with selft=0, through a copy of the sign-off's netlist that bench::without_self_heating writes in the run folder and that must hold the quad's 64 instances. With self-heating on, the transient stalled with a timestep too small in the pair as PD fell and as LATE fell, at reltol 1e-4 and with a fifth of the largest step too, and at fast_hot also with 4 ns. The pair passes through zero current there, where the kit's self-heating is known to stall. The devices dissipate nothing in power-down and under 4 uA at about 1 V after it. Every other bench keeps self-heating on.
