# Three-level quantizer on transistors

Mode 1 needs two comparators, H and L, on v2 and a tap set that gives each of them one threshold per previous code. We built them as three blocks beside today's comparator, which the modulator in CI still uses:

- circuits/decision.spice holds one decision: the preamplifier with pairs A and B, the StrongARM latch, its buffers and the SR latch, with today's sizes. Comparator H runs in both modes. Comparator L has its latch clock gated and pair B's tail off while its en pin (mode) is low, which saves 80 uA and moves pair A's load on v2 from 217.5 to 215.7 fF a side. Turning pair A off as well would have dropped that load to 62.9 fF and changed OTA2's loading between the modes.
- circuits/taps.spice holds the switched-capacitor Vk0 and its phase generator as in the comparator, PMOS followers at 160 uA, and a divider of 32 equal rsil units (250 Ohm each) between the followers, one unit being 0.05 loop units in mode 1. Its taps sit at 0.2, 0.3, 0.65 and 0.8 loop units either side of one centre, so pair B's common mode (about 0.68 V) does not depend on the code. Static muxes give comparator H the 0.65 taps in mode 0 (k0 = 1.3) and the taps for k0 y + 0.6 in mode 1, and L the taps for k0 y - 0.6. The tap switches are 6 um transmission gates driven by element_logic's up, zero and down lines. The preamplifier reference diode on ipre sits here alone, because three diodes on the 20 uA line would split it.
- circuits/element_logic.spice (earlier round) corrects the pair, swaps the elements and drives the DAC halves and the tap lines.

The taps change k0 with the mode, so each mode keeps its own point of the loop search: k0 = 1.3 in mode 0 and k0 = 1.0 with thresholds at 0.6 loop units in mode 1. One k0 of 1.3 for both would take mode 1 off the search's candidates, whose best point at k0 = 1.2 scores 66.9 dB worst case on the first seed pair against the chosen point's 67.1 dB (doc/loop_search.md, loop model). The cost of one k0 of 1.0 in mode 0 was not computed.

## Quantizer bench

benches/quantizer.sp runs the bias block, both decisions, the taps, element_logic and the four DAC half elements in one clocked deck, mode 0 first and mode 1 after a reset. Each threshold is found by bisection: the control section stops after every decision and sets the next v2 from the corrected code, with a setup clock that forces the previous code before each probe clock. Eleven probes start from a bracket of 1.5 loop units about the value that the measured tap span predicts and end within 0.05 mV at tt. A threshold outside the bracket is reported at its edge and counted in pinned_searches, so an offset far off still prints a value. A ramp like comp_k0's would need over 600 clocks at about 4 s of CPU a clock; the bench runs 219.

`make quantizer CORNER=C` runs it outside CI (schematic). No row judges it yet, and it has not run under mismatch or at ss_cold.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| rho | 1.000 | 1.528 | 0.716 |
| Divider span | 48.60 mV | 30.35 mV | 69.23 mV |
| Mode 0, H after d = 1 and d = 0 | 39.51 and -38.53 mV | 24.67 and -22.28 mV | 56.28 and -55.58 mV |
| Mode 0, k0 (k0 times rho) | 1.299 (1.298) | 0.781 (1.194) | 1.861 (1.333) |
| Mode 0, offset | 0.49 mV | 1.19 mV | 0.35 mV |
| Mode 1, H after y = +1, 0, -1 | 48.14, 17.98, -11.68 mV | 29.75, 11.45, -6.41 mV | 68.88, 25.36, -16.96 mV |
| Mode 1, L after y = +1, 0, -1 | 11.73, -17.98, -48.63 mV | 6.68, -11.45, -30.50 mV | 16.96, -25.36, -68.88 mV |
| Mode 1, k0 of H and L (times rho) | 0.995 and 1.004 (0.995 and 1.004) | 0.602 and 0.619 (0.919 and 0.946) | 1.428 and 1.428 (1.023 and 1.023) |
| Mode 1, offset of H and L | +0.19 and -0.42 mV | -0.12 and -0.11 mV | +0.79 and -0.79 mV |
| Band H - L after y = +1, 0, -1 (nominal) | 36.41, 35.96, 36.94 mV (36.06) | 23.07, 22.90, 24.09 mV (23.59) | 51.92, 50.72, 51.92 mV (50.34) |
| Transfer window lead before the rising edge | 2.458 ns | 1.464 ns | 2.939 ns |
| Tap settling from release, first and mode-1 release | 12 and 10 clocks | 12 and 3 clocks | 14 and 11 clocks |
| Pair B within 1% of a loop unit, lead before the rising edge | 0.55 ns | 0.18 ns | 1.28 ns |
| Quantizer supply, mode 0 and mode 1 | 775 and 896 uA | 553 and 648 uA | 1008 and 1170 uA |
| CPU of the run | 798 s | 802 s | 869 s |

