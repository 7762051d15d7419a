# Real-number model

model/olidec_model.sv is a real-number SystemVerilog model of the whole macro for the codec's simulations. It holds the input register as built (rtl/olidec_reg.sv) and computes the settled differential output of the registered word and trims from the chain's equations, in either law. The output follows that level with one pole and a slew limit, in steps of 10 ns. It runs in Icarus (`iverilog -g2012`).

Its ports are the register's inputs, in the register's order, with `pd` after `law`, and the two real outputs `outp` and `outn`. The register takes `law` with the word. PD has no register and acts at once.

## Equations

| Stage | Equation |
|---|---|
| Step DAC | H = HALF + 2 step + 32 LEAD cells of h steered to D1, so D1 carries (64 + H) h and D2 (64 - H) h |
| Ratio trim | D1 keeps (1 - RT/192) of its current for RT >= 0, D2 keeps (1 + RT/192) for RT < 0 |
| Quad | x = (a I_D1 - I_D2)/(a I_D1 + I_D2), with the area ratio a, then x_gain x + x_offset |
| Chord source | I_tail = tail_k (1 + gain_step GT), with tail_k the measured tail of the chord's weight, or tail_kh when KH is set |
| Zero subtraction | I_sub = subtract (1 + gain_step GT) when SUB is set, else 0 |
| Commutator and I/V converter | V_od = ±R_t (I_tail x - I_sub) + V_os + offset_step OT, + for a positive word |
| Dynamics | dV/dt = (V_od - V)/tau, limited to the slew rate |
| Power-down | V = 0 while PD is high and for wake_delay after PD falls, then the dynamics above from zero |

The output pins are outp = V_cm + V/2 and outn = V_cm - V/2. An unknown PD gives outputs that are not a number, so that an undriven pin shows in the codec's simulations.

## Parameters

The model reads its parameters from a file named by `+params=FILE`, one `name value` a line. A missing, unknown or unreadable entry stops the simulation. The bench `model` makes the file at each corner from short block runs through the sign-off's netlist (bench/lib/blocks.tcl).

| Parameter | Block run |
|---|---|
| tail_k1 to tail_k64, gain_step | the chord source alone with its tail held at 0.5 V, every weight at GT = 0, and k = 64 at GT = -16 and +15, fitted to a line |
| x_gain, x_offset | the extracted core alone with ideal currents at k = 64 and H = 1, 33 and 63, fitted to a line |
| transimpedance, output_offset, time_constant, slew_rate | the I/V converter alone with its summing-node and output loads, at zero, +63 and -63 uA, the step fitted between 1% and 20% of its size |
| offset_step | the same at OT = -16, 0 and +15, fitted to a line |
| area_ratio, ratio_unit, common_mode | 1, 1/192 and 1.65 V by design |
| tail_kh | the chord source alone with KH set, at GT = 0 |
| subtract | the chord source alone with SUB set, at GT = 0, the sink of the subtraction |
| wake_delay | the chord source through the level shifter and the power control, from PD falling until the tail of k = 64 stays within 0.5% of its settled value |

tests/cases/model/nominal.params holds the design's nominal values, with which the model gives the ideal companded levels in both laws. The logic bench and the model's unit tests use it. The three parameters of mu-law and power-down take these nominal values.

| Parameter | Meaning | Nominal |
|---|---|---|
| tail_kh | the half-unit tail of mu-law chord 0 | 0.5 uA |
| subtract | the differential subtraction at GT = 0, which takes 16.5 units off the magnitude, so that mu-law chord 0 step 0 gives zero | (33/128) uA, 257.8125 nA |
| wake_delay | the time from PD falling until the output follows the word again | 5 us |

The driver model/model_tb.sv plays a list of words and prints each settled output. Its argument `+law=1` plays the whole run in mu-law, and `+law=0`, the default, in A-law. It holds PD low.

## Agreement

The bench `model` plays the 32 chord endpoints of both signs through the model and through the transistor chain with the extracted core, with GT = +11, OT = -5 and RT = +7, so that the three trims' equations are judged too. model_error_pct_fs is the largest difference as a share of the 1.0 V full scale. It was 0.123% FS at tt, 0.135% at slow_cold and 0.118% at fast_hot (the clean-clone sign-off run of version 91d4358).

A gain cell of the wrong weight moves the transistors at GT = +11 but not the model's one gain step per code. The planted fault tests/faults/gain_cell_weight.patch gives bit 3 of the gain trim weight 16, and the row then read 4.04% FS at tt (signoff sim of model at tt on a patched copy).

## SNDR

The bench `sndr` encodes 64 samples of a 1 kHz sine at -6 dBFS, sampled at 8 kHz, with an ideal A-law encoder (the nearest level, alaw::nearest_word), plays them through the model with its parameters of tt, and fits a sine at 1 kHz to both the ideal levels and the model's outputs (scripts/sndr.tcl). The gap was 0.004 dB, with 42.50 dB for the ideal quantizer (the same run).

## Level sweep

`make level_sweep` plays a 1020 Hz sine from +3 to -55 dBm0 through the ideal encoder and the model, and doc/notes/level_sweep.md records its gain tracking and signal to total distortion against the limits of the sinusoidal method. With the parameters of tt every level met them, and the model stayed within 0.01 dB of the ideal quantizer's S/D.
