# Passo-Sigma datasheet

Passo-Sigma is a second-order continuous-time delta-sigma modulator on IHP SG13G2 for a current-sense voltage. It converts a differential input of up to 0.4 V peak at a 0.6 V common mode into a 128 MHz code, for a 1 MHz band at an oversampling ratio of 64. A sinc3 decimator by 64 turns the code into 20-bit words at 2 MS/s. Mode 0 is a single-bit loop and is the one built on transistors. Mode 1, a three-level loop with element swapping in its DAC, is built in the model and the decimator, and on transistors as blocks and a level above with both modes that converts DC at tt outside CI, so its rows below are the model's and the blocks'. The loop has two RC-active integrators on Miller-compensated two-stage OTAs, a comparator with an SR output latch, NRZ current-steering DACs and a bias block that sets the DAC current as vref over an rsil replica of the input resistors, so the gain tracks process without trim. A direct path around the comparator, whose voltage follows the integrators' RC, compensates the half-period loop delay.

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
| inp, inn | modulator | in | differential input, 0.4 V peak full scale at 0.6 V common mode; resistive, R1 = 4.95 kOhm a side. Full scale holds for a 50 Ohm source a side, and each further 50 Ohm lowers the gain by about 1% |
| clk | both | in | 128 MHz clock, the comparator decides on the rising edge |
| rst | both | in | active high; holds both integrators at zero and clears the latch, and must stay high until the bias has settled and the clock runs |
| vref | modulator | in | 0.6 V reference, sets the DAC current and the input common mode of the OTAs |
| bit | modulator | out | bitstream, 1 for a positive decision, valid after the falling clock edge |
| vdd, vss | modulator | supply | 1.08 to 1.32 V |
| mode | decimator, and the modulator with both modes | in | 0: single-bit code, 1: three-level code; changed only while rst is high |
| outh, outl | modulator with both modes | out | corrected pair dH' and dL, valid after the falling clock edge; both carry d in mode 0 (circuits/modulator_mode.spice, not yet the level above that CI judges, which gives bit) |
| code[1:0] | decimator | in | mode 0: the modulator's bit on code[0], taken as 2 bit; mode 1: dH' + dL, 0 to 2 |
| data[19:0] | decimator | out | two's complement, the sinc3 window sum of the code less 2^18, so +-2^18 at full scale |
| valid | decimator | out | one-clock strobe with each word, 2 MS/s; low for the first three words after each reset, whose 190-bit windows reach back before it |

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | 0 to 100 C |
| Clock | 128 MHz from outside |
| Reference | 0.6 V from outside |
| Input source | 50 Ohm a side, for full scale and every DC row |
| Corners judged | tt (1.2 V, 27 C), ss_hot (1.08 V, 100 C, wcs passives), ss_cold (1.08 V, 0 C, wcs), ff_cold (1.32 V, 0 C, bcs), 5 mismatch samples at tt |

## Performance

Worst figure over tt, ss_hot, ss_cold and ff_cold (and the five mismatch samples where a row has them), from the CI run of this round, `.ci/run` on a clean clone with an empty HOME. Extracted means the first integrator is its drawn layout with every wiring capacitor of Magic's extraction, and the other blocks are schematics. Rows marked own are the project's, beyond the specification's.

