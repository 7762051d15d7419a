# Power control design notes

The power control block sequences power-down from the complementary lines PD and PDB that a level shifter on AVDD makes from the PD pin. EARLY follows PD in both directions within a few nanoseconds. LATE rises with PD and falls only a delay after PD falls, so that on leaving power-down the step DAC and the bias come back before the quad's cascode gates and the chord source are released (doc/notes/power_down.md). The block carries no bias current and draws only leakage in either state. Every figure in this note comes from the schematic, in runs of the block bench bench/blocks/power_control_tb.sp.

## Ports

| Pin | Direction | Function |
|---|---|---|
| AVDD, AVSS | supply | analog supply, 3.0 to 3.6 V |
| PD, PDB | input | the level shifter's OUT and OUTB, PD high for power-down, PD into one input of a NAND and PDB into a 2u/1u inverter |
| EARLY, EARLYB | output | high while PD is high and PDB low, and its complement |
| LATE, LATEB | output | PD delayed on its falling edge, and its complement |

## Circuit

A NAND of PD and the inverted PDB decides power-down, so that only PD high with PDB low asserts it, and a level shifter that has not decided yet, with both outputs alike, leaves the chain awake. Its output drives the EARLY driver directly and the EARLYB driver through one inverter. The same output drives the delay stage, an inverter whose pull-down runs through a 0.95 MOhm rppd (w=0.5u, l=1850u) and whose output node carries a 3.3 pF cmim (47u by 47u) to AVSS. While PD is high, a 10u PMOS holds the delay node at AVDD and the NMOS switch in series with the resistor is off, so no current flows. When PD falls, the node falls with a time constant near 3.2 us, and a Schmitt trigger turns LATE off once the node passes its falling threshold. LATE's driver takes the Schmitt trigger's output, and LATEB's driver takes it through one small inverter. Each late driver reaches its pin through a 100 kOhm rppd with a 1 pF cmim on the pin, which slows both edges to about 300 ns.

The delay is RC ln(AVDD/V_T-). A slow sweep of the delay node puts the falling threshold V_T- near 0.32 AVDD and the rising one near 0.6 AVDD at tt and at the corners, so the delay does not follow AVDD and moves mainly with the rppd and cmim corners of ±10% each. The capacitor goes to AVSS and the switch is on while PD is low, so at power-up the node stays at AVSS and LATE never leaves it. A PD pulse of 50 ns already charges the node fully, and the full delay follows it.

## Results

The table gives the bench's figures at tt (27 C, 3.3 V, DVDD 1.2 V), with ss transistors at -20 C, 3.0 V and DVDD 1.08 V, and with ff transistors at 85 C and DVDD 1.32 V. Each column after tt names the transistor section, then the res, cap and hbt sections, and for ff the supply. The output loads are cmim, so they follow the cap section. The deck sets reltol=1e-4 itself, and one run takes about 12 s. The tt, slow_cold and both fast_hot columns come from `signoff sim signoff/olidec.toml power_control_block` at those corners (the last with `--at vdd=3.0`), and the two columns with crossed passives from hand runs of an edited copy, as doc/notes/crossings.md describes.

| Figure | Target | tt | ss, wcs | ss, bcs | ff, bcs, 3.6 V | ff, wcs, 3.6 V | ff, bcs, 3.0 V |
|---|---|---|---|---|---|---|---|
| early_delay_ns | at most 20 | 4.37 | 5.26 | 4.74 | 3.91 | 4.28 | 4.74 |
| late_rise_ns | at most 300 | 119 | 144 | 99.4 | 98.4 | 143 | 101 |
| late_delay_us | 2 to 8, near 3 to 4 at tt | 3.86 | 4.58 | 3.10 | 3.21 | 4.75 | 3.18 |
| early_skew_ns | at most 5 | 0.45 | 0.75 | 0.61 | 0.27 | 0.32 | 0.43 |
| late_skew_ns | at most 50 | 1.55 | 2.53 | 2.11 | 1.02 | 1.18 | 1.12 |
| edge_ns | at most 50 | 4.31 | 5.80 | 4.75 | 3.37 | 4.12 | 4.00 |
| late_edge_min_ns, late_edge_max_ns | 100 to 1000 | 346, 350 | 415, 421 | 279, 285 | 285, 287 | 423, 425 | 285, 288 |
| crowbar_ua | at most 20 | 8.43 | 6.75 | 6.75 | 9.78 | 9.77 | 6.27 |
| static_avdd_na | at most 10 at tt, 100 at fast_hot | 0.945 | 4.30 | 0.163 | 0.739 | 5.87 | 0.554 |
| extra_edges | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| powerup_early_v, mV | at most 200 | 1.25 | 1.35 | 1.10 | 1.19 | 1.45 | 0.99 |
| powerup_late_release_us | at most 12 | 2.66 | 2.70 | 2.63 | 2.63 | 2.70 | 2.64 |
| failed_measures | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

