Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan. Seven faults with a failing case were found (F1 to F7) and the plan was fixed for each. A second reading of the plan added three cases (C1 to C3). The table keeps the result and the run that covers each finding. Figures are from the schematic unless a row says otherwise, and each names the bench and corner that made it.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - F1
     - Reset by shorting C1 and C2 pulls the OTA inputs to 0.6 V, where the PMOS pair and tail have 0.48 V at 1.08 V, so a DC run can start railed.
     - high
     - Differential reset (outp to outn, vgp to vgn), so each capacitor keeps 0.2 V of common-mode charge. While rst is high both switches of each DAC conduct, so the DAC draws half its current from either side and the reset switches carry no differential current.
     - ``reset_op`` at ss_cold, 1.08 V: virtual grounds at 0.397 to 0.398 V, outputs at 0.601 V common mode and 0.00 mV differential, every OTA and CMFB device saturated with at least 46.7 mV of margin (integrator2 CMFB tail). The same bench at ss_hot found the slow CMFB amplifier's sense device 12.5 mV into triode, which was fixed (doc/design_failures.md). Own row ``reset_saturation`` at every corner.
   * - F2
     - The DC error budget had no margin, and the 50 Ohm source and a DAC mirror at the wrong drain voltage added 1 to 4% of gain error.
     - high
     - Average the 256 clocks right after release. R1 + 50 Ohm = R_rep / 1.5 from one 150 Ohm rsil unit (33 and 50 units). The DAC gates come from copies of the sink and switch servoed to the DAC's drain voltage.
     - ``dc_error_tt`` and ``dc_error`` at every corner. ``bias_idac`` prints both DAC currents against vref over a copy of the replica: 0.17, 0.32, 0.27 and 0.18% at tt, ss_hot, ss_cold and ff_cold. Own row ``dac_current``.
   * - F3
     - The model's DC gap of 0.02 FS could not be met without the same start state, offset and DAC gain as the transistors.
     - high
     - Both start from the reset state at release, and the model takes the offset and DAC gain from block runs at the same corner.
     - Open: the model is not built yet, so ``model_gap`` stands in the pending list.
   * - F4
     - Coefficients searched at one loop delay, and a direct path whose gain followed gm and temperature.
     - high
     - Direct path as pair B matched to pair A, gates switched between two taps of an rsil divider of vref. Min-max loop search over RC and alpha together.
     - ``python3 -m model.loop --top 20`` (doc/loop_search.md) chose k0 = 1.4 and k1 = 3.2, 62.1 dB worst case against the 63.5 dB aim. ``dac_step``: the DAC's 50% time is 0.30, 0.435, 0.44 and 0.20 ns at tt, ss_hot, ss_cold and ff_cold, so alpha lies between 0.526 and 0.556, inside the searched range, although ss_hot misses the 0.4 ns aim. ``comp_k0`` measures the direct-path voltage from the comparator's trip points: 41.2 mV at 0 C (ss_cold), 41.1 mV at 100 C (ss_hot) and 41.3 mV at tt, so k0 holds within 0.6% over temperature. Own row ``direct_path``.
   * - F5
     - With every current set by vref over rsil, an OTA1 of 300 MHz at tt falls under 200 MHz at ss_hot.
     - high
     - OTA1 sized at ss_hot, about 1.8 mA.
     - ``int1_loop`` at every corner: 278 MHz at ss_hot, 468 MHz at tt, 646 MHz at ff_cold. ``power`` at tt: 4.48 mW.
   * - F6
     - The CPU time of the whole-modulator runs was never measured.
     - medium
     - Each ``modulator_dc`` run starts from the operating point with rst held, saves only the bit and supply current, and takes 100 ps print steps.
     - ``modulator_dc`` prints ``cpu_s``. In the CI run of the README, one tt run took 211 to 214 s of CPU on one core, under the 4 minute aim. The CI wall time is in the README.
   * - F7
     - The noise budget took R1 at 5 kOhm and missed the DAC sink's share.
     - low
     - Budget restated at ss_hot. The bias chain turned out to be the largest share and was reworked (see doc/design_failures.md).
     - ``int1_noise`` at every corner: 41.1, 51.6, 41.1 and 36.1 uV at tt, ss_hot, ss_cold and ff_cold, against 60 uV, so ss_hot is the worst as expected. ``bias_idac`` prints the DAC1 share alone (33 uV at ss_hot). The ``passives`` deck showed once that rsil makes 4kTR noise (ratio 1.0001 at 27 C) and follows 3114 ppm/K, and that a 10 um sg13_lv_nmos drain carries 9.0 fF of junction capacitance at 0.6 V (tt).
   * - C1
     - A common-mode probe at ginp, ginn measures the loop through C1, not the CMFB loop, so ``int1_pm_cm`` could pass while the outputs ring.
     - high
     - Each integrator brings the CMFB amplifier's output (cmo) and the gate it drives (cmg) out as pins, joined in modulator.spice.
     - ``int1_loop`` and ``int2_loop`` break the common-mode loop between cmo and cmg with voltage and current injection, operating point kept.
   * - C2
     - Pair B's gates at 0.6 V plus and minus 36 mV give twice the intended k0, and a divider of vref cannot make a tap above vref.
     - high
     - Both taps at or below vref, and Vk0 is their difference (42 mV for k0 = 1.4 of a 30 mV loop unit).
     - ``comp_k0`` prints the trip points with d held at 0 and at 1 and their half difference, with the taps from the bias block: 41.1 to 41.3 mV over the four corners. Own row ``direct_path`` (37.8 to 46.2 mV) at every corner. Deriving the model's k0 from it waits for the model.
   * - C3
     - Settling measured against the end of the same run passes a bias that never starts.
     - high
     - ``bias_startup`` measures against the DAC current of the working operating point, checked within 2% of vref over the replica, and a current that never settles prints the run length as a lower bound.
     - Fault ``tests/faults/no_startup_kick.patch`` removes the start-up kick device, and ``bias_startup`` must fail on it.

Two suspicions were not counted as faults. A race between the SR latch and the retiming latch at the same edge is covered by the comparator's clock-to-output delay: the retiming latch closes 37 to 73 ps after the clock rises, and q moves at least 0.24 ns after (ff_cold). The headroom of the OTA input pair and tail at ss_cold is covered by ``reset_op``.
