# Olidec

Olidec is an A-law decoding DAC hard macro for the receive path of a voice-band PCM codec on IHP SG13G2. It takes an 8-bit A-law word and gives a fully differential output of 1.0 V peak full scale, from a 3.0 to 3.6 V analog supply that it shares with the codec's DSP. Gain, offset and the multiplier's area ratio are trimmed once at test through two 5-bit pins and one 6-bit pin. With its static pin LAW high it decodes ITU-T G.711 mu-law with the same trim, and its static pin PD powers the analog chain down to a few nanoamperes.

The decoder multiplies two currents. A step DAC sets the position inside a chord as a modulation index x = n/64, a chord source sets the chord's weight as a binary-weighted tail current k u, and a Gilbert gain cell of npn13G2 devices forms their product k u x. One 6-bit step DAC therefore serves every chord, and the companding law lives in current ratios rather than in a large resistor array. A ratio trim between the step DAC and the quad's diodes cancels the quad's area mismatch. A commutator applies the sign and a two-stage fully differential I/V converter makes the voltage. For mu-law the chord source adds a half-unit tail for chord 0 and subtracts 16.5 units ahead of the commutator (doc/notes/mulaw.md). Power-down cuts every mirror at its gate in two steps, so that on waking the step DAC is up before the quad's cascodes and the chord current (doc/notes/power_down.md). A real-number SystemVerilog model (model/olidec_model.sv, doc/notes/model.md) serves the codec's simulations, and doc/datasheet.md is the macro's datasheet.

```
 PCM[7:0] ─► olidec_reg ─► level shifters ─┬─► step DAC ─► ratio trim ──(64±n) h──► Gilbert quad ─► commutator ─► I/V converter ─► OUTP/OUTN
 CLK LOAD     (A-law or                    │                          ▲   │ return     ▲ sign        ▲ offset trim
 RST_N LAW     mu-law                      └─► chord source ── k u ───┘   └────────────┘             │ R_f = 15.625 kOhm
               decode)                         ▲ gain trim   └─ mu-law subtraction ─┘                VOCM
 IREF ───────────────────────────────────────► chord source ─► bias ─► step DAC, quad cascodes, I/V converter
 PD ─► level shifter ─► power control ─► EARLY and LATE cuts in every block
```

## Results

Every figure below comes from the clean-clone run of `.ci/run` (`make test`) of version ca748ef with an empty HOME, which took 24.0 minutes of wall time and 142.6 CPU-minutes (141.4 user and 1.1 system) on 8 cores and ended SIGNOFF PASS for both configurations. The clean-clone run of version 9efb53b, which adds only the supply rejection bench's optional trim codes, gave the same figures in 20.6 minutes and 123.3 CPU-minutes. Every transistor row simulates the schematic chain with the redrawn core extracted inside it. The column "schematic core" gives the worst figure of the clean-clone run of version e65b2d5, the last before the core was drawn, where the same benches simulated the core's schematic. Where a row judges three corners, you see the typical figure and the worst one. The trim bench also runs 20 mismatch samples at tt, with fixed seeds. doc/datasheet.md gives the full table with the corner or sample of each worst figure, and the datasheet's curves.