The offsets are those of nominal devices, against the thresholds the taps should give (plus and minus 0.6 loop units over rho). No setup clock missed its code and no search ended at its bracket's edge.

At tt the thresholds land on the chosen point. At ss_hot pair B is still about 3% of its swing short at the decision after a code change, and the span drops by about 0.7 mV after each switching event, which we take to be the followers' gate charge reaching the held nodes of the switched capacitor. Together they put k0 times rho 6 to 8% low there, inside the mode-0 row (1.17 to 1.43) and inside 10% of the mode-1 point, both barely. A 1 pF capacitor on each follower output was tried and removed: it narrowed the spread over the corners a little (ss_hot 1.207, 0.925 and 0.951) and moved tt off the point (1.273, 0.982 and 0.999). A divider of lower impedance, or followers whose kick stays out of the held nodes, is the next step.

The quantizer draws about 0.9 mA at tt in mode 1 against about 0.4 mA for today's comparator: 320 uA in the followers, 180 uA a comparator and the logic. element_logic's tap line drivers were sized for 3 um switch gates and now drive 6 um ones, since 3 um switches left pair B settling at the rising edge at ss_hot. element_logic.sp has not been rerun with that load.

## Whole modulator in mode 1

circuits/modulator_mode.spice is the level above with both modes: the bias block, both integrators, DAC1 and the switched part of DAC2 as two dac_half elements each, DAC2's fixed sink, both decisions, the taps and element_logic, with today's routes. It gives the corrected pair on outh and outl. `make dc MODE=1 CORNER=C` runs it on the three DC inputs (extracted integrator1, the other blocks as schematics), and modulator_dc.py takes the code as outh + outl - 1 and runs the mode-1 model on the same input.

`make dc MODE=1 CORNER=tt` gave these figures (extracted integrator1, the other blocks as schematics, 256 clocks from reset). The model is the mode-1 SystemVerilog model at the chosen point's thresholds scaled by the corner's rho, on the block figures of the same run folder.

| Input | Mean | Error | Zero codes | Invalid pairs dH = 1, dL = 0 | Model mean | Model gap | Supply power | CPU |
|---|---|---|---|---|---|---|---|---|
| -0.5 FS | -0.4922 | 0.0078 FS | 126 | 0 | -0.4922 | 0 | 6.30 mW | 1220 s |
| 0 | 0 | 0 | 128 | 0 | 0.0039 | 0.0039 FS | 6.31 mW | 510 s |
| +0.5 FS | 0.4961 | 0.0039 FS | 129 | 0 | 0.5000 | 0.0039 FS | 6.30 mW | 496 s |

Every figure lies within the limits that the mode-1 DC rows will take (0.03 FS of error, 0.02 FS of model gap, 6.5 mW). The run at -0.5 FS stopped at reltol 3e-4 with "timestep too small" at vref at 1.895 us, in this run and an earlier one, and was made again at 1e-4, so its CPU holds both runs. The CPU figures were taken with two tone runs and other work on the machine, and a run alone took 588 s at 0 in an earlier cut of the taps. At about 600 s a run at tt, twice a mode-0 run on today's modulator, the 27 mode-0 DC runs and 12 mode-1 DC runs on this level above would need about 23000 s of CPU, more than CI's 3600 s on 8 cores leaves beside the other benches.

A deck made by hand from the same files, with that earlier cut of the taps and mode held low, converted 0 V in mode 0 with a mean of 0 and drew 6.18 mW, above the 6 mW aim for mode 0 and inside the specification's 7 mW. The taps' followers and the second comparator's pair A add that power. It is not yet a command of the project.

## Not built yet

- The level above with both modes in CI in place of today's modulator, with every mode-0 row on it.
- The mode-1 rows: each comparator's offset and the band in five mismatch samples, the thresholds and k0 at every corner (the quantizer bench in place of comp_k0), the element edge skew on the DAC current, the mode-1 DC rows at the four corners and their mismatch runs, and the mode-1 power.
- `make tone MODE=1` and the crossings of decision and taps.
