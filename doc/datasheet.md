# Olidec datasheet

Olidec is an A-law decoding DAC hard macro for the receive path of a voice-band PCM codec on IHP SG13G2. You give it an 8-bit A-law word as transmitted, and it gives a fully differential voltage of 1.0 V peak full scale on OUTP and OUTN. It runs from a 3.0 to 3.6 V analog supply that it can share with your DSP, and you trim its gain, offset and the multiplier's area ratio once at test through three static trim buses. With LAW high it decodes ITU-T G.711 mu-law words instead, with the same trim, and with PD high it powers its analog chain down.

The decoder multiplies two currents. A 6-bit step DAC sets the position inside a chord as a modulation index x = n/64, a chord source sets the chord's weight as a binary-weighted tail current k u, and a Gilbert gain cell of npn13G2 devices forms their product k u x. The companding law therefore lives in current ratios. A ratio trim between the step DAC and the quad's diodes cancels the quad's area mismatch, a commutator applies the sign, and a two-stage fully differential I/V converter with R_f = 15.625 kOhm makes the voltage.

## Block diagram

```
 PCM[7:0] ─► olidec_reg ─► level shifters ─┬─► step DAC ─► ratio trim ──(64±n) h──► Gilbert quad ─► commutator ─► I/V converter ─► OUTP/OUTN
 CLK LOAD     (A-law or                    │                          ▲   │ return     ▲ sign        ▲ offset trim
 RST_N LAW     mu-law                      └─► chord source ── k u ───┘   └────────────┘             │ R_f = 15.625 kOhm
               decode)                         ▲ gain trim   └─ mu-law subtraction ─┘                VOCM
 IREF ───────────────────────────────────────► chord source ─► bias ─► step DAC, quad cascodes, I/V converter
 PD ─► level shifter ─► power control ─► EARLY and LATE cuts in every block
```

The step DAC, the ratio trim, the quad with its cascodes and return, and the commutator form the drawn core below. The register, the level shifters, the chord source, the bias, the power control and the I/V converter stand beside it.

![Core layout](olidec_core_layout.png)

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| AVDD, AVSS | supply | 3.0 to 3.6 V | analog supply |
| DVDD | supply | 1.2 V ±10% | logic supply of the register and the level-shifter inputs |
| CLK | input | DVDD logic | register clock |
| RST_N | input | DVDD logic | asynchronous reset, to +1 unit (A-law word 0xD5, mu-law word 0xFE) |
| LOAD | input | DVDD logic | load strobe |
| PCM[7:0] | input | DVDD logic | A-law or mu-law word as transmitted, taken on the rising CLK edge while LOAD is high |
| LAW | input | DVDD logic, static | 0 for A-law, 1 for mu-law, taken with the word |
| PD | input | DVDD logic, static | power-down while high, acting at once and not through the register |
| GT[4:0] | input | DVDD logic, static | gain trim, two's complement, gain 1 + 0.008 GT |
| OT[4:0] | input | DVDD logic, static | offset trim, two's complement, OT mV |
| RT[5:0] | input | DVDD logic, static | ratio trim, two's complement, RT/192 of D1's current (RT >= 0) or -RT/192 of D2's (RT < 0) into the quad's emitter node |
| IREF | input | 10 uA into the pin | reference current |
| VOCM | input | 1.65 V | output common-mode reference |
| OUTP, OUTN | output | VOCM ± 0.5 V | differential output |

## Operating conditions

The sign-off judges the macro at the three corners of the specification, whose extremes bound the conditions below.

| Condition | slow_cold | tt | fast_hot |
|---|---|---|---|
| AVDD | 3.0 V | 3.3 V | 3.6 V |
| DVDD | 1.08 V | 1.2 V | 1.32 V |
| Temperature | -20 C | 27 C | 85 C |
| MOS devices | ss | tt | ff |
| Resistors, capacitors and HBTs | wcs | typical | bcs |