| Row | Limit | Schematic core, worst | Extracted core, tt | Extracted core, worst |
|---|---|---|---|---|
| function_tt, function | 0 words off | 0 | 0 | 0 |
| hbt_vce, over a supply ramp of 10 us and the short sequence | at most 1.2 V | 0.915 V | 0.883 V | 0.924 V |
| endpoint_error | at most 1.0 of the limit | 0.402 | 0.161 | 0.227 |
| dnl | at most 0.5 step | 0.113 | 0.094 | 0.147 |
| dnl_hold_1us (own) | at most 0.15 step | | 0.094 | 0.147 |
| offset | at most 1 mV | 0.63 mV | | 0.48 mV |
| endpoint_error_1pct (stretch) | yield at least 0.95 | 1.0 | | 1.0 |
| psrr_3k4_pos, psrr_3k4_neg | at least 46 dB | 47.8 dB | 70.4 dB | 66.8 dB |
| psrr_1m_pos, psrr_1m_neg | at least 30 dB | 52.5 dB | 39.0 dB | 38.2 dB |
| psrr_3k4_goal (stretch, three levels) | at least 52 dB | | 64.7 dB | 61.0 dB |
| psrr_1m_goal (stretch, three levels) | at least 40 dB | | 34.8 dB | 33.9 dB, missed |
| supply_noise (own) | at most 0.25 of the limit | | 0.015 | 0.046 |
| settle_fall, settle_rise | at most 5 us | 1.12 us | 0.93 us | 1.12 us |
| power | at most 4 mW | 2.82 mW | 2.85 mW | |
| stability_dm | at least 60 deg | 83.9 deg | 86.4 deg | 81.2 deg |
| stability_cm | at least 45 deg | 71.2 deg | 75.7 deg | 70.7 deg |
| model_agreement | at most 0.5% FS | | 0.122% FS | 0.131% FS |
| model_sndr (stretch, model) | at most 0.5 dB | | 0.004 dB | |
| logic_bench, logic_reset | 0 | | 0, 0 | |
| flow_route | 0 violations | | 0 | |
| flow setup slack, slow and fast | at least 0 ns | | | 363.6 ns |
| flow hold slack, slow and fast | at least 0 ns | | | 0.176 ns |
| startup (own) | at most 5 mV | 0.0 mV | 0.0 mV | 0.0 mV |
| tail_headroom (own) | at least 0.45 V | 0.495 V | 0.494 V | 0.494 V |
| tail_peak (own) | at most 0.9 V | 0.727 V | 0.699 V | 0.715 V |
| hbt_vbe_min (own) | at least 0 V | 0.265 V | 0.403 V | 0.282 V |
| collector_recovery (own, slow_cold) | at most 0.05 mV | | | 0.025 mV |
| transimpedance (own) | at most 0.1% | 0.0014% | 0.0011% | 0.0014% |
| endpoint_error_mismatch (own) | at most 1.0 of the limit in 20 samples | 0.696 | | 0.545 |
| mulaw_function (own) | 0 words off | | 0 | 0 |
| mulaw_endpoint_error (own) | at most 1.0 of the limit | | 0.161 | 0.227 |
| mulaw_dnl (own) | at most 0.5 step | | 0.096 | 0.154 |
| mulaw_zero_gap (own) | at most 0.5 step | | 0.028 | 0.069 |
| pd_current, pd_current_hot (own) | at most 1 uA, 10 uA at fast_hot | | 2.2 nA | 24.3 nA |
| wake_time (own) | at most 20 us | | 14.7 us | 16.8 us |
| pd_stress_vce (own) | at most 1.2 V | | 0.909 V | 0.912 V |
| pd_stress_vbe (own) | at least 0 V | | 0.133 V | 0.0013 V |
| core_transfer (own, core alone) | at most 0.5% | | 0.175% | 0.202% |
| latch_up_ties, wide_line_space (own, core GDS) | 0 | | 0, 0 | |

The drawn core (doc/notes/layout.md) passes the kit's DRC with no error and matches its schematic in LVS, and it covers 139,788 um². The stability rows take the least margin of four states inside the whole chain (chord 0 step 0 and chord 7 step 15, both signs). The startup figure is the difference of two averages of the output, 20 us after AVDD reaches 90% and at 60 us, and it prints as zero because the two agree to ngspice's last digit. The supply rejection rows judge half scale, and the two goal rows the least of code zero, half scale and full scale in both signs. At 1 MHz full scale is the weakest level, and the goal there stands open in signoff/pending. The redraw of the core's collectors and supply couplings closed rows R26 and R27 of doc/design_review.rst, and pd_stress_vbe keeps only 1.3 mV at fast_hot (doc/notes/power_down.md). doc/notes/run_time.md gives each bench's time in the run.

## Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| AVDD, AVSS | supply | 3.0 to 3.6 V | analog supply, rising from 0 V to its level in no less than 10 us, because a faster ramp can put more than 1.2 V from collector to emitter on the quad's HBTs while their emitter node charges |
| DVDD | supply | 1.2 V ±10% | logic supply of the register and the level-shifter inputs |
| CLK, RST_N, LOAD | input | DVDD logic | register clock, asynchronous reset (to +1 unit, A-law word 0xD5 or mu-law word 0xFE), load strobe |
| PCM[7:0] | input | DVDD logic | A-law or mu-law word as transmitted, taken on the rising CLK edge while LOAD is high |
| LAW | input | DVDD logic, static | 0 for A-law, 1 for mu-law, taken with the word |
| PD | input | DVDD logic, static | power-down while high, not registered |
| GT[4:0], OT[4:0] | input | DVDD logic, static | gain trim (1 + 0.008 GT) and offset trim (OT mV), two's complement |
| RT[5:0] | input | DVDD logic, static | ratio trim, two's complement: RT/192 of D1's current (RT >= 0) or -RT/192 of D2's (RT < 0) goes to the quad's emitter node |
| IREF | input | 10 uA into the pin | reference, a bandgap voltage across an rppd, from a source of at least 1 GOhm to AVDD |
| VOCM | input | 1.65 V | output common-mode reference |
| OUTP, OUTN | output | VOCM ± 0.5 V | differential output, for a load of 2 pF per pin |

