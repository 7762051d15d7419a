# Ratio trim design notes

The ratio trim sits between the step DAC and the diodes D1 and D2 of the Gilbert quad. It takes a share s of one diode's current and sends it into EMITTER, so the emitter sink still carries 128 h at every code and neither EMITTER nor the quad tail moves. You cancel the npn13G2 area mismatch of a die by setting the share on the diode that carries too much. Every figure in this note comes from the schematic, in the block bench bench/blocks/ratio_trim_tb.sp. Each corner ran as `signoff sim signoff/olidec.toml ratio_trim_block --corner NAME`, and `ngspice -b ratio_trim_tb.sp` in a copy of bench/blocks with that corner's .lib lines, vdd and .temp gave the same figures.

## Circuit

The step DAC now ends on BUS1, carrying (64 + n) h, and BUS2, carrying (64 - n) h. Each bus feeds a divider of 192 equal hv PMOS units of 0.5u/1u with the bus as common source and one gate shared by both dividers. Binary segments of units steer to EMITTER or to their diode, and the remainder always goes to the diode. One unit is one share step of 1/192, or 0.521%.

| Side | Bus | Segments, units | Lines | Remainder | Share |
|---|---|---|---|---|---|
| D1 | BUS1 | 1, 2, 4, 8, 16 | RTP0 to RTP4 | 161 units | (set RTP weights)/192 |
| D2 | BUS2 | 1, 2, 4, 8, 16, 32 | RTN0 to RTN5 | 129 units | (set RTN weights)/192 |

Each segment has two PMOS switches of one 0.5u/1u finger a unit. The switch to EMITTER takes RTPiB or RTNiB on its gate, which is at AVSS when the bit is set, and the switch to the diode takes RTPi or RTNi. The remainder drains through one more switch of the same kind with its gate at AVSS. A switch that is on has its gate at AVSS, so its source, the divider drain, sits one switch VSG above AVSS. That level lies above the diode at every corner, so every divider drain sits at the same level whether its current goes to the diode or to EMITTER.

IBIAS, 10 uA from the bias block, flows through a 92 kOhm rppd to AVSS, and a 0.6 pF cmim holds that node. It is the divider gate. The buses sit one divider VSG above it, near 2.1 V, so they do not follow AVDD. Each segment and each remainder is one multi-finger device with w and ng in proportion to its units, and the netlist says that the layout draws it as equal units. The block has 39 devices. spice/ratio_trim.tcl types out spice/ratio_trim.spice.

## Bus too slow at n = 63

The first units were 1u/4u. At n = 63 BUS2 carries 0.5 uA, so the 192 units run near weak inversion and the bus resistance is about 58 kOhm at tt. The bus capacitance was still 315 fF there, and the BUS2 time constant came to 18 ns. With 0.5u/4u units it was still 14.5 ns.

The fix shortens the units to 0.5u/1u. The bus capacitance at n = 63 falls to about 61 fF, step DAC drains included, which gives the BUS2 time constants of the results table. Near 0.5 uA the time constant follows the capacitance alone, since 1/gm there stays close to its weak-inversion value of about Ut/I whatever the size.

## Short units lost the ratio without a remainder cascode

With 0.5u/1u units and the remainder drain on the diode itself, the remainder sat 0.27 to about 0.55 V below the segment drains. Channel-length modulation of the short units then took the full code RTP = 31 to -0.73% at tt and -1.09% at fast_hot, against the limit of 1%.

The fix drains the remainder through a cascode of the switch kind, with its gate at AVSS. Every divider drain now sits at the same switch VSG, which leaves the share errors of the results table.

## Leakage counted as share

The bench first took a share as the current that leaves the bus for EMITTER, (I_bus - I_diode)/I_bus. At fast_hot and n = 63 it read -4.7% on RTN0, whose segment carries 2.6 nA, because the n-well junction leakage that reaches D2 at every code counted against the share.

The bench now takes the share as the drop of the diode current against code 0, which is what the quad sees. It prints the leakage at code 0 on its own, as leak_d1_n*_pa and leak_d2_n*_pa.