AVDD must rise from 0 V to its level in no less than 10 us, the ramp of the bench behind the hbt_vce row. At power-up nothing holds the quad's cascode gate line back while the quad's emitter node and tail charge, so a faster ramp can put more than 1.2 V from collector to emitter on the quad's HBTs.

Give IREF from a bandgap voltage across an rppd, copied to the pin from a source of at least 1 GOhm to AVDD. A lower source impedance lets AVDD ripple move the reference and so the gain. The benches load each output pin with 2 pF, the load that the macro is designed for, and they clock the register at 2.048 MHz, the flow's constraint for the register.

## Output levels

The register undoes the even-bit inversion of the line (an exclusive or with 0x55) and splits the word into a sign bit, a 3-bit chord c and a 4-bit step s. The differential output OUTP - OUTN is the word's level in units of 1/4096 V.

| Chord | Level in units |
|---|---|
| 0 | 2s + 1 |
| 1 to 7 | (2s + 33) 2^(c-1) |

The level is positive when the decoded sign bit is 1. The smallest levels are ±1 unit (words 0xD5 and 0x55), and full scale is ±4032 units (words 0xAA and 0x2A). A new word settles within the settle rows' time after the CLK edge that takes it.

With LAW high the register takes the word as mu-law. The sign is PCM[7] (1 is positive), and the other seven bits are inverted before they split into the chord c and the step s. Mu-law uses the same unit of 1/4096 V, so its levels are half of the decoder outputs of G.711.

| Chord | Mu-law level in units |
|---|---|
| 0 | s |
| 1 to 7 | (2s + 33) 2^(c-1) - 16.5 |

Words 0xFF and 0x7F both give zero, and full scale is ±4015.5 units (words 0x80 and 0x00). LAW is taken with each word, so you can change the law between words.

## Trim

Run the trim at 27 C and 3.3 V with all three trim codes at zero. Read the differential output at six words, chord 0 step 0, chord 7 step 0 and chord 7 step 15 in both signs.

| Word | Chord | Step | Sign | Ideal level |
|---|---|---|---|---|
| 0xD5 | 0 | 0 | + | 0.244 mV |
| 0x55 | 0 | 0 | - | -0.244 mV |
| 0xA5 | 7 | 0 | + | 515.6 mV |
| 0x25 | 7 | 0 | - | -515.6 mV |
| 0xAA | 7 | 15 | + | 984.4 mV |
| 0x2A | 7 | 15 | - | -984.4 mV |

Then call the procedures of scripts/trim.tcl in this order, with the readings as word and volts pairs.

| Step | Procedure | What it does |
|---|---|---|
| 1 | `trim::ratio_solve` | solves the quad's ratio error from the quotient of chord 7's first and last steps, each taken as the difference of the two signs so that gain and offset cancel, and returns RT with the error |
| 2 | `trim::ratio_correct` | moves the four readings of chord 0 step 0 and chord 7 step 15 by the computed effect of that RT |
| 3 | `trim::solve` | fits the corrected readings to a gain and an offset by least squares and returns GT and OT |

Each procedure stops with an error instead of returning a code when a reading is missing, read twice or not a number, when a difference of the two signs or the gain is not positive (output leads or polarities swapped), when a code falls outside its range (-32 to +31 for RT, -16 to +15 for GT and OT), or when a reading lies more than 2 mV off the gain and offset fit. Set the three codes and keep them over supply and temperature.

## Power-down

While PD is high, every mirror of the chain is cut and the outputs sit at VOCM. The register keeps its word and trim codes while DVDD stays on, and you may stop CLK. IREF still flows into the macro's input diode, so turn your reference off with the same signal. The macro's own AVDD current in power-down, without the IREF pin, and its wake-up time stand in the results table. After PD falls, the differential output comes back to the held word's level within the wake-up time, and a word loaded meanwhile takes effect as usual. The outputs' common mode leaves VOCM briefly on waking, before the I/V converter's common-mode loop settles. No row measures that excursion yet, and it stands open as pd_common_mode in signoff/pending.

## Results

