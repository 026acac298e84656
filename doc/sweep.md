# SNDR against input amplitude

`python3 -m model.sweep amplitude LOG`, the command behind `make sweep`, runs the SystemVerilog model on a 250 kHz tone from -60 to 0 dBFS, 2^16 clocks each, with 5 ps rms jitter and the first integrator's .noise estimate, from the block figures in LOG, the log of model_tone at tt and at ss_hot in the CI run of this round (extracted integrator1). The overload point is the lowest amplitude above the peak at which SNDR has fallen 6 dB under it. ss_hot is the corner of the lowest sndr figure (62.9 dB).

| Corner | Peak SNDR | At | Overload point |
|---|---|---|---|
| tt | 66.3 dB | -3 dBFS | -0.5 dBFS |
| ss_hot | 65.6 dB | -3 dBFS | -1 dBFS |

The curve is in doc/sndr_sweep.png. At 0 dBFS both OTAs reach the model's 0.6 V swing, which the clipped-steps column counts.

## tt

| input (dBFS) | SNDR (dB) | clipped steps |
|---|---|---|
| -60 | 9.7 | 0 |
| -55 | 15.2 | 0 |
| -50 | 19.5 | 0 |
| -45 | 24.9 | 0 |
| -40 | 30.1 | 0 |
| -35 | 35.2 | 0 |
| -30 | 40.1 | 0 |
| -25 | 45.4 | 0 |
| -20 | 50.5 | 0 |
| -15 | 55.7 | 0 |
| -10 | 60.7 | 0 |
| -9.5 | 61.2 | 0 |
| -9 | 61.5 | 0 |
| -8.5 | 61.8 | 0 |
| -8 | 63.1 | 0 |
| -7.5 | 63.3 | 0 |
| -7 | 63.5 | 0 |
| -6.5 | 64.3 | 0 |
| -6 | 64.4 | 0 |
| -5.5 | 65.2 | 0 |
| -5 | 65.1 | 0 |
| -4.5 | 65.7 | 0 |
| -4 | 65.2 | 0 |
| -3.5 | 66.2 | 0 |
| -3 | 66.3 | 0 |
| -2.5 | 65.6 | 0 |
| -2 | 65.2 | 0 |
| -1.5 | 63.8 | 0 |
| -1 | 60.7 | 0 |
| -0.5 | 55.2 | 0 |
| 0 | 43.9 | 248224 |

## ss_hot

| input (dBFS) | SNDR (dB) | clipped steps |
|---|---|---|
| -60 | 9.6 | 0 |
| -55 | 13.8 | 0 |
| -50 | 18.5 | 0 |
| -45 | 22.4 | 0 |
| -40 | 27.6 | 0 |
| -35 | 33.6 | 0 |
| -30 | 39.0 | 0 |
| -25 | 44.0 | 0 |
| -20 | 49.2 | 0 |
| -15 | 54.1 | 0 |
| -10 | 59.1 | 0 |
| -9.5 | 59.6 | 0 |
| -9 | 60.6 | 0 |
| -8.5 | 60.6 | 0 |
| -8 | 61.4 | 0 |
| -7.5 | 62.2 | 0 |
| -7 | 61.9 | 0 |
| -6.5 | 62.7 | 0 |
| -6 | 62.7 | 0 |
| -5.5 | 64.0 | 0 |
| -5 | 63.8 | 0 |
| -4.5 | 64.5 | 0 |
| -4 | 65.1 | 0 |
| -3.5 | 65.4 | 0 |
| -3 | 65.6 | 0 |
| -2.5 | 64.6 | 0 |
| -2 | 63.7 | 0 |
| -1.5 | 62.4 | 0 |
| -1 | 59.6 | 0 |
| -0.5 | 54.5 | 0 |
| 0 | 42.6 | 0 |
