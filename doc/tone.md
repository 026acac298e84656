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

`make tone CORNER=ss_hot SEED=2` on the circuits of this round (the bias block with its reference chain at five DAC currents, int1_noise 39.5 uV at ss_hot) was started near the end of this round at low priority, beside the CI run. It was stopped after about 2740 s of CPU, well short of the record's 6600 s, to free its core for the CI run, so it gave no figures.

## Loop prediction

`make tone` also prints the ideal loop's prediction for a quiet record (`python3 -m model.loop --predict`), which has neither noise nor jitter and is not compared here.

## Third harmonic at ss_hot

The quiet transistor tone at ss_hot (schematic, -6 dBFS 250 kHz, 2^12 clocks after 8 reset clocks, devices silent, no jitter) was reported with H3 4 to 7 dB above the model on the same block figures. We looked for the mechanism among four candidates: OTA1's input pair compressed by the virtual-ground spikes of each DAC step, OTA1's gain falling with output swing, DAC1 transition charge that depends on the virtual ground, and rsil's voltage coefficient in R1. Each was measured at ss_hot (ss devices, wcs passives, 100 C, 1.08 V) in a short block run, and the OTA was also replaced by a linear stand-in inside the loop.

R1 and OTA1 are cleared: rsil's voltage coefficient is far too small, and OTA1's virtual ground carries H3 near -100 dBc inside the loop. DAC1's transition charge is the candidate left open. On DC bit patterns the first stage shows no third-order error, but inside a loop with an ideal comparator DAC1's clock-by-clock charge error reached an H3 of -72 dBc in one of two records (-83 dBc in the other). That loop drives the DAC switches with ideal edges, so it does not tell what the transistor comparator's drivers do.

On more than one record the transistors and the model differ by about 2 dB in H3, not 4 to 7 dB. The record with noise and jitter of the comparison above agrees with this: -67.6 dBc at ss_hot against the model's -69.4 +- 2.0 dBc, 1.8 dB apart, and -69.4 against -72.8 +- 2.4 dBc at tt, 3.4 dB apart. Every transistor record so far lies above the model's mean, so a small systematic excess is likely, though no single comparison resolves it. The larger figures came from comparing single records, whose H3 moves by up to 9 dB with the last digits of alpha. No model parameter was added and no circuit was changed.

Every run below was made at ss_hot on the schematic (`--schematic`), from the diagnostic benches in benches/diagnostics/ (outside CI). `benches/diagnostics/config.sh` writes build/diagnostics/h3.toml, the models configuration with those benches added, and each transistor run is `signoff sim build/diagnostics/h3.toml BENCH --corner ss_hot --samples 0 --schematic`. CPU times are ngspice's own, one thread, with other engineers' runs on the same machine.

### Model records

The model's block figures come from `signoff sim signoff/passo_sigma.toml model_tone --corner ss_hot` (extracted integrator1, ugf1 233.75 MHz, alpha 0.55696) and the same with `--schematic` (ugf1 275.64 MHz, slew1 0.389 V/ns, alpha 0.55632, skew -1.08 ps, k0 0.8011, rho 1.5285, dac_gain 0.994). Both include the corrected finite-gain leak. `python3 -m model.sweep tone LOG --quiet` gives one quiet record, and `python3 benches/diagnostics/model_spread.py LOG --steps ...` repeats it with alpha stepped about its block figure.

