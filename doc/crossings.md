# Block benches at the crossings

`make crossings` (benches/crossings.py) runs int1_loop, int2_loop, int1_noise, bias_loop, bias_startup, dac_step and comp_k0 at five crossings of the ranges that the four locked corners leave out, and writes this file with figure, limit and margin per row.

The run of this round was stopped after the first two crossings, because the CI run needed the cores. It also predates the reduced netlist of integrator1, so the benches that place integrator1 simulated Magic's full extraction. This page is therefore written by hand from the logs of that run (build/crossings/), and the generated table is still to come. The three crossings ff devices with wcs passives at 100 C and 1.32 V, tt at 1.08 V and tt at 1.32 V were not run.

| Row | ff, bcs, 100 C, 1.08 V | ss, bcs, 0 C, 1.08 V | Limit |
|---|---|---|---|
| int1_ugf (MHz) | 314.7 | 406.8 | >= 200 |
| int1_pm_dm (deg) | 60.3 | 57.2 | >= 50 |
| int1_pm_cm (deg) | 73.1 | 54.0 | >= 50 |
| int1_noise (uV) | 45.6 | 36.8 | <= 60 |
| int2_pm_dm (deg) | 62.1 | 59.3 | >= 50 |
| int2_pm_cm (deg) | 91.2 | 66.7 | >= 50 |
| bias_pm (deg) | 76.3 | 83.0 | >= 50 |
| bias_startup (us) | 1.96 | 1.60 | <= 5 |
| dac_delay (ns) | 0.325 | no figure | <= 1.5 |
| direct_path_corners (k0 times rho) | 1.254 to 1.266 | stopped | 1.17 to 1.43 |
| tap_settling (clocks) | 12 | stopped | <= 16 |
| transfer_window (ns) | 2.39 | stopped | >= 1 |

Every figure is from the extracted integrator1 (Magic's full netlist) and the schematic of the other blocks.

Misses:
- dac_step at ss devices, bcs passives, 0 C, 1.08 V found no operating point ("Transient op failed, timestep too small"), so dac_delay has no figure there. It stands in signoff/pending as `crossing_ss_bcs_cold_low_dac_step`.
- comp_k0 at the same crossing was stopped with the run, so it gave no figure.
- The lowest margin that held is int1_pm_cm, 54.0 deg at ss devices with bcs passives (4 deg above the row).
