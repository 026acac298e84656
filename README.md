# Passo-Sigma

Passo-Sigma is a second-order continuous-time delta-sigma modulator on IHP SG13G2. It has two modes, chosen by a static pin that changes only while rst is high. Mode 0 is the single-bit loop, built on transistors and judged over corners and mismatch. Mode 1 is a three-level loop with element swapping in its DAC, the specification's later work. It stands in the model and the decimator, and on transistors as blocks with their own benches: the two comparators' decisions, the tap generator, the code correction and swapping logic, and the DAC half elements. The level above with both modes (circuits/modulator_mode.spice) converts DC in both modes at tt outside CI, and CI still judges today's single-bit modulator (signoff/pending, three_level_mode). It digitizes a differential input of up to 0.4 V peak at a 0.6 V common mode into a 128 MHz bitstream, for a 1 MHz band at an oversampling ratio of 64. It runs from 1.08 to 1.32 V over 0 to 100 C, and takes its clock and a 0.6 V reference from outside. A direct path around the comparator compensates the half-period excess loop delay, and its gain follows the integrators' RC product. Every circuit is hand-written SPICE on sg13_lv MOS, rsil and cap_cmim.

```
           R1        C1                 R2        C2
 inp/inn --/\/\--+---||---+     +--/\/\--+---||---+
                 |  OTA1  |-----+        |  OTA2  |------> preamp pair A --+
                 |        | v1           |        | v2                     +--> StrongARM --> SR --> retiming --+--> bit
               DAC1                 DAC2 + fixed sink  preamp pair B -----+     (clk rise)          (clk fall)  |
                 ^                       ^              (taps vk0h/vk0l)                                        |
                 +-----------------------+--------------------+---------------------- d, dp, dn ----------------+
 bias: vref forced across an rsil replica of R1 sets both DAC currents, every block's bias, and ik0 = 10 uA
 direct path: ik0 across a switched capacitor (Vk0 = ik0 T / C_sc), lifted to the taps by matched PMOS followers
```

The loop is a cascade of integrators with distributed feedback. The comparator decides at the rising clock edge, and a latch transparent while the clock is low passes the decision to both NRZ current-steering DACs and to pair B at the falling edge. The loop delay is therefore half a period plus the DAC switching time. Pair B, matched to pair A, is switched by the decision between two taps Vk0 apart, which adds k0 = 1.3 times the decision at the comparator input. Vk0 is a 10 uA copy of vref over rsil flowing through a switched-capacitor resistor of cmim, so k0 moves as T/(RC) with the integrators' own coefficients. While rst is high the switched capacitor stops and a rsil hold resistor sets Vk0 at its nominal value. k1 = 2.2 comes from the switched part of DAC2 (55 uA), and a fixed sink from the same gate reference carries the rest of the 80 uA, so both virtual grounds sit at 0.4 V. Full scale is the DAC current times the input resistance, R1 (4.95 kOhm a side) plus the 50 Ohm source a side that the bias replica assumes, and the DAC current is vref over an rsil replica of R1 and that source, so the gain tracks process without trim.

In mode 1 two comparators, H and L, decide against thresholds Vth either side of the direct path's tap, and their pair (dH, dL) is corrected once, dH' = dH and dL, so the code y = dH' + dL - 1 is -1, 0 or +1. DAC1 and the switched part of DAC2 are each two half elements, A and B. Code +1 and -1 steer both, code 0 one of each, and a toggle s that flips after each code 0 and clears in reset chooses which, so the halves' mismatch is shaped out of the band: eA = dL and (dH' or s), eB = dL and (dH' or not s). In mode 0 both halves and both outputs take d. The decimator takes dH' + dL in mode 1 and 2d in mode 0.

The datasheet, with every row, the pin table and the main curves, is doc/datasheet.md.

## Results

Figures from the run of `.ci/run` of this round on a clean clone, with an empty HOME: four corners, five mismatch samples where a row asks for them. Rows on the first integrator come from its drawn layout, through the reduced netlist of `make layout` (the schematic's devices with every wiring capacitor of Magic's extraction). The other blocks are schematics, and the SNDR and overload rows come from the SystemVerilog model with parameters from block runs at each corner. Mode 1 has no whole-modulator row on transistors yet, so its rows are the model's and those of its blocks.

That run ended SIGNOFF PASS for both configurations. Against the previous round, comp_k0 runs with KLU and the DC runs at reltol 3e-4 (the same figures where compared, doc/design_failures.md), model_tone measures DAC1's transition charge and the model carries it, which lowers the model's SNDR at ss_hot by about 1 dB in mode 0 and 0.7 dB in mode 1, and the comparator, its offset sigma of 2.2 mV over 12 samples at tt and its kickback (signoff/pending, comparator_kickback) are unchanged.

