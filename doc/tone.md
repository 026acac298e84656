# Transistor tone runs

`make tone CORNER=...` runs the whole modulator on transistors (schematic, devices silent in transient, no jitter) on a -6 dBFS 250 kHz tone for 2^12 clocks after 8 reset clocks, and measures the bitstream with model/sndr.py (Hann window, 1 MHz band). ngspice's devices make no noise in a transient, so these figures hold no thermal noise. Beside each run stands the ideal loop's prediction for the same record, from `python3 -m model.loop --predict --rho RHO --alpha ALPHA --k0 K0 --k1 2.2 --scaling track`. RHO (RC over nominal) and K0 (k0 times rho, the mean of the two toggle rates) are from comp_k0 and ALPHA from dac_step, all from the CI run of this round.

| Corner | rho | alpha | k0 times rho | Loop prediction SNDR / SNR / H2 / H3 | Transistors SNDR / SNR / H2 / H3 | CPU |
|---|---|---|---|---|---|---|
| tt | 1.000 | 0.536 | 1.30 | 75.2 dB / 78.9 dB / -92.1 dBc / -81.9 dBc | 70.1 dB / 71.0 dB / -82.0 dBc / -74.2 dBc | 11568 s |
| ss_hot | 1.528 | 0.556 | 1.23 | 68.3 dB / 70.4 dB / -84.4 dBc / -73.0 dBc | 65.6 dB / 69.5 dB / -87.5 dBc / -68.9 dBc | 10609 s |
| ff_cold | 0.716 | 0.524 | 1.35 | 72.6 dB / 75.4 dB / -88.7 dBc / -78.8 dBc | 71.6 dB / 73.7 dB / -85.4 dBc / -75.8 dBc | 11759 s |

The runs started together at the beginning of this round, on the circuits of this round (the SR-latch dummies in the comparator, the split DAC2, the tracking direct path), and ran beside the block runs and the CI run at a lower priority. A whole-modulator transient at reltol 1e-4 with KLU costs 2.6 to 2.9 s of CPU a clock, so one run takes about three hours of CPU, far more than the 50 minutes planned.

Every run is above the specification's 60 dB before noise and jitter, the least being 65.6 dB at ss_hot. The second harmonic that the first circuit showed at ss_hot (-61.4 dBc) is gone. H2 is -82.0, -87.5 and -85.4 dBc at tt, ss_hot and ff_cold, under the -70 dBc aim at each. The transistors stand 1.0 to 5.1 dB under the loop's prediction in SNDR, and H3 is 3 to 8 dB higher than the loop's. The cause of the higher H3 was not looked into in this round. The loop's OTA is a single pole without slew, so the transistor integrators' large-signal behaviour is the first place to look.

A single 2^12-clock tone is a coarse figure. The loop's prediction at tt moves from 70.2 to 75.2 dB when alpha goes from 0.538 to 0.536, so a difference of a few dB between the transistor run and the loop is within the spread of the record.

## Model against transistors

`python3 -m model.sweep tone LOG`, the command behind `make model-tone`, runs the SystemVerilog model without noise or jitter on the same record (-6 dBFS, 250 kHz, 2^12 clocks from reset), with the block figures in LOG, the log of model_tone at that corner in the CI run of this round (extracted integrator1, the other blocks' schematics). The transistor figures are the runs above (schematic).

| Corner | Model SNDR / SNR / H2 / H3 | Transistors SNDR / SNR / H2 / H3 | SNDR difference, model less transistors |
|---|---|---|---|
| tt | 69.3 dB / 71.3 dB / -74.7 dBc / -75.4 dBc | 70.1 dB / 71.0 dB / -82.0 dBc / -74.2 dBc | -0.8 dB |
| ss_hot | 68.1 dB / 71.4 dB / -75.4 dBc / -73.4 dBc | 65.6 dB / 69.5 dB / -87.5 dBc / -68.9 dBc | +2.5 dB |
| ff_cold | 71.9 dB / 74.9 dB / -80.1 dBc / -76.7 dBc | 71.6 dB / 73.7 dB / -85.4 dBc / -75.8 dBc | +0.3 dB |

At tt and ff_cold the model is within 1 dB of the transistors. At ss_hot it is 2.5 dB above them. Of that, H3 accounts for most: the transistors' H3 is 4.5 dB higher than the model's, and with the harmonics left out the gap is 1.9 dB (SNR). The model's integrators are linear up to their slew limit and swing, so it carries no distortion of the OTAs' large-signal gain or of rsil's voltage coefficient, and ss_hot has the least OTA gain (39.6 dB) and slew (0.32 V/ns). The rest lies within the spread of a single 2^12-clock record, which moves by several dB with small changes of alpha. We did not separate the two further in this round.

The model's H2 comes from the measured edge skew (-4.5, -2.3 and -2.0 ps), and is 5 to 12 dB above the transistors' H2. The skew figure of dac_skew is the charge asymmetry of one DAC1, while the model applies it to both DACs at once, so the model overstates H2.