| Model run | Records | H3, mean of power | H3 median | H3 range |
|---|---|---|---|---|
| `model.sweep tone --quiet`, extracted log | 1 | -69.81 dBc | | |
| model_spread, extracted log, alpha +-0.003 | 7 | -72.11 dBc | -72.37 dBc | -74.91 to -69.81 dBc |
| model_spread, schematic log, alpha +-0.003 | 7 | -72.14 dBc | -71.91 dBc | -76.61 to -69.98 dBc |
| model_spread, schematic log, alpha +-0.010 in 0.001 steps | 21 | -72.21 dBc | -72.30 dBc | -78.28 to -69.59 dBc |
| the same as the row above, model before the leak correction (def8606) | 7 | -72.49 dBc | -72.29 dBc | -75.93 to -69.65 dBc |
| model_spread, extracted log, both OTA gains 80 dB | 7 | -70.94 dBc | -70.23 dBc | -75.02 to -69.68 dBc |
| model_spread, extracted log, both OTA gains 30 dB | 7 | -72.59 dBc | -73.78 dBc | -79.44 to -67.87 dBc |
| model_spread, schematic log, K0 0.76 | 7 | -71.65 dBc | -73.07 dBc | -74.18 to -69.00 dBc |
| model_spread, schematic log, K0 0.84 | 7 | -70.31 dBc | -70.67 dBc | -75.26 to -68.03 dBc |
| model_spread, schematic log, K0 0.76, alpha +-0.010 | 21 | -71.45 dBc | -72.66 dBc | -77.18 to -67.94 dBc |
| model_spread, schematic log, K0 0.84, alpha +-0.010 | 21 | -71.36 dBc | -72.07 dBc | -75.85 to -68.03 dBc |
| model_spread, schematic log, UGF1 140 MHz, alpha +-0.010 | 21 | -72.38 dBc | -72.72 dBc | -76.34 to -68.50 dBc |
| model_spread, schematic log, 51.7 uV noise and 5 ps jitter, seeds 1 to 21 | 21 | -69.26 dBc | -69.90 dBc | -75.17 to -65.63 dBc |

The model's mean H3 at ss_hot is -72.2 dBc. It hardly depends on the OTA gain, on OTA1's unity-gain frequency or on the leak correction, and k0 5% off its block figure either way raises it by under 1 dB. A single record lies anywhere from -78 to -68 dBc. With the corner's noise and jitter the 2^12-clock records read -69.3 dBc in the mean (mean SNDR 63.7 dB), partly from noise in the harmonic bins, which covers the -67 to -70 dBc of the noisy transistor records in the design review (third round, row L6).

### Transistor records

| Run | What it is | SNDR | H2 | H3 | CPU |
|---|---|---|---|---|---|
| the previous round's quiet record, `make tone CORNER=ss_hot QUIET=1 VIEW=--schematic` | whole modulator, tone steps (reltol 1e-4, 100 ps) | 65.6 dB | -87.5 dBc | -68.9 dBc | 10609 s |
| a held-out record of the design review (third round) | whole modulator | | | -71.1 dBc | |
| tone_base_trtol20 | whole modulator, trtol 20, steps of up to 1 ns | 66.95 dB | -79.32 dBc | -70.38 dBc | 4454 s |
| tone_base_4096 | whole modulator, the DC runs' trtol 50 and 1 ns | failed | | | stopped at 1.637 us |

The three transistor records average -70.0 dBc in H3 (mean of power), median -70.4 dBc, against the model's -72.2 and -72.3 dBc. The gap is 2.2 dB in the mean and 1.9 dB in the median, with three transistor records against 21 model records, which is inside the spread of a single record. The one comparison with the model on the same figures and same record (-68.9 against -73.4 dBc) had the model at the low end of its range.

tone_base_4096 stopped with "timestep too small" at vref at 1.637 us (about 200 clocks), so the DC runs' step settings are not safe for a tone record at ss_hot (doc/design_failures.md). trtol 20 ran through at 1.09 s of CPU a clock.

At ss_cold the model (block figures from `signoff sim signoff/passo_sigma.toml model_tone --corner ss_cold --schematic`, 21 records with alpha +-0.010 about 0.55632) gives H3 of -74.32 dBc in the mean of power, median -75.09 dBc, from -77.67 to -71.22 dBc. The one transistor record at ss_cold (-71.7 dBc, from the design review) lies 2.6 dB over that mean and inside the range. No transistor run was made at ss_cold.

### Block runs of the candidates

