# Passo-Sigma datasheet

Passo-Sigma is a second-order, single-bit, continuous-time delta-sigma modulator on IHP SG13G2 for a current-sense voltage. It converts a differential input of up to 0.4 V peak at a 0.6 V common mode into a 128 MHz bitstream, for a 1 MHz band at an oversampling ratio of 64. A sinc3 decimator by 64 turns the bitstream into 19-bit words at 2 MS/s. The loop has two RC-active integrators on Miller-compensated two-stage OTAs, a comparator with an SR output latch, NRZ current-steering DACs and a bias block that sets the DAC current as vref over an rsil replica of the input resistors, so the gain tracks process without trim. A direct path around the comparator, whose voltage follows the integrators' RC, compensates the half-period loop delay.

```
           R1        C1                 R2        C2
 inp/inn --/\/\--+---||---+     +--/\/\--+---||---+
                 |  OTA1  |-----+        |  OTA2  |------> preamp pair A --+
                 |        | v1           |        | v2                     +--> latch --> SR --> retiming --+--> bit --> decimator --> data, valid
               DAC1                 DAC2 + fixed sink  preamp pair B -----+    (clk rise)        (clk fall)  |
                 ^                       ^              (taps +-Vk0)                                         |
                 +-----------------------+--------------------+------------------ d ------------------------+
```

## Pins

| Pin | Block | Direction | Description |
|---|---|---|---|
| inp, inn | modulator | in | differential input, 0.4 V peak full scale at 0.6 V common mode |
| clk | both | in | 128 MHz clock, the comparator decides on the rising edge |
| rst | both | in | active high; holds both integrators at zero and clears the latch, and must stay high until the bias has settled and the clock runs |
| vref | modulator | in | 0.6 V reference, sets the DAC current and the input common mode of the OTAs |
| bit | modulator | out | bitstream, 1 for a positive decision, valid after the falling clock edge |
| vdd, vss | modulator | supply | 1.08 to 1.32 V |
| bitstream | decimator | in | the modulator's bit |
| data[18:0] | decimator | out | two's complement, count of ones in the sinc3 window less 2^17, so +-2^17 at full scale |
| valid | decimator | out | one-clock strobe with each word, 2 MS/s; low for the first three words after each reset, whose 190-bit windows reach back before it |

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | 0 to 100 C |
| Clock | 128 MHz from outside |
| Reference | 0.6 V from outside |
| Corners judged | tt (1.2 V, 27 C), ss_hot (1.08 V, 100 C, wcs passives), ss_cold (1.08 V, 0 C, wcs), ff_cold (1.32 V, 0 C, bcs), 5 mismatch samples at tt |

## Performance

Worst figure over tt, ss_hot, ss_cold and ff_cold (and the five mismatch samples where a row has them), from the CI run of this round, `.ci/run` on a clean clone with an empty HOME. Extracted means the first integrator is its drawn layout with every wiring capacitor of Magic's extraction, and the other blocks are schematics. Rows marked own are the project's, beyond the specification's.

