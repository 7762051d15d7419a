# Block crossings

Each block of Olidec has a deck of its own in bench/blocks/, run as a bench of signoff/olidec.toml. A deck drives one block from bench sources and states its figures and their targets at its head. Where the macro takes a block's currents from IREF, the bench makes them as copies of a reference built like IREF, a bandgap voltage across an rppd, so that they follow 1/R as in the macro. The commutator bench keeps fixed full-scale currents, since it holds no resistor. The configuration's corners pair slow transistors with high-resistance passives, cold and 3.0 V, and fast transistors with low-resistance passives, hot and 3.6 V. The four runs below cross the specification's ranges of 3.0 to 3.6 V and -20 to 85 C in the ways that those corners leave out. Every figure in this note comes from the schematic.

## Runs

| Run | Transistors | res, cap, hbt | AVDD | DVDD | Temperature | Command |
|---|---|---|---|---|---|---|
| slow and cold | ss | wcs | 3.0 V | 1.08 V | -20 C | `signoff sim signoff/olidec.toml BENCH --corner slow_cold` |
| fast and hot at 3.0 V | ff | bcs | 3.0 V | 1.32 V | 85 C | `signoff sim signoff/olidec.toml BENCH --corner fast_hot --at vdd=3.0` |
| ss, bcs passives | ss | bcs | 3.0 V | 1.08 V | -20 C | `ngspice -b DECK` on an edited copy |
| ff, wcs passives | ff | wcs | 3.6 V | 1.32 V | 85 C | `ngspice -b DECK` on an edited copy |

| Block | BENCH | DECK |
|---|---|---|
| bias | bias_block | bench/blocks/bias_tb.sp |
| chord source | chord_source_block | bench/blocks/chord_source_tb.sp |
| commutator | commutator_block | bench/blocks/commutator_tb.sp |
| I/V converter | iv_settle_block | bench/blocks/iv_settle_tb.sp |
| level shifter | level_shifter_block | bench/blocks/level_shifter_tb.sp |
| Gilbert quad | quad_block | bench/blocks/quad_tb.sp |
| power control | power_control_block | bench/blocks/power_control_tb.sp |
| step DAC | step_dac_block | bench/blocks/step_dac_tb.sp |

For the last two runs you copy the deck, set its four .lib lines to the sections of the table (mos_ss or mos_ff, res_, cap_ and hbt_ with bcs or wcs), set its .param line to the table's vdd and dvdd, add a .temp line and point its .include lines at the project's files. You run the copy in a folder that holds a copy of the kit's .spiceinit, with PDK_ROOT=/opt/pdk and PDK=ihp-sg13g2. Those runs take ngspice's reltol of 1e-3 where the deck sets none, and the signoff runs take the configuration's 5e-4.

The commutator bench holds no resistor, capacitor or HBT, so its two passive runs repeat the figures of the slow_cold and fast_hot corners. The bias bench takes its supply sensitivity from 3.0 to 3.6 V and its output resistance at 3.0 V at any corner.

## Results

A figure in bold misses its target.

### Bias

| Figure | Target | slow and cold | fast and hot at 3.0 V | ss, bcs passives | ff, wcs passives |
|---|---|---|---|---|---|
| largest copy error against IBIN, % | at most 2 | 0.192 | 0.25 | 0.188 | 0.501 |
| largest supply sensitivity (ISTEP), %/V | at most 0.5 | 0.281 | 0.375 | 0.26 | 0.415 |
| smallest output resistance (IQUAD, high end), MOhm | at least 100 | 841 | 243 | 466 | 402 |

### Chord source

| Figure | Target | slow and cold | fast and hot at 3.0 V | ss, bcs passives | ff, wcs passives |
|---|---|---|---|---|---|
| switch rail, V | 1.3 to 1.65 | 1.56 | 1.4 | 1.57 | 1.39 |
| unit against IREF/10, % | within 3 | 0.319 | 0.4 | 0.298 | 0.659 |
| largest ratio error, % | within 0.5 | 9.3e-5 | 6.7e-5 | 1.1e-4 | 6.0e-5 |
| largest return error, % | within 1 | 0.00808 | 0.0102 | 0.00844 | 0.0139 |
| k = 64 tail drop from 0.5 to 0.45 V, % | within 0.1 | -0.00229 | -0.00364 | -0.00246 | -0.00312 |
| k = 64 mirror VDS above VDSAT, V | at least 0.05 | 0.0958 | 0.076 | 0.0953 | 0.0767 |
| k = 64 cascode VDS above VDSAT, V | at least 0.05 | 0.101 | **0.0429** | 0.0897 | 0.0541 |
| idle steer node above the 0.5 V tail, V | at most 0.15 | **0.198** | **0.214** | **0.196** | **0.232** |
| largest gain trim error, % | within 0.2 | 0.152 | 0.0722 | 0.168 | 0.0407 |