| Run | Candidate | Figure at ss_hot | CPU |
|---|---|---|---|
| rsil_vc | 4, R1 voltage coefficient | R1 6878 Ohm at 0.2 V across; the differential cubic over +-0.3 V gives H3 of -229 dBc on a 0.2 V tone, open loop | under 1 s |
| ota1_static | 2, OTA1 gain against output swing | 38.6 dB at 0, 38.5 dB at +-0.2 V, 38.4 dB at +-0.3 V, 38.1 dB at +-0.4 V differential (R2 loads to 0.4 V); cubic term 0.45% of the linear one at 0.2 V | seconds |
| int1_vg | 1, 2 and 3, virtual ground and charge under DAC steps | mean differential vg over 192 clocks of a second-order bit pattern at five DC inputs: -476.4, -235.5, +1.0, +239.5, +477.1 uV at -0.5, -0.25, 0, +0.25, +0.5 FS. The cubic part is 4.5e-5 FS, an H3 near -111 dBc. The linear part is v1 / A. | 242 s |

`rsil_vc` sweeps the 33-unit R1 string from 0.45 to 0.75 V against a 0.4 V virtual ground. `ota1_static` holds both virtual grounds with sources, so the OTA's open-loop output is read directly. `int1_vg` (written by benches/diagnostics/int1_vg_deck.py) runs five copies of the bias block, integrator1 and DAC1 for 256 clocks after reset, each with a fixed bit pattern of an ideal second-order loop at its DC input and the input at the pattern's mean times dac_gain, with 6.95 kOhm loads standing in for R2.

The same run prints each copy's v1 at the last clock, which holds the first stage's whole charge error (R1, OTA1, DAC1 and the bias together), not only the virtual ground's. We compared it with an ideal leaky integrator on the same pattern (rho 1.5285, 39.64 dB, DAC edge at 0.556 T, 0.0818 V for one unit of one clock), and repeated the run over 512 clocks (int1_vg_512, 487 s of CPU) to tell an error that grows with the record from one at its ends.

| DC input | v1 less ideal, 256 clocks | v1 less ideal, 512 clocks | Growth over the last 256 clocks |
|---|---|---|---|
| -0.50 FS | +5.86 mV | +11.34 mV | +5.48 mV |
| -0.25 FS | 0.00 mV | +2.93 mV | +2.93 mV |
| 0 | +6.66 mV | +6.68 mV | +0.02 mV |
| +0.25 FS | +0.46 mV | -2.26 mV | -2.72 mV |
| +0.50 FS | -5.89 mV | -11.40 mV | -5.51 mV |

The growth is proportional to the input (5.5 mV at 0.5 FS, 2.8 mV at 0.25 FS), a gain error of 0.05% against the dac_gain figure. Its cubic part is 0.16 mV over 256 clocks, 8e-5 FS or an H3 near -106 dBc, within what this run resolves. The constant 6.7 mV at zero input is at the ends of the record. On DC patterns the transistor first stage therefore has no third-order error near the -74 dBc that would move the record's H3 by 2 dB.

### OTA1 replaced in the loop

The whole transistor modulator takes over an hour a record, so the OTA swap was made in a faster loop: the transistor bias, integrators and DACs with an ideal clocked comparator (benches/diagnostics/comparator_ideal.spice, the direct path as a 24.07 mV threshold shift, sampling at the clk rise, a latch transparent while clk is low, DAC drive 0.4 ns after the falling edge). It costs about 0.25 s of CPU a clock at the DC steps. The linear OTA (benches/diagnostics/integrator1_ota_linear.spice) is one pole at 39.64 dB and 275.6 MHz with ideal outputs about vocm, the schematic's int1_loop figures at ss_hot.