| Row | Limit | Worst | Corner | Source | Bench |
|---|---|---|---|---|---|
| SNDR, 250 kHz at -6 dBFS, 1 MHz band, mode 0 | at least 60 dB | 63.55 dB | ss_hot | model with DAC1's transition charge, extracted integrator1's parameters | model_tone |
| SNDR, stretch, mode 0 | 66 dB | 65.87 dB at best, missed at every corner (gates nothing) | ff_cold | model | model_tone |
| SNDR, 250 kHz at -6 dBFS, mode 1 (own), band closed by 6 mV and halves 1.5% apart | at least 66 dB | 66.92 dB | ss_hot | model at the chosen point's thresholds and k0 | model_tone |
| DC error, 256 clocks from reset | 0.03 FS | 0.0078 FS | every corner, at -0.5 FS | extracted | modulator_dc |
| DC error at tt | 0.03 FS | 0.0078 FS | tt | extracted | modulator_dc |
| DC error under mismatch | 0.03 FS | 0.0234 FS (15 runs) | tt, sample 1, -0.5 FS | extracted | modulator_dc |
| Model against transistors, DC mean | 0.02 FS | 0.0078 FS (one count of 256) | tt, +0.5 FS | model and extracted | modulator_dc |
| Supply power, mode 0 | 7 mW | 5.79 mW | tt | extracted | modulator_dc |
| OTA1 unity-gain frequency in its integrator | 200 MHz | 237 MHz | ss_hot | extracted | int1_loop |
| OTA1 unity-gain frequency, stretch | 300 MHz | 237 MHz, missed (gates nothing) | ss_hot | extracted | int1_loop |
| OTA1 differential phase margin | 50 deg | 55.0 deg | ff_cold | extracted | int1_loop |
| OTA1 common-mode phase margin | 50 deg | 69.2 deg | ff_cold | extracted | int1_loop |
| First integrator input noise, 1 kHz to 1 MHz | 60 uV | 39.5 uV | ss_hot | extracted, .noise estimate | int1_noise |
| First integrator input noise, three-level budget (own) | 40 uV | 39.5 uV | ss_hot | extracted, .noise estimate | int1_noise |
| Clock edge to 90% of the DAC step | 1.5 ns | 0.515 ns | ss_hot | extracted | dac_step |
| OTA2 differential phase margin, two comparators on v2 | 50 deg | 57.1 deg | ff_cold | schematic | int2_loop |
| OTA2 common-mode phase margin, two comparators on v2 | 50 deg | 79.4 deg | ss_cold | schematic | int2_loop |
| Bias loop phase margin | 50 deg | 59.6 deg | ff_cold | schematic | bias_loop |
| Bias start-up from a 1 us ramp | 5 us | 2.4 us | ss_hot | schematic | bias_startup |
| Decimator, mismatched words, both modes | 0 | 0 (544 words) | tt | RTL, Icarus | decimator_tb |
| Decimator, unknown outputs after reset | 0 | 0 | tt | RTL, Icarus | decimator_tb |
| Decimator setup slack, 128 MHz, slow and fast corners, 5% derate | 0 ns | 1.917 ns | slow | routed netlist | decimator_flow |
| Decimator hold slack | 0 ns | 0.105 ns | fast | routed netlist | decimator_flow |
| Decimator detailed-route violations | 0 | 0 | | routed layout | decimator_flow |
| Overload recovery, SNDR of 2^14 clocks after 64 clocks at 1.2 FS (own) | 1 dB | 0.566 dB | ss_hot | model | model_tone |
| OTAs back within their swing after that overload (own) | 64 clocks | 7.6 clocks | ss_hot | model | model_tone |
| Direct path, k0 times rho (own) | 1.17 to 1.43 | 1.200 to 1.389 | ss_hot to ff_cold | schematic | comp_k0 |
| Direct path under mismatch (own) | 1.17 to 1.43 | 1.308 to 1.362 | tt, 5 samples | schematic | comp_k0 |
| Comparator offset (own) | 10 mV | -2.3 mV (sigma 2.2 mV over 12 samples, outside CI) | tt, 5 samples | schematic | comp_k0 |
| Tap settling from release (own) | 16 clocks | 15 clocks | ff_cold | schematic | comp_k0 |
| Transfer ends before the rising edge (own) | 1 ns | 1.47 ns | ss_hot | schematic | comp_k0 |
| DAC edge skew, rising against falling (own) | 7 ps | -2.13 ps | tt | extracted | dac_skew |
| DAC current against vref over R_rep (own) | 0.5 % | 0.27 % | ss_hot | schematic | bias_idac |
| DAC1 and DAC2 copy servo phase margins (own) | 50 deg | 82.6 and 77.5 deg | ff_cold | schematic | bias_loop |
| Bias start-up after a 100 us ramp (own) | 5 us | 0 us | every corner | schematic | bias_startup |
| Bias start-up from a 10 ns ramp (own) | 5 us | 1.62 us | ss_hot | schematic | bias_startup |
| Saturation with rst held (own) | 0 mV | 46.6 mV | ss_cold | extracted | reset_op |
| Mode 1 code correction and swapping, wrong clocks (own) | 0 | 0 | every corner | schematic, block alone | element_logic |
| Mode 1 element A against B positive steps (own) | 1 | 1 | every corner | schematic, block alone | element_logic |
| Toggle low after rst release (own) | 1 | 1 | every corner | schematic, block alone | element_logic |
| Code and element drives settled before the falling edge (own) | 1 ns | 2.39 ns | ss_cold | schematic, block alone | element_logic |
| Element drive turn-on against turn-off skew (own) | 2.5 ps | 0.38 ps | ss_cold | schematic, block alone | element_logic |
| DAC1 half elements, A against B (own) | 1.5 % | 0.84 % | tt, 5 samples | schematic | dac_halves |
| integrator1 alone, unity-gain frequency (own, its analog configuration) | 200 MHz | 216 MHz | ss_hot | extracted | int1_alone |

The drawn first integrator passes DRC and LVS in its analog configuration (integrator1.toml). The planted faults are caught: a missing bias start-up device (bias_startup), R1's inn pad on the wrong string in the layout (LVS), the direct path's switched capacitor at half size (sndr, through the model's k0), the mode-1 toggle flipping on every clock (element_code), and one comb of the decimator delayed by two samples (decimator_bench).

## Model

The real-number model (model/passo_sigma.sv) is the loop of two integrators, the comparator with its direct path and the NRZ DACs in real numbers. Each integrator is an ideal RC integrator with the leak of its OTA's finite gain, T/(A R C) a clock, followed by a single pole at the OTA's in-place unity-gain frequency with a slew limit, and both are clipped at 0.6 V differential (int_slew measures 0.79 and 0.67 V at tt, so the model clips early). The DAC edge follows the deciding clock edge by alpha T, a rising decision later by the measured edge skew, and every edge carries 5 ps rms of jitter from a fixed seed. The first integrator's input-referred noise is the .noise estimate of int1_noise, held for one clock. The model starts from the reset state at rst release, as the transistors do. In mode 1 it decides with two comparators against thresholds after each previous code, corrects the pair (dH' = dH and dL), steers the two half elements of each DAC with the toggle, and carries their mismatch and each element's edge skew. At each DAC1 edge of an element the model adds that element's transition charge beyond I T, a fixed charge per edge direction plus a slope against the virtual-ground voltage, from a block deck at the corner (benches/dac_charge.sp).

