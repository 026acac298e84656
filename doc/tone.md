# Transistor tone runs

`make tone CORNER=...` runs the whole modulator on transistors (schematic, devices silent in transient, no jitter) on a -6 dBFS 250 kHz tone for 2^12 clocks after 8 reset clocks, and measures the bitstream with model/sndr.py (Hann window, 1 MHz band). ngspice's devices make no noise in a transient, so these figures hold no thermal noise. Beside each run stands the ideal loop's prediction for the same record, from `python3 -m model.loop --predict --rho RHO --alpha ALPHA --k0 K0 --k1 2.2 --scaling track`, with the corner's RC over nominal from comp_k0, alpha from dac_step and the tracked k0 (k0 times rho) from comp_k0.

| Corner | rho | alpha | k0 times rho | Loop prediction SNDR / H2 / H3 | Transistors SNDR / SNR / H2 / H3 |
|---|---|---|---|---|---|
| tt | 1.00 | 0.538 | 1.30 | 70.2 dB / -94.8 dBc / -78.4 dBc | not finished |
| ss_hot | 1.53 | 0.556 | 1.23 | 67.6 dB / -82.4 dBc / -72.3 dBc | not finished |
| ff_cold | 0.72 | 0.526 | 1.35 | 67.0 dB / -85.5 dBc / -73.2 dBc | not finished |

The three runs started together on the circuits of the commit that added the tracking direct path, before the DAC's edge asymmetry was treated (signoff/pending, `dac_edge_skew`). They ran beside the CI run, at a lower priority. One run takes about 0.9 to 1.5 s of CPU a clock on this machine, so 2^12 clocks take one to two hours, more than the 50 minutes planned.

None of the three runs had finished when this round closed, after about 70 minutes of CPU each, so no transistor figure stands here yet. They are to be rerun with `make tone CORNER=tt`, `CORNER=ss_hot RHO=1.53 ALPHA=0.556` and `CORNER=ff_cold RHO=0.72 ALPHA=0.526` on the circuits that land, and this table completed, misses included.