| Run | OTA1 | Steps | SNDR | H2 | H3 | vg H3 against the input | vg peak | CPU |
|---|---|---|---|---|---|---|---|---|
| tone_hybrid_d400 | transistors | trtol 50, 1 ns | 61.30 dB | -72.04 dBc | -64.23 dBc | | | 1053 s |
| tone_hybrid_d390 | transistors | trtol 50, 1 ns | 60.66 dB | -69.14 dBc | -66.86 dBc | | | 1125 s |
| vg_hybrid_default | transistors | 100 ps, default trtol | 61.54 dB | -74.45 dBc | -67.75 dBc | -101.3 dBc | 22.3 mV | 1457 s |
| tone_hybrid_ota1_linear_d400 | linear | trtol 50, 1 ns | 63.35 dB | -72.11 dBc | -70.90 dBc | | | 762 s |
| tone_hybrid_ota1_linear_d390 | linear | trtol 50, 1 ns | 62.76 dB | -69.60 dBc | -68.80 dBc | | | 787 s |
| vg_hybrid_ota1_linear_default | linear | 100 ps, default trtol | 60.67 dB | -67.82 dBc | -69.53 dBc | -96.4 dBc | 11.2 mV | 1100 s |

d390 and d400 are the latch delay in ps. The "vg" columns are the harmonics of integrator1's differential virtual ground, one clock mean each, against the 0.2 V input tone. The table has the figures the runs printed, from 64 samples a clock. Exact trapezoidal clock means, taken since from the same saved waveforms, give -101.25 and -96.53 dBc. The virtual-ground voltage adds to the input across R1, so this is the first integrator's input-referred distortion, measured inside the loop.

The real OTA1 makes virtual-ground spikes twice as high as the linear one (22.3 against 11.2 mV), but its in-band H3 at the virtual ground stays at -101 dBc, about 30 dB under the bitstream's H3. OTA1's large-signal behaviour (candidates 1 and 2) therefore does not put H3 into the signal. The bitstream H3 of the ideal-comparator loop is 3 to 4 dB higher with the real OTA (-65.9 against -69.6 dBc, mean of power over three records each), while the virtual ground carries no such harmonic. The swap changes the loop's step response (the spikes above), and the loop's own harmonics move with its dynamics, as with alpha and k0 in the model. Which part of the OTA's step response does it in this loop was not found, and a slower single pole (UGF1 140 MHz) did not move the model's mean.

This loop is not a faithful copy of the modulator. Its H2 is -68 to -74 dBc with either OTA, against -79 to -88 dBc on the transistor comparator, and its SNDR is 4 to 6 dB lower, so only the comparison inside it is used. The DAC probe below points at DAC1's charge under the ideal drive as the cause.

### DAC1 charge in the loop

The same ideal-comparator loop was run with DAC1 as benches/diagnostics/dac_probe.spice, the DAC with a 0 V source in each output, at the tone steps (100 ps, default trtol). Each clock's differential DAC1 charge is fitted to that clock's decision and the one before (the edge falls inside the clock), and the residual, in full-scale units, is the DAC's own error, which adds to the input.

| Run | Latch delay | SNDR | H2 | H3 | DAC full scale | Edge share | DAC error H2 | DAC error H3 | CPU |
|---|---|---|---|---|---|---|---|---|---|
| dac_hybrid_4096 | 400 ps | 63.37 dB | -71.44 dBc | -72.84 dBc | 57.387 uA | 0.694 | -78.5 dBc | -83.0 dBc | 1374 s |
| dac_hybrid_d410 | 410 ps | 60.47 dB | -66.07 dBc | -66.51 dBc | 57.387 uA | 0.696 | -73.7 dBc | -72.2 dBc | 1371 s |

The residual is 2.1e-3 FS rms a clock in both records, and terms of the bit pattern (a transition, its sign, the decision two clocks back, the product of two decisions, two transitions in a row) remove almost none of it, so it follows something other than the bits, the virtual ground being the first guess. Where the DAC error's H3 is -72 dBc the record's H3 is -66.5 dBc, and where it is -83 dBc the record's is -72.8 dBc, near the model's mean. The DAC error's H2 (-74 and -79 dBc) is of the size of this loop's excess H2, so the ideal drive (dp and dn switching together in 100 ps) is the likely cause of that artifact as well. Whether DAC1 in the transistor modulator, with its own drivers, carries the same error was not measured. It needs the probe in a whole-modulator record (about 75 minutes of CPU at trtol 20), which did not fit.