| Row | Limit | Worst figure | Where | Source, bench |
|---|---|---|---|---|
| DC error, whole modulator, 256 clocks | 0.03 FS | 0.0078 FS | every corner | extracted integrator1, modulator_dc |
| DC error at tt | 0.03 FS | 0.0078 FS (0.0078, 0, 0 at -0.5, 0, +0.5) | tt | extracted integrator1, modulator_dc |
| DC error under mismatch | 0.03 FS | 0.0234 FS (15 runs) | tt, sample 1, -0.5 FS | extracted integrator1, modulator_dc |
| Supply power at tt, mode 0 | 7 mW | 5.79 mW | tt | extracted integrator1, modulator_dc |
| OTA1 unity-gain frequency | 200 MHz | 237 MHz (386 at tt) | ss_hot | extracted, int1_loop |
| OTA1 differential phase margin | 50 deg | 55.0 deg | ff_cold | extracted, int1_loop |
| OTA1 common-mode phase margin | 50 deg | 69.2 deg | ff_cold | extracted, int1_loop |
| OTA2 differential phase margin, two comparators on v2 | 50 deg | 57.1 deg | ff_cold | schematic, int2_loop |
| OTA2 common-mode phase margin, two comparators on v2 | 50 deg | 79.4 deg | ss_cold | schematic, int2_loop |
| First integrator input noise, 1 kHz to 1 MHz | 60 uV | 39.5 uV | ss_hot | extracted, .noise estimate, int1_noise |
| First integrator input noise, three-level budget (own) | 40 uV | 39.5 uV (32.5, 32.1, 29.0 at tt, ss_cold, ff_cold) | ss_hot | extracted, .noise estimate, int1_noise |
| Clock edge to 90% of DAC step (from the falling edge that launches the DAC) | 1.5 ns | 0.515 ns | ss_hot | extracted integrator1, dac_step |
| Bias loop phase margin | 50 deg | 59.6 deg | ff_cold | schematic, bias_loop |
| Bias start-up from a 1 us ramp | 5 us | 2.4 us | ss_hot | schematic, bias_startup |
| Direct path, k0 times rho (own) | 1.17 to 1.43 | 1.200 to 1.389 | ss_hot to ff_cold | schematic, comp_k0 |
| Direct path under mismatch (own) | 1.17 to 1.43 | 1.308 to 1.362 | tt, 5 samples | schematic, comp_k0 |
| Comparator offset (own) | 10 mV | -2.3 mV (sigma 2.2 mV over 12 samples, outside CI) | tt, 5 samples | schematic, comp_k0 |
| Tap settling from release (own) | 16 clocks | 15 clocks | ff_cold | schematic, comp_k0 |
| Transfer ends before the rising edge (own) | 1 ns | 1.47 ns | ss_hot | schematic, comp_k0 |
| DAC edge skew, rising against falling (own) | 7 ps | -2.13 ps | tt | extracted integrator1, dac_skew |
| DAC current against vref over R_rep (own) | 0.5 % | 0.27 % | ss_hot | schematic, bias_idac |
| DAC1 copy servo phase margin (own) | 50 deg | 82.6 deg | ff_cold | schematic, bias_loop |
| DAC2 copy servo phase margin (own) | 50 deg | 77.5 deg | ff_cold | schematic, bias_loop |
| Bias start-up after a 100 us ramp (own) | 5 us | 0 us (settled before the ramp ends) | every corner | schematic, bias_startup |
| Bias start-up from a 10 ns ramp (own) | 5 us | 1.62 us | ss_hot | schematic, bias_startup |
| Saturation with rst held (own) | 0 mV | 46.6 mV | ss_cold | extracted integrator1, reset_op |
| integrator1 alone, unity-gain frequency (own, analog configuration) | 200 MHz | 218 MHz | ss_hot | extracted, int1_alone |
| OTA1 unity-gain frequency, stretch | 300 MHz | 237 MHz, missed (gates nothing) | ss_hot | extracted, int1_loop |
| SNDR, -6 dBFS at 250 kHz, mode 0 | 60 dB | 63.55 dB (65.34 tt, 64.74 ss_cold, 65.87 ff_cold) | ss_hot | model with DAC1's transition charge, model_tone |
| SNDR, stretch, mode 0 | 66 dB | 63.55 dB, missed at every corner (gates nothing) | ss_hot | model, model_tone |
| SNDR, -6 dBFS at 250 kHz, mode 1 (own), band closed by 6 mV and halves 1.5% apart | 66 dB | 66.92 dB (68.45 tt, 68.65 ss_cold, 69.18 ff_cold) | ss_hot | model at the chosen point's thresholds and k0, model_tone |
| Model against transistors, DC mean | 0.02 FS | 0.0078 FS | tt, +0.5 FS | model and extracted integrator1, modulator_dc |
| Overload recovery, SNDR loss over 2^14 clocks (own) | 1 dB | 0.566 dB | ss_hot | model, model_tone |
| OTAs back within swing after the overload (own) | 64 clocks | 7.6 clocks | ss_hot | model, model_tone |
| Mode 1 code correction and swapping, wrong clocks in forced sequences with dH = 1, dL = 0 (own) | 0 | 0 | every corner | schematic, element_logic |
| Mode 1 element A against B positive steps (own) | 1 | 1 | every corner | schematic, element_logic |
| Toggle low after rst release (own) | 1 | 1 | every corner | schematic, element_logic |
| Code and element drives settled before the falling edge (own) | 1 ns | 2.39 ns | ss_cold | schematic, element_logic |
| Element drive turn-on against turn-off skew (own) | 2.5 ps | 0.38 ps | ss_cold | schematic, element_logic |
| DAC1 half elements, A against B (own) | 1.5 % | 0.84 % | tt, 5 samples | schematic, dac_halves |
| Decimator, mismatched words or valid out of place / unknown outputs, both modes | 0 / 0 | 0 / 0 (544 words) | tt | RTL, decimator_tb |
| Decimator setup / hold slack, 128 MHz, slow and fast, 5% derate | 0 ns | 1.917 ns (slow) / 0.105 ns (fast) | | routed, decimator_flow |
| Decimator detailed-route violations | 0 | 0 | | routed, decimator_flow |