The table gives the figures of the clean-clone sign-off run of version ca748ef (`.ci/run`, which calls `make test`), which ended SIGNOFF PASS for signoff/olidec.toml and signoff/olidec_core.toml. Every transistor row simulates the schematic chain with the drawn core extracted (capacitance only) inside it. Where a row judges three corners, you see the typical figure and the worst one with its corner. Where a row judges 20 mismatch samples at tt, the typical column gives their mean and the worst column the worst sample. The error limit of an endpoint is 1.5% of its ideal level plus 1 mV. The supply rejection rows judge half scale (chord 6 step 15), and the goal rows the least of code zero, half scale and full scale (chord 7 step 15).

| Row | Limit | Typical | Worst | Where | View |
|---|---|---|---|---|---|
| function_tt, words off in the long sequence | at most 0 | 0 | 0 | tt alone | chain with the extracted core |
| function, words off in the short sequence | at most 0 | 0 | 0 | every corner | chain with the extracted core |
| hbt_vce, largest VCE of an npn13G2 over a supply ramp of 10 us and the short sequence | at most 1.2 V | 0.883 V | 0.924 V | slow_cold | chain with the extracted core |
| endpoint_error, worst endpoint after trim | at most 1.0 of the limit | 0.161 | 0.227 | fast_hot | chain with the extracted core |
| dnl, before trim | at most 0.5 step | 0.094 | 0.147 | slow_cold | chain with the extracted core |
| dnl_hold_1us, the same sweep with every word held 1 us | at most 0.15 step | 0.094 | 0.147 | slow_cold | chain with the extracted core |
| offset, at code zero after trim | at most 1 mV | 0.19 mV | 0.48 mV | sample 20 | chain with the extracted core |
| endpoint_error_1pct, stretch, samples within 1% plus 1 mV | yield at least 0.95 |  | 1.0 | 20 samples | chain with the extracted core |
| endpoint_error_mismatch, worst endpoint after trim | at most 1.0 of the limit | 0.377 | 0.545 | sample 18 | chain with the extracted core |
| psrr_3k4_pos, half scale | at least 46 dB | 70.4 dB | 66.8 dB | slow_cold | chain with the extracted core |
| psrr_3k4_neg, half scale | at least 46 dB | 70.5 dB | 66.8 dB | slow_cold | chain with the extracted core |
| psrr_1m_pos, half scale | at least 30 dB | 39.0 dB | 38.2 dB | slow_cold | chain with the extracted core |
| psrr_1m_neg, half scale | at least 30 dB | 39.4 dB | 38.5 dB | slow_cold | chain with the extracted core |
| psrr_3k4_goal, stretch, least of three levels and both signs | at least 52 dB | 64.7 dB | 61.0 dB | slow_cold, full scale | chain with the extracted core |
| psrr_1m_goal, stretch, least of three levels and both signs | at least 40 dB | 34.8 dB | 33.9 dB, missed | slow_cold, full scale | chain with the extracted core |
| supply_noise, shift on a switching supply | at most 0.25 of the limit | 0.015 | 0.046 | slow_cold | chain with the extracted core |
| settle_fall | at most 5 us | 0.93 us | 1.12 us | slow_cold | chain with the extracted core |
| settle_rise | at most 5 us | 0.93 us | 1.12 us | slow_cold | chain with the extracted core |
| power, AVDD at mid-scale | at most 4 mW | 2.85 mW |  | tt alone | chain with the extracted core |
| stability_dm, phase margin | at least 60 deg | 86.4 deg | 81.2 deg | fast_hot | chain with the extracted core |
| stability_cm, phase margin | at least 45 deg | 75.7 deg | 70.7 deg | fast_hot | chain with the extracted core |
| startup, error 20 us after the supply ramp | at most 5 mV | 0.0 mV | 0.0 mV | every corner | chain with the extracted core |
| tail_headroom | at least 0.45 V | 0.494 V | 0.494 V | tt | chain with the extracted core |
| tail_peak | at most 0.9 V | 0.699 V | 0.715 V | fast_hot | chain with the extracted core |
| hbt_vbe_min | at least 0 V | 0.403 V | 0.282 V | fast_hot | chain with the extracted core |
| collector_recovery, output 1 us after 0x75 to 0x4A | at most 0.05 mV |  | 0.025 mV | slow_cold alone | chain with the extracted core |
| transimpedance, loop error at 63 uA | at most 0.1% | 0.0011% | 0.0014% | fast_hot | I/V converter alone |
| model_agreement, model against transistors at 32 endpoints | at most 0.5% FS | 0.122% FS | 0.131% FS | slow_cold | model and chain with the extracted core |
| model_sndr, stretch, gap to an ideal quantizer | at most 0.5 dB | 0.004 dB |  | tt alone | model |
| logic_bench, failed checks | at most 0 | 0 |  | no corner | register and model in Icarus |
| logic_reset, unknown outputs after reset | at most 0 | 0 |  | no corner | register and model in Icarus |
| flow_route, route and antenna violations | at most 0 | 0 |  | the flow's corners | OpenROAD flow of the register |
| flow setup slack | at least 0 ns | 364.9 ns | 363.6 ns | slow | OpenROAD flow of the register |
| flow hold slack | at least 0 ns | 0.307 ns | 0.176 ns | fast | OpenROAD flow of the register |
| core_transfer, the core's x against H/64 | at most 0.5% | 0.175% | 0.202% | slow_cold | extracted core alone |
| latch_up_ties, N+ beyond 20 um of a tie | at most 0 | 0 |  | the core's GDS | layout |
| wide_line_space, spaces beside wide lines | at most 0 | 0 |  | the core's GDS | layout |
| noise_density, at 1 kHz, estimate | none | 133 nV/√Hz |  | tt alone | chain with the extracted core |
| noise_rms, 300 Hz to 3.4 kHz, estimate | none | 6.58 uV |  | tt alone | chain with the extracted core |