With DAC1 replaced by the ideal switched current (benches/diagnostics/dac1_linear.spice) in the same loop, at the tone steps, the records gave SNDR 63.88 dB, H2 -83.38 dBc and H3 -75.23 dBc at a 400 ps latch delay (1301 s of CPU), and SNDR 61.00 dB, H2 -69.20 dBc and H3 -67.82 dBc at 410 ps (1338 s). The swap removes neither harmonic in both records, so DAC2, driven by the same ideal edges, or another part of this loop shares them, and the two records do not settle the DAC1 question.

### DAC1 transition charge against the virtual ground

The charge each DAC1 transition delivers beyond I T was measured in a block run with the outputs held at 0.4 V plus and minus dv by ideal sources and the switches driven through the comparator's driver sizes (benches/diagnostics/dac_charge.sp, schematic, `signoff sim build/diagnostics/h3.toml dac_charge --corner C --samples 0 --schematic` after `sh benches/diagnostics/config.sh`). dv runs from -20 to 20 mV per side. The deck carries today's DAC1 and the two half elements in parallel.

| Figure | tt | ss_hot |
|---|---|---|
| Unit charge I T | 623.45 fC | 448.38 fC |
| Excess charge at dv = 0, rise / fall | -2.86 / +2.87 fC (halves -3.27 / +3.27) | -1.54 / +1.55 fC (halves -1.91 / +1.91) |
| Slope against dv, rise / fall | 99.7 / 99.9 aF/mV (halves 102.8 / 103.4) | 77.0 / 76.9 aF/mV (halves 79.4 / 79.3) |
| Curvature | at most 0.2 aF/mV^2 | at most 0.2 aF/mV^2 |
| Relative slope | 160 ppm/mV (halves 165) | 172 ppm/mV (halves 177) |
| H3 of a static charge error over the transition density | -88.3 dBc | -87.8 dBc |
| CPU | 133 s | 137 s |

The charge is linear in dv. Its slope is about twice a tail capacitance of 50 fF at tt and 39 fF at ss_hot, against the 5 fF strap that circuits/dac.spice carries, so the switch and sink junctions make most of it (an inference, not a separate run). Taken as a static nonlinearity the error is far too small to matter. In the loop it is not static, because the virtual ground at an edge follows the first integrator's lag, about 1 to 6 mV per side and in the direction of the new code.

`python3 benches/diagnostics/dac_charge_loop.py LOG --corner C` feeds the measured table into the loop model's first integrator at each transition, at the voltage the model gives for that edge, over 2^16 clocks with the corner's input noise and 16 seeds (no jitter, block figures of the comparison above). Its error lands in phase with the loop's own H3.

| Corner | H3 without the charge | H3 with it | H3 with its sign flipped | SNDR without / with |
|---|---|---|---|---|
| tt | -79.80 dBc | -74.83 dBc | -81.52 dBc | 67.48 / 67.06 dB |
| ss_hot | -75.62 dBc | -72.62 dBc | -78.42 dBc | 64.96 / 64.53 dB |

With the sign that the charge balance gives (net charge into a node raises its virtual ground), the transition charge raises the model's H3 by 3.0 dB at ss_hot and 5.0 dB at tt on these long records, which covers the 1.8 to 2.2 dB excess at ss_hot and the 3.4 dB at tt of the transistor records. The figure rests on that sign, as the flipped run shows, and on the model's edge voltage, which takes OTA1 as one pole and leaves out the spikes of up to 22 mV within the transition. DAC1's transition charge is therefore the likely cause of the excess H3, a loop-model estimate from a block measurement. No whole-modulator record has been run with the tail capacitance reduced.

### DAC1 transition charge in the SystemVerilog model

