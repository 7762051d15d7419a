# Level sweep of the model

The table below was written by scripts/level_sweep.tcl (`make level_sweep`) from the model's parameters at tt of the clean-clone sign-off run of version 91d4358, and took 17 minutes. A 1020 Hz sine sampled at 8 kHz, 400 samples a level, goes through an ideal A-law encoder and the real-number model. Gain tracking is the fitted sine's gain against its gain at -10 dBm0, and S/D is the signal to total distortion ratio of the fit, by the sinusoidal method of ITU-T Recommendation G.712 (Transmission performance characteristics of pulse code modulation channels), whose limits for that method stand beside them. The ideal columns are the A-law quantizer alone. Every level meets its limits, and the model follows the ideal quantizer within 0.01 dB of S/D and of gain down to -50 dBm0.

| Level (dBm0) | Gain tracking, model (dB) | Gain tracking, ideal (dB) | Limit (dB) | S/D, model (dB) | S/D, ideal (dB) | Least S/D (dB) | Verdict |
|---|---|---|---|---|---|---|---|
| +3 | -0.004 | -0.004 | ±0.3 | 39.68 | 39.68 | 35.0 | met |
| +0 | +0.005 | +0.005 | ±0.3 | 37.08 | 37.08 | 35.0 | met |
| -5 | -0.015 | -0.015 | ±0.3 | 37.25 | 37.25 | 35.0 | met |
| -10 | +0.000 | +0.000 | ±0.3 | 38.20 | 38.20 | 35.0 | met |
| -15 | -0.007 | -0.007 | ±0.3 | 39.69 | 39.69 | 35.0 | met |
| -20 | -0.028 | -0.028 | ±0.3 | 37.42 | 37.42 | 35.0 | met |
| -25 | -0.017 | -0.017 | ±0.3 | 36.01 | 36.01 | 35.0 | met |
| -30 | -0.003 | -0.003 | ±0.3 | 37.47 | 37.47 | 35.0 | met |
| -35 | -0.000 | -0.000 | ±0.3 | 35.92 | 35.92 | 32.0 | met |
| -40 | +0.024 | +0.025 | ±0.3 | 30.78 | 30.79 | 29.0 | met |
| -45 | -0.063 | -0.061 | ±0.6 | 25.26 | 25.26 | 24.0 | met |
| -50 | +0.063 | +0.066 | ±0.6 | 21.54 | 21.54 | none | met |
| -55 | +0.188 | +0.194 | ±1.6 | 17.02 | 17.03 | none | met |
