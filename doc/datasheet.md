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
| valid | decimator | out | one-clock strobe with each word, 2 MS/s |

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | 0 to 100 C |
| Clock | 128 MHz from outside |
| Reference | 0.6 V from outside |
| Corners judged | tt (1.2 V, 27 C), ss_hot (1.08 V, 100 C, wcs passives), ss_cold (1.08 V, 0 C, wcs), ff_cold (1.32 V, 0 C, bcs), 5 mismatch samples at tt |

## Performance

FIGURES_TABLE

## Model

The real-number model (model/passo_sigma.sv) is the loop of two integrators, the comparator with its direct path and the NRZ DACs in real numbers. Each integrator is an ideal RC integrator with the leak of its OTA's finite gain, followed by a single pole at the OTA's in-place unity-gain frequency with a slew limit, and both are clipped at 0.6 V differential (int_slew measures 0.79 and 0.67 V at tt, so the model clips early). The DAC edge follows the deciding clock edge by alpha T, a rising decision later by the measured edge skew, and every edge carries 5 ps rms of jitter from a fixed seed. The first integrator's input-referred noise is the .noise estimate of int1_noise, held for one clock. The model starts from the reset state at rst release, as the transistors do.

model_tone measures the parameters at each corner with short block runs through the corner's netlist (extracted integrator1, the other blocks' schematics), then runs the model for 2^16 clocks. The model runs under Verilator, which takes 0.7 s for 2^16 clocks after a 14 s build, against about 220 s in Icarus.

MODEL_TABLE

## Curves

Each picture names the run that made it.

- Model output spectrum at tt and ss_hot: ![spectrum](spectrum.png)
- Model SNDR against input amplitude at tt and ss_hot: ![sweep](sndr_sweep.png)
- DC transfer error, transistors beside the model: ![dc](dc_transfer.png)
- First integrator loop gain and phase, extracted layout at tt: ![loop](int1_loop_gain.png)
- Drawn first integrator: ![layout](integrator1_layout.png)

## Decimator

The decimator (rtl/decimator.sv) has three 19-bit integrators at 128 MHz, wrapping modulo 2^19, and three combs at 2 MHz behind a clock enable in the same clock domain. The count of ones in a 190-clock sinc3 window lies between 0 and 64^3 = 2^18, so 19 bits of wrap-around arithmetic are exact. The self-checking testbench drives it with the model's bitstream and compares every word with the 190-tap kernel applied to the same bits.

DECIMATOR_TABLE