model/passo_sigma.sv now carries the charge in both modes. At each DAC1 edge of an element, x1 takes that element's share q = (q_rise or q_fall + s vg) / 2, scaled to loop units by g / (Q rho) with Q = I T. vg is the virtual ground per side just before the edge, V1 unit (x1 - y1 + y1 / A1) / 2, and the sign is the one the loop-model run above checked. Mode 0 takes the whole DAC1's figures. Mode 1 takes those of the two half elements, which switch together in the measurement, so each element carries half of them. The parameters are DAC1_UNIT_FC, DAC1_RISE_FC, DAC1_FALL_FC and DAC1_SLOPE_AF_PER_MV, and they default to no charge.

The figures come from a new block deck, benches/dac_charge.sp. It is the diagnostic cut to three repeats of a 12-clock pattern with the same three rises, three falls and two steady clocks of each code, at dv = 0, +20 and -20 mV per side and without a lead-in. The slope is the chord between the two outer points, which the diagnostic's fit shows to be straight. model_tone asks blocks.py for its figures beside dac_step's, prints them and hands them to both modes. `python3 -m model.sweep` reads them from the model_tone log (`--no-charge` leaves them out, `--charge LOG` names another log).

Both decks ran on the schematic (bias, drivers and DACs), with the corner header and cells of the model_tone runs below and dac_half appended, through blocks.py's run_deck (build/mhelper/decks_C). The block deck's CPU is that of `python3 benches/blocks.py dac1_unit_fc dac1_rise_fc dac1_fall_fc dac1_slope_af_per_mv halves_unit_fc halves_rise_fc halves_fall_fc halves_slope_af_per_mv --header H --netlist N --folder build/mhelper/blocks_C`. Both decks have KLU. The diagnostic's slope is the mean of its rise and fall fits.

| Figure | tt, diagnostic | tt, block deck | ss_hot, diagnostic | ss_hot, block deck |
|---|---|---|---|---|
| Clocks simulated | 224 | 36 | 224 | 36 |
| CPU | 117.9 s | 24.8 s | 135.8 s | 24.5 s |
| Unit charge I T | 623.45 fC | 623.45 fC | 448.38 fC | 448.38 fC |
| Whole DAC1, rise / fall | -2.768 / +2.774 fC | -2.774 / +2.768 fC | -1.542 / +1.546 fC | -1.537 / +1.548 fC |
| Whole DAC1, slope | 99.81 aF/mV | 99.15 aF/mV | 76.98 aF/mV | 76.71 aF/mV |
| Two halves, rise / fall | -3.174 / +3.177 fC | -3.166 / +3.166 fC | -1.915 / +1.923 fC | -1.914 / +1.921 fC |
| Two halves, slope | 103.10 aF/mV | 102.08 aF/mV | 79.37 aF/mV | 79.13 aF/mV |

The block deck agrees with the diagnostic to 0.4% in the edge charges and 1.0% in the slopes. Seven runs of it at the two corners took 20.0 to 31.5 s of CPU beside other jobs, with the same figures each time. The diagnostic's edge charges at tt are 3% under those of its first run in the table above (-2.86 / +2.87 fC), while its slopes and its ss_hot figures repeat.

The model records are those of `make model-tone` (2^12 clocks after reset, -6 dBFS, 5 ps jitter, seeds 1 to 16, means of dB), from `python3 -m model.sweep tone LOG --seeds 16` with and without `--no-charge`. LOG is the command.log of `signoff sim signoff/passo_sigma.toml model_tone --corner C --out build/mhelper/mt_C` on the working tree of commit 1228524 (integrator1 extracted, the other blocks as schematics). The transistor figures are those of the comparison at the top of this page, from commit 23bedc1.