The whole CI run took 2945 s of wall time on 8 cores (the models configuration's spec check 1898 s, its faults check 872 s), against 4108 s in the previous round.

Runs in CI and their time, from the run folders of that CI run (wall seconds of each one-thread run beside the others, so above its CPU on an idle machine):

| Run | Runs | Seconds a run | Seconds in all |
|---|---|---|---|
| modulator_dc (whole modulator, mode 0, 256 clocks and its model) | 12 corners and inputs, 15 under mismatch | 244 to 547 (cpu_s 240 to 288) | 8594 |
| comp_k0 (coarse and fine threshold search) | 4 corners, 5 samples | 268 to 307 | 2609 |
| model_tone (block runs with DAC1's charge, then the model in both modes) | 4 corners | 400 to 424 | 1647 |
| dac_skew | 4 corners | 111 to 131 | 481 |
| element_logic | 4 corners | 70 to 80 | 302 |
| decimator_flow, decimator_tb | 1 each | 177, 97 | 274 |
| dac_step, int2_loop, int1_loop, int1_noise, bias_startup | 4 corners each | 6 to 49 | 437 |
| dac_halves, bias_idac, bias_loop, reset_op | 4 corners, and 5 samples for dac_halves | 1 to 3 | 32 |

The faults check reruns model_tone at the four corners for csc_half_size and element_logic at the four corners for toggle_every_clock. No DC run stopped at reltol 3e-4 in this run, so none was made again at 1e-4.

Runs outside CI, measured for the mode-1 rows before they go in (doc/three_level.md): a mode-1 DC run on the level above with both modes takes 496 to 510 s of CPU at tt beside other work (1220 s at -0.5 FS, where reltol 3e-4 stops and the run is made again), and the quantizer bench 798 to 869 s a corner. The 27 mode-0 and 12 mode-1 DC runs on that level above would need about 23000 s of CPU, so the DC rows of both modes on it do not fit in CI as the runs stand.

dac_step's figures in the CI run (0.32, 0.51, 0.505 and 0.215 ns at tt, ss_hot, ss_cold and ff_cold) are up to 0.16 ns above single-bench runs of the same deck made earlier (0.24, 0.355, 0.345 and 0.17 ns). The cause of that difference was not found, and the table keeps the CI figures.

The loop search (doc/loop_search.md, made by `make loop`, loop model) scores each single-bit pair of k0 and k1 by its worst SNDR over RC 0.71 to 1.54, loop delay 0.52 to 0.60 and tones at -6.5, -6 and -5.5 dBFS, with 51.6 uV of input noise and 5 ps of DAC jitter inside the loop, and with each integrator leaking T/(A R C) a clock. The circuit's pair (k0 = 1.3, k1 = 2.2, tracking T/(RC)) reaches 61.7 dB there, 61.6 dB over five noise seeds and 64.4 dB at the nominal corner. The best tracking pair is now k0 = 1.4, k1 = 2.2 with 62.7 dB, 1 dB better, and the first circuit's pair (k0 = 1.4, k1 = 3.2, fixed in volts) reaches 59.9 dB. The same search sets the three-level mode's targets. Its chosen point is k0 = 1.0, k1 = 2.2 and thresholds at 18 mV (0.6 Vk0) that track Vk0, with a worst case of 66.1 dB at 40 uV and 64.6 dB at 51.7 uV (worst of five seed pairs). There, each of the following costs 0.5 dB of worst case: a comparator offset sigma of 5.4 mV, an A-B element mismatch of 4.9% with swapping or 0.12% without it, and an edge skew of 3.6 ps. With all of them together the worst case is 65.8 dB. These are loop-model figures. The sndr row takes its figure from the real-number SystemVerilog model (model_tone). The loop model also takes the DAC's edge skew (`python3 -m model.loop --predict --skew-ps S`).

The first integrator's noise is under 40 uV at every corner (own row int1_noise_low, a .noise estimate), against 51.7 uV at ss_hot before. The bias block's reference chain now runs at five DAC currents: R_rep is five strings of the 50-unit replica in parallel, the main mirror and the DAC1 copy carry five and eight DAC currents, and the reference amplifier runs on 120 uA with 10 pF on its output. The noise summary of int1_noise at ss_hot (a copy of the deck with ngspice's per-device summary, extracted integrator1, the other blocks' schematics) now puts 33% of the noise power in the DAC1 sink, 27% in OTA1, 18% in R1 and 22% in the reference chain, against 55% before. A low-pass filter between the servo and the DAC1 sink gate was tried and dropped: a resistor large enough to take the chain's noise out of the band (227 MOhm with 20 pF) dropped 8.6 mV of the sink's gate leakage at 100 C and set the DAC current 8.7% low (doc/design_failures.md). The bias block now draws 1.30 mA at tt instead of 0.41 mA.

The transistor tone runs (`make tone`, outside CI) now run on the extracted integrator1 that CI simulates, with input noise at the corner's int1_noise density and 5 ps rms of jitter on every clock edge, and doc/tone.md judges them against the model over 16 seeds on the same block figures. On this round's circuits the whole modulator gives 67.2 dB at tt and 62.5 dB at ss_hot, against the model's 65.5 +- 1.5 and 64.2 +- 1.4 dB with DAC1's transition charge, so the transistors lie within about 1.3 spreads of the model (one transistor record a corner, 2.1 to 2.2 s of CPU a clock). The search for the transistors' excess third harmonic at ss_hot cleared rsil and OTA1. DAC1's transition charge, measured this round against the virtual-ground voltage (about 100 aF/mV at tt, linear), raises the loop model's H3 by 3.0 dB at ss_hot and 5.0 dB at tt when fed in at each edge's voltage, which covers the excess of about 2 dB over several records (doc/tone.md). The SystemVerilog model now carries it in both modes, from a 36-clock block deck that model_tone runs at each corner (benches/dac_charge.sp, about 25 s of CPU). On 2^16-clock model records it raises H3 by 2.8 dB at tt and 2.6 dB at ss_hot, the size of the transistors' excess. On the 2^12-clock records of the transistor comparison it closes 1.0 to 1.8 dB of the gap, and the 2.3 to 2.6 dB left is about one record's spread (doc/tone.md, model). A transistor record on today's circuits at ss_hot still carries H3 3.3 dB above the model's mean with the charge (-66.7 against -70.0 +- 2.1 dBc, one record, 8563 s of CPU), while the tt record lies 6.4 dB under it (-78.5 against -72.0 +- 2.4 dBc, 9062 s), so third_harmonic stays on the pending list. The block benches at the five crossings of the ranges (`make crossings`, doc/crossings.md, run once on this round's circuits, now with element_logic and dac_halves) held every row. The least margins there are int1_noise_low at 39.2 uV (ff devices, wcs passives, 100 C, 1.32 V), and the direct path's k0 times rho at 1.363, the transfer window at 1.95 ns and the DAC's 90% time at 0.5 ns (ss devices, bcs passives, 0 C, 1.08 V). The element logic leads the falling edge by at least 2.39 ns with at most 0.32 ps of drive skew, and the DAC1 halves differ by at most 0.85% in five mismatch samples at each crossing. The run took 31 minutes on two workers.

## Use

Set up the Python packages and run the main job, the whole modulator converting DC inputs of -0.5, 0 and +0.5 of full scale at tt (it draws and extracts integrator1 first):

```
python3 -m pip install -r requirements.txt && make dc
```

`make dc` prints the three DC figures, power, and the model's mean and model_gap for each input. The block runs that feed the model add about half a minute of CPU to each DC run.

Run the tests, which are the Python tests, the layout build and then `signoff run` on each configuration in signoff/:

```
make test
```

Other targets:

| Target | What it runs |
|---|---|
| `make sim BENCH=int1_loop CORNER=ss_hot` | one bench at one corner |
| `make dc MODE=1 CORNER=tt` | the level above with both modes converting the three DC inputs in mode 1, with the mode-1 model on the same inputs, outside CI (doc/three_level.md) |
| `make quantizer CORNER=tt` | both comparators' thresholds after every previous code in both modes, outside CI (doc/three_level.md) |
| `make layout` | integrator1 from layout/integrator1.tcl, its extraction and the reduced netlist in build/ |
| `make loop` | the loop-search tables of both modes, doc/loop_search.md (about 500 s of CPU) |
| `make tone CORNER=tt SEED=1` | the whole transistor modulator on a -6 dBFS 250 kHz tone for 2^12 clocks, outside CI, on the view CI simulates (extracted integrator1), with input noise at the corner's int1_noise density and 5 ps rms on every clock edge from SEED (QUIET=1 for neither, VIEW=--schematic for the schematic), then the loop's prediction (set RHO, ALPHA and K0, the measured k0 times rho, for the corner) |
| `make model-tone CORNER=tt` | the model on the record of `make tone` over noise and jitter seeds 1 to SEEDS (16), mean and spread (QUIET=1 for one quiet record), from model_tone's block figures at the corner |
| `make sweep CORNER=tt` | the model's SNDR from -60 to 0 dBFS, doc/sweep.md |
| `make decimator`, `make flow` | the decimator's testbench, and its OpenROAD flow |
| `make crossings` | the short block benches at the five crossings of the ranges, doc/crossings.md |

## Tools

The project needs:
- `signoff`, the sign-off command, which judges every row of the specification over corners and mismatch. Only a run whose last line is SIGNOFF PASS is signed off. While items stand in signoff/pending the verdict is SIGNOFF OPEN.
- ngspice 45 with OSDI, and the IHP SG13G2 kit under `$PDK_ROOT` (models compiled for ngspice).
- Magic and netgen for the layout of integrator1, and KLayout's Python module for its picture.
- Verilator 5 for the SystemVerilog model (model/passo_sigma.sv), and Icarus Verilog for the decimator's testbench and reset test.
- OpenROAD-flow-scripts at `$FLOW_HOME` with the ihp-sg13g2 platform for the decimator (flow/).
- Python 3.11 with numpy and pytest, and matplotlib for the datasheet curves (requirements.txt).

`.ci/run` installs what is missing and calls `make test`.

## Files

| Folder | Contents |
|---|---|
| circuits/ | one subcircuit a file: integrator1, integrator2, comparator, dac, dac_fixed, bias, the level above (modulator) and the estimated routes between blocks (wires), and for both modes one comparator's decision (decision), the tap generator (taps), the code correction and swapping logic (element_logic), the DAC half element (dac_half) and the level above with both modes (modulator_mode) |
| benches/ | ngspice decks, the command benches (modulator_dc, model_tone, decimator_tb, decimator_flow, modulator_tone), the block runs for the model (blocks.py), the crossing runner and replica_copy.spice, a bench copy of one string of R_rep, and diagnostics/, the decks outside CI (third harmonic, DAC1 transition charge, comparator kickback) |
| layout/ | the Magic script of integrator1, its picture script and the netlist reduction |
| model/ | the SystemVerilog model and its stimulus, its Verilator runner (run.py) and long records (sweep.py), the loop's equations (loop.py) and its searches (loop_search.py), the mode-1 model runner (three_level.py), bitstream SNDR and harmonics (sndr.py), DC bitstream mean (dc.py) |
| rtl/ | the sinc3 decimator |
| flow/ | the decimator's stock OpenROAD flow settings, SDC and hooks |
| signoff/ | the models configuration, integrator1's analog configuration, the locked limits and the pending list |
| tests/ | Python tests, their own inputs in tests/cases/ with the generator, and planted faults in tests/faults/ |
| doc/ | datasheet and its curves (plots.py), design review, design failures, loop-search table, the three-level quantizer's runs, tone, sweep and crossing records, layout picture |
