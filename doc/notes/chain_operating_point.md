# Chain operating point

Every figure in this note comes from runs of the schematic at the typical corner.

## Failure
The whole chain (about 900 kit devices) has no operating point in ngspice. Dynamic and true gmin stepping fail, source stepping fails, and the transient fallback either runs for minutes or stops with "timestep too small" after NaN appears at the bias nodes. The HBTs' self-heating prints "The temperature limiting function received NaN" on the first iteration. With self-heating off, source stepping converges, but in 27 s for one point. A `.nodeset` taken from a transient converges for the same word and fails again for the next word.

## Fix
Every bench of the whole chain powers the macro up from zero in a transient (`uic`, AVDD ramped over 5 us) and steps through its words in the same run, one slot each. The stepped benches average the output over the last 0.2 us of each word's hold, which doc/notes/run_time.md gives for each bench. The supply rejection bench writes the node voltages at the end of a power-up transient (`wrnodev`) and gives them back to the AC run as `.nodeset`, which converges for the same word. The operating-point sweeps of the plan were dropped for this reason.

Self-heating stays on in every npn13G2.

## Cost
A slot first cost about 3 to 6 s of CPU time at the typical corner. With each group of parallel units as one device and reltol at 5e-4 it costs about 1.2 s in the DNL sweep (doc/notes/run_time.md).