| Corner | Model without the charge, SNDR / H2 / H3 | Model with the charge, SNDR / H2 / H3 | Transistors, SNDR / H2 / H3 |
|---|---|---|---|
| tt | 66.62 +- 1.26 dB / -75.26 +- 3.83 dBc / -73.56 +- 2.60 dBc | 65.53 +- 1.47 dB / -73.67 +- 2.23 dBc / -72.03 +- 2.44 dBc | 65.8 dB / -73.8 dBc / -69.4 dBc |
| ss_hot | 64.77 +- 1.29 dB / -74.52 +- 3.00 dBc / -71.32 +- 2.33 dBc | 64.23 +- 1.37 dB / -74.79 +- 3.24 dBc / -69.99 +- 2.09 dBc | 63.1 dB / -68.5 dBc / -67.6 dBc |

The block figures of today's circuits differ from those of the transistor records, most of all in the input noise (32.5 against 41.2 uV at tt, 39.5 against 51.7 uV at ss_hot) and in k0 (1.345 against 1.293 at tt). We therefore repeated the model on more seeds, on the transistor records' noise (`--set NOISE_UV=41.2` and `51.7`) and on long records (`--clocks 65536`), with the same command (build/mhelper/sweeps_C). The mode-1 row takes model_tone's mode-1 set-up through model.run (build/mhelper/variants.py), since model.sweep runs mode 0 alone.

| Model records | tt, H3 without / with | tt, SNDR without / with | ss_hot, H3 without / with | ss_hot, SNDR without / with |
|---|---|---|---|---|
| 2^12 clocks, 16 seeds (the table above) | -73.56 / -72.03 dBc | 66.62 / 65.53 dB | -71.32 / -69.99 dBc | 64.77 / 64.23 dB |
| 2^12 clocks, 64 seeds | -72.49 / -72.14 dBc | 66.00 / 65.83 dB | -71.15 / -70.05 dBc | 64.61 / 64.09 dB |
| 2^12 clocks, 16 seeds, 41.2 and 51.7 uV | -73.48 / -71.65 dBc | 66.43 / 65.37 dB | -71.06 / -70.09 dBc | 63.81 / 63.58 dB |
| 2^16 clocks, 16 seeds | -78.55 / -75.72 dBc | 65.34 / 65.12 dB | -75.46 / -72.86 dBc | 64.06 / 63.80 dB |
| 2^16 clocks, 16 seeds, mode 1 | -82.93 / -79.30 dBc | 68.45 / 68.32 dB | -77.13 / -74.93 dBc | 67.04 / 66.97 dB |

On the long records the charge raises the model's H3 by 2.8 dB at tt and 2.6 dB at ss_hot. In the mean of power, the loop model's measure, that is 2.8 and 2.4 dB (-78.25 to -75.45 and -75.19 to -72.79 dBc), against the loop model's 5.0 and 3.0 dB. The slope carries all of it (-75.78 and -72.97 dBc with the slope alone, `--set DAC1_RISE_FC=0 --set DAC1_FALL_FC=0`). The edge charges alone (`--set DAC1_SLOPE_AF_PER_MV=0`) move H3 by 0.3 dB or less, inside the spread. They amount to an edge delay of 17.4 ps at tt and 13.4 ps at ss_hot against the drive crossing, part of which alpha already holds, since dac_step times the DAC current's 50% point. With the three figures' signs flipped H3 falls by 3.6 to 3.8 dB, to -82.30 and -79.06 dBc. Mode 1 gains 3.6 dB in H3 at tt and 2.2 dB at ss_hot.

