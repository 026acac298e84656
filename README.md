# Passo-Sigma

Passo-Sigma is a second-order, single-bit, continuous-time delta-sigma modulator on IHP SG13G2. It digitizes a differential input of up to 0.4 V peak at a 0.6 V common mode into a 128 MHz bitstream, for a 1 MHz band at an oversampling ratio of 64. It runs from 1.08 to 1.32 V over 0 to 100 C, and takes its clock and a 0.6 V reference from outside. A direct path around the comparator compensates the half-period excess loop delay. Every circuit is hand-written SPICE on sg13_lv MOS, rsil and cap_cmim.

```
           R1        C1                 R2        C2
 inp/inn --/\/\--+---||---+     +--/\/\--+---||---+
                 |  OTA1  |-----+        |  OTA2  |------> preamp pair A --+
                 |        | v1           |        | v2                     +--> StrongARM --> SR --> retiming --+--> bit
               DAC1                    DAC2           preamp pair B ------+     (clk rise)          (clk fall)  |
                 ^                       ^              (taps vk0h/vk0l)                                        |
                 +-----------------------+--------------------+---------------------- d, dp, dn ----------------+
 bias: vref forced across an rsil replica of R1 sets both DAC currents, every block's bias, and the vk0 taps
```

The loop is a cascade of integrators with distributed feedback. The comparator decides at the rising clock edge, and a latch transparent while the clock is low passes the decision to both NRZ current-steering DACs and to pair B at the falling edge. The loop delay is therefore half a period plus the DAC switching time. Pair B, matched to pair A and switched between two taps of an rsil divider of vref, adds k0 times the decision at the comparator input, so k0 is a resistor ratio. Full scale is the DAC current times the input resistance, and the DAC current is vref over an rsil replica of R1, so the gain tracks process without trim.

## Results

Figures from the whole `signoff run signoff/passo_sigma.toml` made by `.ci/run` on a clean clone (four corners, five mismatch samples for the DC error), on the schematic. No figure here comes from the model or an extracted layout yet, and the rows that the specification sets on the extracted layout are held to the schematic until the first integrator is drawn.

| Row | Limit | Worst figure | Where | Source |
|---|---|---|---|---|
| DC error, whole modulator, 256 clocks | 0.03 FS | 0.0156 FS | tt, -0.5 FS (every corner at most 0.0156) | schematic, modulator_dc |
| DC error at tt | 0.03 FS | 0.0156 FS (0.0156, 0, 0.0078 at -0.5, 0, +0.5) | tt | schematic, modulator_dc |
| DC error under mismatch | 0.03 FS | 0.0234 FS | tt, 5 samples, -0.5 FS | schematic, modulator_dc |
| Supply power at tt | 7 mW | 4.48 mW | tt | schematic, modulator_dc |
| OTA1 unity-gain frequency | 200 MHz | 278 MHz (468 at tt) | ss_hot | schematic, int1_loop |
| OTA1 differential phase margin | 50 deg | 62.3 deg | ff_cold | schematic, int1_loop |
| OTA1 common-mode phase margin | 50 deg | 76.2 deg | ss_cold | schematic, int1_loop |
| OTA2 differential phase margin | 50 deg | 61.2 deg | ff_cold | schematic, int2_loop |
| OTA2 common-mode phase margin | 50 deg | 78.4 deg | ss_cold | schematic, int2_loop |
| First integrator input noise, 1 kHz to 1 MHz | 60 uV | 51.6 uV | ss_hot | schematic, .noise estimate, int1_noise |
| Clock edge to 90% of DAC step | 1.5 ns | 0.52 ns | ss_cold | schematic, dac_step |
| Bias loop phase margin | 50 deg | 70.1 deg | ff_cold | schematic, bias_loop |
| Bias start-up from a 1 us ramp | 5 us | 1.94 us | ss_hot | schematic, bias_startup |
| OTA1 unity-gain frequency, stretch | 300 MHz | 278 MHz, missed (gates nothing) | ss_hot | schematic, int1_loop |
| SNDR, -6 dBFS at 250 kHz | 60 dB | not built | | model |
| Model against transistors, DC mean | 0.02 FS | not built | | model |

The ideal-loop search (doc/loop_search.md, made by `make loop`) gives 62.1 dB of SQNR in the worst case of RC 0.71 to 1.54 and alpha 0.52 to 0.60 for k0 = 1.4 and k1 = 3.2. This is the loop alone, before noise and jitter. The real-number model, the decimator, the drawn first integrator and the datasheet are not built yet; signoff/pending lists them with every other open item.

One whole-modulator DC run at tt takes 211 to 214 s of CPU on one core (cpu_s of modulator_dc in the same CI run), under the 4 minute aim. The whole CI run took 908 s of wall time on 8 cores.

## Use

Set up the Python packages and run the main job, the whole modulator converting DC inputs of -0.5, 0 and +0.5 of full scale at tt:

```
python3 -m pip install -r requirements.txt && make dc
```

Run the tests, which are the Python tests and then `signoff run` on each configuration in signoff/:

```
make test
```

`make sim BENCH=int1_loop CORNER=ss_hot` runs one bench at one corner, and `make loop` remakes the loop-search table.

## Tools

The project needs:
- `signoff`, the sign-off command, which judges every row of the specification over corners and mismatch. Only a run whose last line is SIGNOFF PASS is signed off. While items stand in signoff/pending the verdict is SIGNOFF OPEN.
- ngspice 45 with OSDI, and the IHP SG13G2 kit under `$PDK_ROOT` (models compiled for ngspice).
- Python 3.11 with numpy and pytest (requirements.txt).

`.ci/run` installs what is missing and calls `make test`.

## Files

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a file: integrator1, integrator2, comparator, dac, bias, and the level above, modulator |
| benches/ | ngspice decks, the command bench modulator_dc.py, and replica_copy.spice, the bench copy of R_rep |
| model/ | loop search (loop.py), bitstream SNDR (sndr.py), DC bitstream mean (dc.py) |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | Python tests, and planted faults in tests/faults/ |
| doc/ | design review, design failures, loop-search table |