## Operating points that failed in the sweep

The bench runs 97 operating points for each n. When each one started from the circuit state the one before left, a few failed at random, such as n = 63 with RTN = 55 at tt, while each of them converged when run alone. Single points also failed in 2 of 20 mismatch samples. ngspice still leaves a plot after such a failure, so the bench would have printed a stale share. Neither a 100 TOhm rshunt nor a nodeset on the six main nodes cured every case.

The bench now sets the code and n as parameters and reloads the circuit before every operating point, as the quad bench does, and keeps the nodeset. A mismatch sample stays the same across the reloads for a given seed. No operating point has failed since, at the three corners or in the 20 mismatch samples below. The bench also counts as a bad point any operating point whose share lies more than 8 steps from code/192 or whose bus headroom lies outside 0 to AVDD, and then it prints no figures. At fast_hot the kit's rppd of the emitter sink prints a vmax warning in the first iterations, and the converged sink sits at 0.45 V.

## Bench currents

The bench's currents follow the fixture's 1/R reference, as in the quad bench, so the divider gate holds 0.916 V at every corner. An earlier bench drove IBIAS and the buses from fixed currents instead. There the gate moved from 0.833 V at fast_hot to 1.000 V at slow_cold, and every figure still met its limit, with at least 0.764 V of headroom and 0.424 V of divider margin.

## Mismatch

No requirement covers the mismatch of the units, and the short units pay for their speed there. In 20 mismatch samples at tt, hand runs of the bench with mos_tt_mismatch and `.option seed=1` to 20, the share of the 32-unit segment RTN5 spread by 0.45 step (one sigma) at n = 1 and by 1.0 step at n = 63. The 16-unit segment RTP4 spread by 0.33 step at n = 1. The worst sample put RTN = 32 2.1 steps (6.7%) off at n = 63 and RTP = 31 0.67 step (2.2%) off at n = 1, so the share limits hold at the three corners but not in every sample. The largest distance of any code from code/192 reached 3.2 steps, with a median of 1.6 over the samples. The spread is largest where a bus carries least and its units run in weak inversion. At n = 63 D2 carries 0.5 uA, and there its current moves the modulation index least. Four times the unit area, as in the 0.5u/4u units of the first failure, would halve the spread and bring back the slow bus, so the bus time constant and the mismatch trade against each other.

## Results

Each figure is the worst over n = 1, 33 and 63, and the headroom and margin figures are also the worst over every code of both sides. Share errors are relative to weight/192.

| Figure | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| RTP0 to RTP4 share error | within 2% | +0.008% | +0.008% | +0.008% |
| RTP = 31 share error | within 1% | +0.007% | +0.007% | +0.007% |
| RTN0 to RTN5 share error | within 2% | +0.012% | +0.012% | -0.015% |
| RTN = 32 share error (RTN5 alone) | within 1% | +0.010% | +0.010% | -0.015% |
| Largest step error over every code and n | | 0.005 step | 0.005 step | 0.011 step |
| AVDD minus bus, smallest | at least 0.6 V | 1.115 V | 0.831 V | 1.411 V |
| Divider VDS minus VDSAT, smallest | at least 0.1 V | 0.500 V | 0.513 V | 0.480 V |
| BUS1 time constant, largest | well under 10 ns | 0.37 ns | 0.35 ns | 0.39 ns |
| BUS2 time constant, largest (n = 63) | well under 10 ns | 3.26 ns | 3.18 ns | 3.46 ns |
| Leakage into D2 at code 0 | | 0.2 pA | 0.0 pA | 121.5 pA |
| EMITTER spread over every code and n | | 0.0009 mV | 0.0008 mV | 0.0018 mV |

The bus time constant is the -3 dB point of the bus impedance in an AC run at code 0. The bench hangs the step DAC's drain capacitance on each bus as a capacitor of 54 fF + 2.38 fF n on BUS1 and 158 fF - 2.32 fF n on BUS2. Those values come from an AC run of spice/step_dac.spice at 100 MHz, 3.3 V and tt, whose deck is not kept in the project.