The analog top `olidec_dac` (spice/olidec_dac.spice) takes PD and the register's decoded lines (SIGN, KH, K1 to K64, SUB, Q0 to Q3, LEAD, HALF, GT0 to GT4, OT0 to OT4, RTP0 to RTP4, RTN0 to RTN5). The register is rtl/olidec_reg.sv. It passes RT on as RTP = RT for RT >= 0 and RTN = -RT for RT < 0. KH selects mu-law chord 0's half-unit tail and SUB the mu-law subtraction (doc/notes/logic.md).

## Trim

Run the trim at 27 C and 3.3 V with all three trim codes at zero. Read the output at six words: chord 0 step 0, chord 7 step 0 and chord 7 step 15 in both signs (words 0xD5, 0x55, 0xA5, 0x25, 0xAA and 0x2A). Then call the procedures of scripts/trim.tcl with the readings as word and volts pairs.

| Step | Procedure | What it does |
|---|---|---|
| 1 | `trim::ratio_solve` | solves the quad's ratio error from the quotient of chord 7's first and last steps, each taken as the difference of the two signs, so gain and offset cancel, and returns RT with the error |
| 2 | `trim::ratio_correct` | moves the four readings of chord 0 step 0 and chord 7 step 15 by the computed effect of that RT |
| 3 | `trim::solve` | fits the corrected readings to a gain and an offset by least squares and returns GT and OT |

Each procedure stops with an error instead of returning a code when a reading is missing, read twice or not a number, when a difference of the two signs or the gain is not positive (output leads or polarities swapped), when a code falls outside its range (-32 to +31 for RT, -16 to +15 for GT and OT), or when a reading lies more than 2 mV off the gain and offset fit. Set the three codes and keep them over supply and temperature, in either law. The trim is solved in A-law, and mu-law needs no reading of its own.

## Building and testing

You need the tools of this machine's image: ngspice 45 with its XSPICE code models and ivlng, Icarus Verilog, tclsh 8.6, Magic, KLayout with its Python module under PYTHON_EXE, the IHP SG13G2 kit under PDK_ROOT, and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every item that failed stands in signoff/pending.

| Command | What it does |
|---|---|
| `make` | draws and extracts the core, then simulates the chain's short sequences of 16 A-law and 16 mu-law words through the register at the typical corner, in a few minutes, and prints each word's level against its companded ideal |
| `make layout` | draws the core with Magic into build/layout/olidec_core.gds |
| `make model` | compiles the register and the real-number model with their driver in Icarus |
| `make extracted` | extracts the drawn core and merges its parallel units into build/extracted/olidec_core_merged.spice, the netlist that every bench simulates, and fails unless the quad's 64 npn13G2 stand separately |
| `make level_sweep` | sweeps the model from +3 to -55 dBm0 with the last sign-off run's parameters and writes gain tracking and S/D against their limits to doc/notes/level_sweep.md, in about 17 minutes |
| `make datasheet` | draws the datasheet's plots from the last whole sign-off run |
| `make unit` | runs the Tcl unit tests of the A-law and mu-law levels, the measurements, the three trim solvers, the bench helpers, the register, a stopped bench, the extraction's merge, the own layout rule check, the model, its parameter fits, the SNDR measure and the logic and flow readers; a failing case listed in tests/known_misses.txt prints and does not fail |
| `make test` | runs the unit tests, then `signoff run -j N` on every configuration in signoff/, with N the machine's core count: olidec.toml for the macro's rows and olidec_core.toml for the drawn core's DRC, LVS and own rows |

`.ci/run` installs what the project uses and calls `make test`.

## Files

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file, and the levels olidec_core and olidec_dac |
| layout/ | the Magic script of the core and its blocks, the EXTBlock marker and the own rule check of LU.b and the wide-line spaces |
| rtl/ | the input register |
| model/ | the real-number model of the macro and its driver |
| tb/ | the register's unit bench, the self-checking logic bench and the reset test |
| flow/ | the stock OpenROAD flow's configuration, constraints and driver for the register |
| bench/ | ngspice decks and Tcl benches, and bench/blocks/ for the block benches |
| scripts/ | A-law and mu-law levels, endpoint and DNL measurement of either law, trim procedure, the model's runs and parameter fits, the SNDR measure, the extraction's merge of parallel units, the layout picture |
| signoff/ | configuration, the copied limits file, the open items |
| tests/ | unit tests, cases/ with their own inputs, and faults/ with the planted faults |
| doc/ | the datasheet, the design review table, the plots, and design notes in doc/notes/ (each block's failures, the drawn core, mu-law, power-down, the model, the logic and its flow, the crossings, the sign-off run time) |