| Row | Limit | Worst | Corner | Source | Bench |
|---|---|---|---|---|---|
| SNDR, 250 kHz at -6 dBFS, 1 MHz band | at least 60 dB | 63.5 dB | ss_hot | model, extracted integrator1's parameters | model_tone |
| SNDR, stretch | 66 dB | 65.8 dB at best, missed (gates nothing) | ff_cold | model | model_tone |
| DC error, 256 clocks from reset | 0.03 FS | 0.0078 FS | every corner, at -0.5 FS | extracted | modulator_dc |
| DC error at tt | 0.03 FS | 0.0078 FS | tt | extracted | modulator_dc |
| DC error under mismatch | 0.03 FS | 0.0078 FS (15 runs) | tt, 5 samples | extracted | modulator_dc |
| Model against transistors, DC mean | 0.02 FS | 0.0078 FS (one count of 256) | tt, ss_hot, ss_cold and ff_cold | model and extracted | modulator_dc |
| Supply power | 7 mW | 4.59 mW | tt | extracted | modulator_dc |
| OTA1 unity-gain frequency in its integrator | 200 MHz | 234 MHz | ss_hot | extracted | int1_loop |
| OTA1 unity-gain frequency, stretch | 300 MHz | 234 MHz, missed (gates nothing) | ss_hot | extracted | int1_loop |
| OTA1 differential phase margin | 50 deg | 55.8 deg | ff_cold | extracted | int1_loop |
| OTA1 common-mode phase margin | 50 deg | 66.9 deg | ff_cold | extracted | int1_loop |
| First integrator input noise, 1 kHz to 1 MHz | 60 uV | 51.7 uV | ss_hot | extracted, .noise estimate | int1_noise |
| Clock edge to 90% of the DAC step | 1.5 ns | 0.51 ns | ss_hot | extracted | dac_step |
| OTA2 differential phase margin | 50 deg | 60.7 deg | ff_cold | schematic | int2_loop |
| OTA2 common-mode phase margin | 50 deg | 79.3 deg | ss_cold | schematic | int2_loop |
| Bias loop phase margin | 50 deg | 68.3 deg | ff_cold | schematic | bias_loop |
| Bias start-up from a 1 us ramp | 5 us | 1.96 us | ss_hot | schematic | bias_startup |
| Decimator, mismatched words | 0 | 0 | tt | RTL, Icarus | decimator_tb |
| Decimator, unknown outputs after reset | 0 | 0 | tt | RTL, Icarus | decimator_tb |
| Decimator setup slack, 128 MHz, slow and fast corners, 5% derate | 0 ns | 1.944 ns | slow | routed netlist | decimator_flow |
| Decimator hold slack | 0 ns | 0.109 ns | fast | routed netlist | decimator_flow |
| Decimator detailed-route violations | 0 | 0 | | routed layout | decimator_flow |
| Overload recovery, SNDR of 2^14 clocks after 64 clocks at 1.2 FS (own) | 1 dB | 0.39 dB | ff_cold | model | model_tone |
| OTAs back within their swing after that overload (own) | 64 clocks | 7.0 clocks | ss_hot | model | model_tone |
| Direct path, k0 times rho (own) | 1.17 to 1.43 | 1.224 to 1.347 | ss_hot to ff_cold | schematic | comp_k0 |
| Direct path under mismatch (own) | 1.17 to 1.43 | 1.282 to 1.315 | tt, 5 samples | schematic | comp_k0 |
| Comparator offset (own) | 10 mV | -7.8 mV | tt, 5 samples | schematic | comp_k0 |
| Tap settling from release (own) | 16 clocks | 14 clocks | ff_cold | schematic | comp_k0 |
| Transfer ends before the rising edge (own) | 1 ns | 1.46 ns | ss_hot | schematic | comp_k0 |
| DAC edge skew, rising against falling (own) | 7 ps | -4.7 ps | tt | extracted | dac_skew |
| DAC current against vref over R_rep (own) | 0.5 % | 0.32 % | ss_hot | schematic | bias_idac |
| DAC1 and DAC2 copy servo phase margins (own) | 50 deg | 79.1 and 77.4 deg | ff_cold | schematic | bias_loop |
| Bias start-up after a 100 us ramp (own) | 5 us | 0 us | every corner | schematic | bias_startup |
| Bias start-up from a 10 ns ramp (own) | 5 us | 0.83 us | ss_hot | schematic | bias_startup |
| Saturation with rst held (own) | 0 mV | 46.6 mV | ss_cold | extracted | reset_op |
| integrator1 alone, unity-gain frequency (own, its analog configuration) | 200 MHz | 216 MHz | ss_hot | extracted | int1_alone |

The drawn first integrator passes DRC and LVS in its analog configuration (integrator1.toml). The planted faults are caught: a missing bias start-up device (bias_startup), R1's inn pad on the wrong string in the layout (LVS), the direct path's switched capacitor at half size (sndr, through the model's k0), and one comb of the decimator delayed by two samples (decimator_bench).

## Model

The real-number model (model/passo_sigma.sv) is the loop of two integrators, the comparator with its direct path and the NRZ DACs in real numbers. Each integrator is an ideal RC integrator with the leak of its OTA's finite gain, T/(A R C) a clock, followed by a single pole at the OTA's in-place unity-gain frequency with a slew limit, and both are clipped at 0.6 V differential (int_slew measures 0.79 and 0.67 V at tt, so the model clips early). The DAC edge follows the deciding clock edge by alpha T, a rising decision later by the measured edge skew, and every edge carries 5 ps rms of jitter from a fixed seed. The first integrator's input-referred noise is the .noise estimate of int1_noise, held for one clock. The model starts from the reset state at rst release, as the transistors do.

model_tone measures the parameters at each corner with short block runs through the corner's netlist (extracted integrator1, the other blocks' schematics), then runs the model for 2^16 clocks. The model runs under Verilator, which takes 0.7 s for 2^16 clocks after a 14 s build, against about 220 s in Icarus.

