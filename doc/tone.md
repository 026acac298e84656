# Transistor tone runs

`make tone CORNER=...` runs the whole modulator on transistors (schematic, devices silent in transient, no jitter) on a -6 dBFS 250 kHz tone for 2^12 clocks after 8 reset clocks, and measures the bitstream with model/sndr.py (Hann window, 1 MHz band). ngspice's devices make no noise in a transient, so these figures hold no thermal noise. Beside each run stands the ideal loop's prediction for the same record, from `python3 -m model.loop --predict --rho RHO --alpha ALPHA --k0 K0 --k1 2.2 --scaling track`, with the corner's RC over nominal from comp_k0, alpha from dac_step and the tracked k0 (k0 times rho) from comp_k0.

| Corner | rho | alpha | k0 times rho | Loop prediction SNDR / H2 / H3 | Transistors SNDR / SNR / H2 / H3 |
|---|---|---|---|---|---|
| tt | 1.00 | 0.538 | 1.30 | 70.2 dB / -94.8 dBc / -78.4 dBc | not finished |
| ss_hot | 1.53 | 0.556 | 1.23 | 67.6 dB / -82.4 dBc / -72.3 dBc | not finished |
| ff_cold | 0.72 | 0.526 | 1.35 | 67.0 dB / -85.5 dBc / -73.2 dBc | not finished |

The three runs of this round started together on the circuits of this round (the SR-latch dummies in the comparator, the split DAC2, the tracking direct path) at 05:02, beside the block runs and later beside the CI run at a lower priority. One whole-modulator run now costs about 3 to 4 s of CPU a clock at reltol 1e-4 with KLU (the DC runs of the CI run took 793 to 1056 s for 264 clocks), so 2^12 clocks need about four hours of CPU, far more than the 50 minutes planned.

None of the three runs had finished when this round closed, so no transistor figure stands here yet. Their commands are `make tone CORNER=tt RHO=1.0 ALPHA=0.538`, `make tone CORNER=ss_hot RHO=1.53 ALPHA=0.556` and `make tone CORNER=ff_cold RHO=0.72 ALPHA=0.526`.

Until they finish, the second harmonic rests on the edge-skew bench and the loop model. dac_skew gives -1.5 ps on the schematic at tt, which the loop model turns into an H2 below -80 dBc, and -4.5 ps with integrator1 extracted (-75 dBc).