LATE stays at AVSS through the whole power-up ramp, so powerup_late_release_us is the moment when LATEB, following AVDD through its filter, passes half of vdd. The static current is taken 1.5 us after the start, when the late filters' capacitors have nearly charged, and its larger figures in the wcs columns are the end of that charge.

## Using the block

EARLY and EARLYB each take up to 2 pF, with edges under 25 ns at ss transistors and wcs passives. LATE and LATEB come through a 100 kOhm rppd and a 1 pF cmim, so their edges run over about 300 ns with 0.5 pF of load, and more load slows them further. The delay counts from PD at the block's input, and the level shifter adds its own few nanoseconds before it.

The power-up figures hold with DVDD present and PD low while AVDD ramps. If DVDD comes up after AVDD, the level shifter's latch decides PD until DVDD arrives, and LATE then falls one delay after PD falls.

## Failures

### Crowbar current of the first Schmitt trigger

The first Schmitt trigger used 1u/1u devices throughout. The delay node passes its threshold at about 0.3 V/us, and during that passage the trigger's stacks drew 32.8 uA from AVDD at tt and 39.1 uA with ff transistors at 3.6 V, against the bench's 20 uA.

The fix makes all six devices 0.5u/2u, a quarter of the former W/L. The stacks and the feedback devices shrank together, so the thresholds stayed and the delay moved by at most 1.5%. The weaker trigger output drives the late drivers more slowly, which added about 2 ns to the late rise.

### A nanosecond LATE edge stalled the power-down bench

With LATE driven straight from its inverters, the whole chain's power-down bench stopped with a timestep too small in the quad's pair exactly as LATE began to fall, at tt with the default step, a tighter tolerance and a fifth of the step alike. Until the chord source wakes, the pair's collectors and tail float at almost no current, and the edge reached them through the gate capacitance of the switches on LATE. LATE and LATEB now pass through an RC filter, and the same bench runs through at every corner. The bench's crowbar window ends when the Schmitt trigger's output has risen by a tenth of AVDD, since the late drivers now switch well before LATE crosses half of AVDD.

### The chain's operating point failed at fast_hot

With EARLY and LATE made from PD and PDB by separate inverters, the whole chain's operating point at fast_hot, which ngspice reaches only by stepping its sources up from zero, no longer completed. The stability and supply rejection benches stopped on their time limits in the sign-off run, while the same deck with ideal PD lines stepped through in under a minute. While the sources are low, the PD level shifter has not decided, and the chain powered down and up again along the way. With the NAND decision the same operating point steps through (`signoff sim signoff/olidec.toml psrr stab --corner fast_hot`).

### Ripple on AVDD

A plain inverter in place of the Schmitt trigger would switch more than once while the node falls slowly. With the two feedback devices taken out and a 0.7 MHz ripple of ±0.6 V on AVDD, LATE and LATEB made four extra crossings at tt. The Schmitt trigger made none under the same ripple, and none with ±0.3 V at 1.3 MHz.

### Crossing count rounding

The bench counts each output's crossings as the mean of its change vector times the vector's length. With ff transistors and wcs passives the count first printed -8.9e-16 instead of 0. The bench now rounds each output's count to a whole number.