model_tone measures the parameters at each corner with short block runs through the corner's netlist (extracted integrator1, the other blocks' schematics), then runs the model for 2^16 clocks. The model runs under Verilator, which takes 0.7 s for 2^16 clocks after a 14 s build, against about 220 s in Icarus.

Block figures and model results by corner, from model_tone in the CI run of this round. Mode 1 takes the chosen point's thresholds and k0 (1.0, Vth 0.6 Vk0) scaled by rho, with the band between the thresholds closed by 6 mV and the element halves 1.5% apart, because the three-level quantizer is not yet on transistors.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| RC over nominal | 1.000 | 1.528 | 1.140 | 0.716 |
| k0, mode 0 | 1.345 | 0.785 | 1.184 | 1.979 |
| alpha | 0.536 | 0.557 | 0.557 | 0.525 |
| edge skew (ps) | -2.13 | -0.95 | -1.43 | -1.43 |
| DAC gain | 0.9982 | 0.9945 | 0.9973 | 1.0008 |
| comparator offset (mV) | 0.40 | -0.20 | -0.20 | -0.20 |
| OTA1 gain (dB) | 40.8 | 39.6 | 41.1 | 41.3 |
| OTA1 UGF in place (MHz) | 386 | 237 | 351 | 524 |
| OTA1 slew (V/ns) | 0.51 | 0.32 | 0.44 | 0.72 |
| OTA2 gain (dB) | 41.9 | 40.9 | 42.4 | 42.3 |
| OTA2 UGF in place, two comparators on v2 (MHz) | 344 | 214 | 310 | 470 |
| OTA2 slew (V/ns) | 0.45 | 0.26 | 0.37 | 0.67 |
| input noise, .noise estimate (uV) | 32.5 | 39.5 | 32.1 | 29.0 |
| SNDR mode 0, 2^16 clocks (dB) | 65.34 | 63.55 | 64.74 | 65.87 |
| H2 / H3 mode 0 (dBc) | -78.6 / -74.9 | -84.2 / -74.6 | -80.0 / -77.6 | -85.7 / -75.9 |
| SNDR mode 1, 2^16 clocks (dB) | 68.45 | 66.92 | 68.65 | 69.18 |
| H2 / H3 mode 1 (dBc) | -80.3 / -78.3 | -83.0 / -75.1 | -85.3 / -79.1 | -84.9 / -79.3 |
| share of code 0, mode 1 | 0.484 | 0.454 | 0.482 | 0.469 |
| overload SNDR loss (dB) | 0.31 | 0.57 | 0.12 | 0.08 |
| overload recovery (clocks) | 5.3 | 7.6 | 5.9 | 4.1 |

## Curves

Each picture names the run that made it.

- Model output spectrum at tt and ss_hot: ![spectrum](spectrum.png)
- Model SNDR against input amplitude at tt and ss_hot: ![sweep](sndr_sweep.png)
- DC transfer error, transistors beside the model: ![dc](dc_transfer.png)
- First integrator loop gain and phase, extracted layout at tt: ![loop](int1_loop_gain.png)
- Drawn first integrator: ![layout](integrator1_layout.png)

## Decimator

The decimator (rtl/decimator.sv) has three 20-bit integrators at 128 MHz, wrapping modulo 2^20, and three combs at 2 MHz behind a clock enable in the same clock domain. Each clock adds a sample of 0 to 2 (2 bit in mode 0, dH' + dL in mode 1), so the sum over a 190-clock sinc3 window lies between 0 and 2 x 64^3 = 2^19, and 20 bits of wrap-around arithmetic are exact. valid stays low for the first three words after every reset, whose windows reach back before it, so the first valid word holds a full window. The self-checking testbench drives the decimator with the model's code in both modes, compares every valid word with the 190-tap kernel applied to the same samples, and checks that valid is low for the partial words after each reset.

| Figure | Value |
|---|---|
| Words compared with the reference (tone and the three DC inputs, in both modes) | 544, no mismatch |
| Unknown output bits after reset | 0 |
| Worst setup slack, 128 MHz, 5% derate | 1.917 ns (slow corner) |
| Worst hold slack | 0.105 ns (fast corner) |
| Detailed-route violations | 0 |

Figures from decimator_tb and decimator_flow in the CI run of this round. The cell area and the flow's run time were not measured again for the 20-bit decimator.