Block figures and model results by corner, from model_tone in the CI run of this round. dac_skew in that run took steps of up to 50 ps, which moved the edge skew (extracted integrator1) by up to about 0.5 ps against the previous round's CI run, and the SNDR by 0.1 to 0.7 dB with it: a single 2^16-clock record with noise moves by that much when any parameter moves in its last digits (ff_cold went from 65.1 to 65.8 dB with the skew moving from -2.0 to -2.02 ps).

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| RC over nominal | 1.000 | 1.528 | 1.140 | 0.716 |
| k0 | 1.293 | 0.801 | 1.138 | 1.894 |
| alpha | 0.536 | 0.556 | 0.556 | 0.524 |
| edge skew (ps) | -4.7 | -2.6 | -3.3 | -2.0 |
| DAC gain | 0.9983 | 0.9940 | 0.9970 | 1.0008 |
| comparator offset (mV) | -0.00 | -0.00 | -0.00 | 0.57 |
| OTA1 gain (dB) | 40.8 | 39.6 | 41.1 | 41.3 |
| OTA1 UGF in place (MHz) | 381 | 234 | 346 | 517 |
| OTA1 slew (V/ns) | 0.51 | 0.32 | 0.44 | 0.72 |
| OTA2 gain (dB) | 41.9 | 40.9 | 42.4 | 42.3 |
| OTA2 UGF in place (MHz) | 377 | 230 | 338 | 521 |
| OTA2 slew (V/ns) | 0.47 | 0.27 | 0.38 | 0.69 |
| input noise, .noise estimate (uV) | 41.2 | 51.7 | 41.1 | 36.1 |
| SNDR, 2^16 clocks (dB) | 64.5 | 63.5 | 64.9 | 65.8 |
| H2 (dBc) | -74.0 | -79.0 | -76.8 | -79.9 |
| H3 (dBc) | -80.2 | -75.8 | -81.5 | -77.7 |
| overload SNDR loss (dB) | 0.23 | 0.29 | 0.37 | 0.39 |
| overload recovery (clocks) | 5.0 | 7.0 | 5.5 | 3.8 |

## Curves

Each picture names the run that made it.

- Model output spectrum at tt and ss_hot: ![spectrum](spectrum.png)
- Model SNDR against input amplitude at tt and ss_hot: ![sweep](sndr_sweep.png)
- DC transfer error, transistors beside the model: ![dc](dc_transfer.png)
- First integrator loop gain and phase, extracted layout at tt: ![loop](int1_loop_gain.png)
- Drawn first integrator: ![layout](integrator1_layout.png)

## Decimator

The decimator (rtl/decimator.sv) has three 19-bit integrators at 128 MHz, wrapping modulo 2^19, and three combs at 2 MHz behind a clock enable in the same clock domain. The count of ones in a 190-clock sinc3 window lies between 0 and 64^3 = 2^18, so 19 bits of wrap-around arithmetic are exact. valid stays low for the first three words after every reset, whose windows reach back before it, so the first valid word holds a full window. The self-checking testbench drives the decimator with the model's bitstream, compares every valid word with the 190-tap kernel applied to the same bits, and checks that valid is low for the partial words after each of its two resets.

| Figure | Value |
|---|---|
| Words compared with the reference (tone and the three DC inputs) | 278, no mismatch |
| Unknown output bits after reset | 0 |
| Worst setup slack, 128 MHz, 5% derate | 1.944 ns (slow corner; 4.075 ns fast) |
| Worst hold slack | 0.109 ns (fast corner; 0.281 ns slow) |
| Detailed-route violations | 0 |
| Cell area | 22814 um^2, 1645 instances with fill |
| Flow run time | about 255 s wall, 405 s CPU on two threads |

Figures from decimator_tb and decimator_flow in the CI run of this round, except area and run time, which are from a separate run of the same flow.