On the records of the transistor comparison the gain is smaller, 0.4 to 1.8 dB at tt and 1.0 to 1.3 dB at ss_hot, because noise fills the H3 bin of a 2^12-clock record (the model's H3 is 4 to 6 dB higher there than on 2^16 clocks). With the charge the model's mean H3 on 16 seeds lies 2.6 dB under the transistor record at tt and 2.4 dB under it at ss_hot, against 4.2 and 3.7 dB without it. On the transistors' own noise the gaps are 2.3 and 2.5 dB, against 4.1 and 3.5 dB.

The charge therefore accounts for the excess in size on long records, where it adds 2.6 to 2.8 dB against the 1.8 to 3.4 dB of the first comparison. On the 2^12-clock records it closes 1.0 to 1.8 dB of today's gap, and the 2.3 to 2.6 dB left is about one record's spread (2.1 to 2.4 dB with the charge). The transistor side is a single record a corner on older block figures, so these records do not tell whether the charge covers all of it.

model_tone now carries the charge. It moves the model figures that signoff judges, and the record's H3, as follows (seed 1, 2^16 clocks, as the bench runs them, on the runs in build/mhelper/mt_C and build/mhelper/mt_C_charge).

| model_tone figure | tt before | tt with the charge | ss_hot before | ss_hot with the charge | Limit |
|---|---|---|---|---|---|
| sndr_db | 65.17 dB | 65.34 dB | 64.50 dB | 63.55 dB | at least 60 dB, stretch 66 dB |
| sndr_mode1_db | 68.83 dB | 68.45 dB | 67.57 dB | 66.92 dB | at least 66 dB |
| overload_sndr_loss_db | 0.166 dB | 0.311 dB | 0.142 dB | 0.566 dB | at most 1 dB |
| h3_dbc | -80.96 dBc | -74.93 dBc | -75.67 dBc | -74.62 dBc | |

Every row still meets its limit, and sndr_mode1 keeps 0.92 dB at ss_hot. modulator_dc does not run the charge deck, so its model runs without the charge and model_gap does not move. With the charge at model_tone's block figures (build/mhelper/dc_check.py), the model's 256-clock DC means at -0.5, 0 and +0.5 FS are the same to the last bit, and over 16384 clocks they move by 2.5e-4 FS at most.

### Transistor records on today's circuits

We ran `make tone CORNER=ss_hot SEED=1` and `make tone CORNER=tt SEED=1` on the circuits of the model_tone runs above (extracted integrator1, the other blocks as schematics, the corner's int1_noise density at the input and 5 ps rms on every clock edge, 2^12 clocks). The model column is the 16-seed mean and spread with the charge from the table above.

| Corner | Transistors, SNDR / H2 / H3 | Model with the charge, SNDR / H2 / H3 | CPU |
|---|---|---|---|
| ss_hot | 62.46 dB / -69.9 dBc / -66.67 dBc | 64.23 +- 1.37 dB / -74.79 +- 3.24 dBc / -69.99 +- 2.09 dBc | 8563 s |
| tt | 67.17 dB / -72.55 dBc / -78.48 dBc | 65.53 +- 1.47 dB / -73.67 +- 2.23 dBc / -72.03 +- 2.44 dBc | 9062 s |

At ss_hot the transistor record's H3 lies 3.3 dB above the model's mean with the charge, 1.6 times the model's spread, and its SNDR 1.8 dB under the model's mean. At tt the record's H3 lies 6.4 dB under the model's mean and its SNDR 1.6 dB above it, so at tt this record shows no excess. One record a corner does not settle whether the charge covers the excess at ss_hot.

### What was not run

- No whole-modulator record with the DAC1 probe, and one transistor record a corner on today's circuits (above).
- modulator_dc was not run for this comparison, since its model takes no charge.
- No transistor record with DAC1 replaced by the ideal switched current (benches/diagnostics/dac1_linear.spice). Its block run (int1_vg_dac_linear) drifted by up to 0.25 V, because the stand-in's current is set by a sink replica at a fixed drain voltage and misses dac_gain, and is not used.
- No transistor record with R1 replaced (benches/diagnostics/integrator1_r1_linear.spice). rsil_vc puts its effect far below the record's spread.
- The whole-modulator run with the linear OTA was started at trtol 50 and stopped after 1412 s of CPU to free its core for the faster loop.
- The block run with the linear OTA (int1_vg_linear) drifted by up to 0.39 V at +-0.5 FS, against 0.15 V with the transistor OTA, and was not used. The stand-in has no common-mode control at its inputs, which we suspect but did not check.
- No transistor record at ss_cold. The records with noise and jitter are the two of the comparison above, on the extracted integrator1.