The chord source's mu-law branches and power-down switches came later, and the four runs were repeated for their figures on the block as it stands.

| Figure | Target | slow and cold | fast and hot at 3.0 V | ss, bcs passives | ff, wcs passives |
|---|---|---|---|---|---|
| half unit against half the unit, % | within 0.5 | -3.6e-5 | -2.7e-6 | -4.4e-5 | 6.3e-6 |
| subtraction against 33/64 of the half unit, % | within 1.5 | 0.011 | -0.254 | 0.160 | -0.347 |
| return less tail against the subtraction, % | within 1 | 0.0152 | 0.0156 | 0.0159 | 0.0260 |
| AVDD current in power-down, nA | at most 100 | 2.1e-4 | 2.29 | 2.1e-4 | 3.50 |
| tail switch in power-down, kOhm | at most 20 | 1.83 | 2.11 | 1.83 | 1.81 |

The bias block's power-down current, with its pin loads, is 3.0 nA in both slow runs, 4.57 nA fast and hot at 3.0 V and 7.14 nA with ff transistors and wcs passives, against 100 nA.

The first chord source runs came before its reference mirror and gain trim cells grew from 2 um to 6 um long. Run again with the longer cells, slow and cold gives 0.308% for the unit and 0.149% for the largest gain trim error, and fast and hot at 3.0 V gives 0.418% and 0.107%. The other figures of the table moved by less than 1 mV or 0.001%.

### Commutator

| Figure | Target | slow and cold | fast and hot at 3.0 V | ss, bcs passives | ff, wcs passives |
|---|---|---|---|---|---|
| largest on-resistance, Ohm | at most 2000 | 1365 | 1228 | 1365 | 1228 |
| time with all switches off, ns | 0 | 0 | 0 | 0 | 0 |
| shorter overlap, ns | above 0 | 1.68 | 1.73 | 1.68 | 1.2 |
| drain excursion, mV | at most 100 | 31.8 | 28.3 | 31.8 | 32.3 |

### I/V converter

| Figure | Target | slow and cold | fast and hot at 3.0 V | ss, bcs passives | ff, wcs passives |
|---|---|---|---|---|---|
| longest settling to 5 mV, us | at most 2.5 | 1.12 | 0.765 | 0.752 | 1.14 |
| summing node excursion, mV | at most 100 | 94.6 | **102** | **103** | 90.1 |
| settled output at +63 uA, V | 0.984 within 5% | 0.984 | 0.984 | 0.985 | 0.984 |

The converter's power-down switches came later, and a repeat of its four runs on the converter as it stands moved no figure of this table by more than 0.4 mV or 0.01 us.

### Level shifter

The chord source's rail stays inside 1.3 to 1.65 V in these runs, so the two shifters on a rail bound it.

| Figure | Target | slow and cold | fast and hot at 3.0 V | ss, bcs passives | ff, wcs passives |
|---|---|---|---|---|---|
| longest delay from AVDD, ns | at most 20 | 4.04 | 3.35 | 4 | 2.88 |
| longest delay from a 1.3 V rail, ns | at most 20 | 18.3 | 13.7 | 18.2 | 13.8 |
| longest delay from a 1.65 V rail, ns | at most 20 | 9.86 | 8.8 | 9.8 | 8.86 |
| largest static current, nA | at most 100 | 1.7e-5 | 0.268 | 3.1e-5 | 0.353 |

### Gilbert quad