The drawn core has no error in the kit's DRC deck and matches its schematic in LVS, and it covers 139,788 um² (signoff/olidec_core.toml in the same run). The mode rows of mu-law and power-down stand in the README's results table.

## Output noise

The two noise rows are estimates, with no limit. They come from the bench noise (bench/noise.tcl) at tt in the same run, on the schematic chain with the extracted core. The bench powers the chain up at word 0xD5 and at word 0x55, takes the end of each transient as the nodeset of an operating point, and runs ngspice's noise analysis from OUTP to OUTN. The rows give the root mean square of the two words, which agree to four digits. The I/V converter's input pair gives 56% of the noise power at 1 kHz, and the poly resistors 2.9%, of which R_f is nearly all. The fixture's bandgap voltage and VOCM sources are noiseless, so add your own sources' noise to these figures. At 6.58 uV in the voice band the noise lies about 100 dB below a full-scale sine.

## Plots

scripts/datasheet_plots.py draws each plot below from the same run's data files, on the schematic chain with the extracted core, and `make datasheet` draws them again from a whole sign-off run in build/signoff/olidec.

![Transfer curve and endpoint error after trim](olidec_transfer.png)

The 32 chord endpoints after trim at the three corners. The trim is solved at 27 C and 3.3 V, and the endpoints are read at the corner.

![DNL against level](olidec_dnl.png)

The DNL of each of the 255 steps before trim, at the corner with the largest DNL. Each step is held against the companded ideal, in steps of the finer neighbouring chord.

![Supply rejection against frequency](olidec_psrr.png)

The rejection of AVDD ripple at the differential output, at chord 6 step 15 in both signs, at the three corners. The bench also reads code zero and full scale, whose figures stand in the goal rows.

![Settling waveform](olidec_settle.png)

The differential output around the two full-scale sign reversals at tt. The lower panel shows the distance to the final level after each load edge.

![Mismatch spread before and after trim](olidec_mismatch.png)

The endpoint error in 20 mismatch samples at tt. The trim reads only its six words before trim, so the plot gives those six words before and after trim, and each sample's worst of the 32 trimmed endpoints.
