# Transistor tone runs

We compare the whole transistor modulator with the SystemVerilog model on the main figure, a -6 dBFS 250 kHz tone in the 1 MHz band, on the same view and with the same noise and jitter on both sides. A single-bit record of 2^12 clocks without noise is chaotic (its SNDR moves by about 2 dB with the last digits of a parameter), so neither side is judged on a quiet record.

- **Transistors.** `make tone CORNER=C SEED=1`, which runs benches/modulator_tone.py through `signoff sim` on the view that CI simulates: integrator1 from the reduced netlist of `make layout` (the schematic's devices with Magic's wiring capacitors), the other blocks as schematics. The tone starts from the reset state and 2^12 clocks after 8 reset clocks are taken. A seeded PWL source in series with each input adds the first integrator's input-referred noise at the corner's int1_noise .noise density, one normal draw a clock held for the clock (the in-band rms times the square root of 64 per clock). Every clock edge is moved by its own normal draw of 5 ps rms. One numpy generator seeded with SEED gives the noise draws first, then the edges. Devices are silent in the transient, so the injected noise stands in for all of them.
- **Model.** `python3 -m model.sweep tone LOG --seeds 16` (`make model-tone`), the model on the same record with the block figures that model_tone printed at the corner (LOG), its input noise at the same int1_noise figure and 5 ps rms on every DAC edge, over seeds 1 to 16. We give the mean and the standard deviation of the 16 records and judge the transistor record against them.

Both sides ran on the circuits of commit 23bedc1: integrator1 drawn with its zero nodes paired on the top capacitor tracks, the model with the corrected finite-gain leak, and the bias block before its reference chain was raised to five DAC currents. The block figures are those of `signoff sim signoff/passo_sigma.toml model_tone --corner C` on that commit (rho 1.000 and 1.528, alpha 0.536 and 0.557, k0 1.293 and 0.801, edge skew -2.21 and -1.70 ps at tt and ss_hot).

| Corner | Noise | Transistors SNDR / SNR / H2 / H3 | Model mean and spread, SNDR / SNR / H2 / H3 | Transistors less model, in spreads | CPU |
|---|---|---|---|---|---|
| tt | 41.2 uV | 65.8 dB / 67.5 dB / -73.8 dBc / -69.4 dBc | 65.8 +- 1.4 dB / 66.4 +- 2.0 dB / -73.4 +- 2.0 dBc / -72.8 +- 2.4 dBc | 0.0 / +0.6 / -0.2 / +1.4 | 7126 s |
| ss_hot | 51.7 uV | 63.1 dB / 69.2 dB / -68.5 dBc / -67.6 dBc | 63.5 +- 1.6 dB / 64.5 +- 2.0 dB / -73.2 +- 3.1 dBc / -69.4 +- 2.0 dBc | -0.2 / +2.3 / +1.5 / +0.9 | 6651 s |

The model's 16 records span 62.9 to 68.0 dB at tt and 60.8 to 66.4 dB at ss_hot in SNDR. CPU is ngspice's, one thread, 1.6 to 1.7 s a clock at reltol 1e-4 with KLU and 100 ps steps, beside other runs on the same machine.

On the main figure the transistors lie inside the model's spread at both corners: 0.0 dB from the model's mean at tt and 0.2 dB under it at ss_hot. At ss_hot the transistor record splits its error differently, with 4.7 dB more SNR than the model's mean (2.3 spreads, above the highest of the 16 model records) and more H2 and H3. H2 and H3 of a 2^12-clock record with noise are not distortion figures alone. The harmonic bins hold noise too, and the model's quiet records at ss_hot put H3 near -72 dBc, while its noisy ones read -69.4 dBc in the mean. One transistor record a corner was run, so the split at ss_hot may be the record's own.

The previous version of this page compared one quiet record a corner, the transistors on the schematic against the model with the extracted integrator1's block figures. It explained the model's higher H2 by one DAC's skew applied to both DACs. That explanation was wrong: the two views had different skews (-4.7 ps extracted against -1.5 ps on the schematic at tt at the time), and the model took the extracted one. With the capacitor channel redrawn the two views now give -2.21 and -1.99 ps at tt (dac_skew).

## Second record at ss_hot

`make tone CORNER=ss_hot SEED=2` on the circuits of this round (the bias block with its reference chain at five DAC currents, int1_noise 39.5 uV at ss_hot) was started near the end of this round, beside the CI run. SEED2_RESULT

## Loop prediction

`make tone` also prints the ideal loop's prediction for a quiet record (`python3 -m model.loop --predict`), which has neither noise nor jitter and is not compared here.