| Figure | Target | slow and cold | fast and hot at 3.0 V | ss, bcs passives | ff, wcs passives |
|---|---|---|---|---|---|
| largest x error, % | within 0.5 | 0.202 | 0.141 | 0.164 | 0.372 |
| tail at chord 7 step 15, V | at least 0.45 | 0.498 | 0.498 | 0.499 | 0.496 |
| smallest collector cascode VDS, V | at least 0.2 | 0.226 | **0.175** | **0.167** | 0.245 |
| smallest collector cascode VDS above VDSAT, V | at least 0.05 | 0.136 | **0.0498** | 0.0774 | 0.119 |
| smallest return VDS above VDSAT, V | at least 0.1 | 0.325 | 0.161 | 0.304 | 0.183 |
| largest VCE, points and ramp, V | at most 1.2 | 0.846 | 0.847 | 0.893 | 0.809 |
| largest VBC, points and late ramp, V | at most 0.3 | 0.163 | 0.0271 | 0.155 | 0.0475 |

### Power control

doc/notes/power_control.md gives this block's figures at tt, at the corners and at the crossings of this note, with every target met. Its delay from PD falling to LATE falling runs from 3.02 us (ss, bcs passives) to 4.62 us (ff, wcs passives).

### Step DAC

| Figure | Target | slow and cold | fast and hot at 3.0 V | ss, bcs passives | ff, wcs passives |
|---|---|---|---|---|---|
| largest x error | at most 0.002 | 9.7e-7 | 1.1e-6 | 1.2e-6 | 2.6e-6 |
| largest x error of the level, % | at most 0.5 | 0.00617 | 0.00732 | 0.00763 | 0.0126 |
| largest DNL of x, steps | at most 0.05 | 3.0e-6 | 6.5e-6 | 3.6e-6 | 1.2e-5 |
| smallest VDS above VDSAT, V | at least 0.05 | 0.146 | 0.125 | 0.142 | 0.129 |

## Misses

No block stops working in any run. Every operating point reached its intended state and every measure found its value. Figures miss their targets in four places, and no circuit was changed for them.

### Idle steer node of the chord source
In every run an idle branch's steer node sits further above a 0.5 V tail than the 0.15 V that the chord source's design note gives. At tt (`signoff sim signoff/olidec.toml chord_source_block --corner tt`) it sits 0.214 V above it, and the rail's replica stack sets its own steer level at 0.664 V, already 0.164 V above the tail. The idle node sits another 50 mV higher, because the dump switch works with AVDD on its drain while the replica's switch is diode-connected, so the dump switch needs less VGS for the same 1 uA/um. Selecting a branch therefore shares a larger step of its steer node with the tail than the note assumes.

### Cascode of the k = 64 branch
At fast and hot at 3.0 V the k = 64 cascode keeps less than 0.05 V above VDSAT with the tail at 0.45 V, and at 3.6 V it keeps 0.0426 V (`signoff sim signoff/olidec.toml chord_source_block --corner fast_hot`). IREF follows 1/R, so the low-resistance passives raise the unit to 1.103 uA and the branch to about 71 uA, which raises the cascode's VDSAT while the tail holds its drain. The branch still holds its current within 0.004% from 0.5 V down to 0.45 V.

### Collector cascodes of the quad
At fast and hot at 3.0 V and with ss transistors and bcs passives, the smallest collector cascode VDS falls below the 0.2 V that the quad's design note gives at every corner, and at fast and hot at 3.0 V the same cascode sits at the edge of its 0.05 V margin above VDSAT. `signoff sim signoff/olidec.toml quad_block --corner fast_hot` gives the same two figures at 3.6 V. The smallest VDS belongs to the side that carries the least current, whose cascode has the least VGS and so lifts its collector highest. The cascode gate replica carries the bias current, which follows 1/R, so the bcs passives raise it to about 11 uA (i_quad_ua of bias_block in the same runs) and lift the gate. With the wcs passives the figure stays above 0.2 V.

### Summing nodes of the I/V converter
At each full-scale reversal a summing node moves more than 100 mV at fast and hot at 3.0 V and with ss transistors and bcs passives, and 99.8 mV at fast and hot at 3.6 V (`signoff sim signoff/olidec.toml iv_settle_block --corner fast_hot`). The bcs passives raise the reference and so the 63 uA step by 10 to 12% (unit_ua of chord_source_block in the same runs), and R_f falls with them, so the settled output stays put. The larger step lands on the summing nodes in the tens of nanoseconds before the loop takes it over. Through the commutator the move reaches the quad's cascode drains, whose VDS the quad's table gives, so the chain's settle bench, which prints drain_excursion_v and vbc_max_v, decides whether it matters in the macro.
