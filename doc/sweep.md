# SNDR against input amplitude

`python3 -m model.sweep amplitude LOG`, the command behind `make sweep`, runs the SystemVerilog model on a 250 kHz tone from -60 to 0 dBFS, 2^16 clocks each, with 5 ps rms jitter and the first integrator's .noise estimate, from the block figures in LOG. LOG is the log of `signoff sim signoff/passo_sigma.toml model_tone --corner C` at tt and at ss_hot on the circuits of this round (extracted integrator1 after its capacitor-channel change, the bias block with its reference chain at five DAC currents, the model with the corrected leak). These block figures are those of the CI run, which runs the same decks on the same netlists. The overload point is the lowest amplitude above the peak at which SNDR has fallen 6 dB under it.

| Corner | Peak SNDR | At | Overload point |
|---|---|---|---|
| tt | 67.3 dB | -3 dBFS | -1 dBFS |
| ss_hot | 66.2 dB | -4 dBFS | -1 dBFS |

The curve is in doc/sndr_sweep.png. At 0 dBFS both OTAs reach the model's 0.6 V swing, which the clipped-steps column counts.

## tt

| input (dBFS) | SNDR (dB) | clipped steps |
|---|---|---|
| -60 | 12.0 | 0 |
| -55 | 16.7 | 0 |
| -50 | 21.3 | 0 |
| -45 | 25.7 | 0 |
| -40 | 30.1 | 0 |
| -35 | 36.1 | 0 |
| -30 | 41.4 | 0 |
| -25 | 46.6 | 0 |
| -20 | 51.6 | 0 |
| -15 | 56.4 | 0 |
| -10 | 61.4 | 0 |
| -9.5 | 61.8 | 0 |
| -9 | 62.5 | 0 |
| -8.5 | 62.7 | 0 |
| -8 | 63.7 | 0 |
| -7.5 | 64.1 | 0 |
| -7 | 64.0 | 0 |
| -6.5 | 64.7 | 0 |
| -6 | 65.4 | 0 |
| -5.5 | 66.1 | 0 |
| -5 | 66.0 | 0 |
| -4.5 | 66.9 | 0 |
| -4 | 66.9 | 0 |
| -3.5 | 66.9 | 0 |
| -3 | 67.3 | 0 |
| -2.5 | 66.9 | 0 |
| -2 | 66.1 | 0 |
| -1.5 | 63.9 | 0 |
| -1 | 60.0 | 0 |
| -0.5 | 53.1 | 0 |
| 0 | 39.6 | 987961 |

## ss_hot

| input (dBFS) | SNDR (dB) | clipped steps |
|---|---|---|
| -60 | 10.3 | 0 |
| -55 | 14.9 | 0 |
| -50 | 19.7 | 0 |
| -45 | 24.1 | 0 |
| -40 | 28.0 | 0 |
| -35 | 34.3 | 0 |
| -30 | 39.3 | 0 |
| -25 | 45.3 | 0 |
| -20 | 49.8 | 0 |
| -15 | 54.4 | 0 |
| -10 | 60.8 | 0 |
| -9.5 | 60.7 | 0 |
| -9 | 60.8 | 0 |
| -8.5 | 61.4 | 0 |
| -8 | 62.2 | 0 |
| -7.5 | 63.2 | 0 |
| -7 | 62.9 | 0 |
| -6.5 | 63.6 | 0 |
| -6 | 64.5 | 0 |
| -5.5 | 64.5 | 0 |
| -5 | 65.1 | 0 |
| -4.5 | 65.4 | 0 |
| -4 | 66.2 | 0 |
| -3.5 | 66.1 | 0 |
| -3 | 65.2 | 0 |
| -2.5 | 65.0 | 0 |
| -2 | 64.7 | 0 |
| -1.5 | 62.1 | 0 |
| -1 | 58.6 | 0 |
| -0.5 | 52.2 | 0 |
| 0 | 36.6 | 102660 |
