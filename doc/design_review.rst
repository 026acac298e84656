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
     - ``modulator_dc`` prints ``cpu_s``. In the CI run of the README, one run took 200 to 289 s of CPU on one core over every corner and sample, with the drawn integrator1 and the tracking direct path (an earlier round's schematic took 211 to 214 s at tt). cpu_s counts the transistor transient alone: 200 to 237 s at the four corners, under the 4 minute aim, and 207 to 289 s in the mismatch samples, up to 49 s over it (R9). The CI wall time is in the README.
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

Second round: a direct path that tracks RC
------------------------------------------

The loop search was rerun over three tone amplitudes with the first integrator's noise and the DAC jitter inside the loop, the plan's fallback of a direct path scaled as T/(RC) was adopted, and the changed plan was read once more against the whole design. The table keeps those findings and the run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - S1
     - One tone amplitude hid the loop's worst case. k0 = 1.4 and k1 = 3.2 with a direct path fixed in volts reach 60.5 dB at RC 1.54 and 58.7 dB over five noise seeds, under the 60 dB row.
     - high
     - Min-max over RC, loop delay and three amplitudes with 51.6 uV of input noise and 5 ps of DAC jitter in the loop. Vk0 follows T/(RC). k0 = 1.3, k1 = 2.2 were chosen for the best worst case over five seeds.
     - ``make loop`` (doc/loop_search.md): 62.6 dB worst case, 61.9 dB over five seeds, 64.8 dB nominal. The transistor tone runs (doc/tone.md, schematic, no noise or jitter) give 70.1, 65.6 and 71.6 dB at tt, ss_hot and ff_cold.
   * - S2
     - The transistor tone at ss_hot showed a second harmonic at -61.4 dBc that the ideal loop does not have.
     - high
     - Cause, shown by ``dac_skew`` (the charge of alternating decisions against pairs, in both polarities, as an equivalent skew): the SR latch's q lacked devices to match the reset devices on qb, so the switch turning off on a rising d lagged. Without the dummies on q the skew is +12.4 ps at ss_hot and +3.6 ps at tt, an H2 of about -65 dBc at ss_hot on the loop model. With them the gate edges of dp and dn agree within 0.1 ps. Drawing integrator1 then added -3.7 ps at tt through unequal wiring on the zero nodes zp and zn (found by mirror-averaging each pair of nets in the reduced netlist), and the capacitor channel was reordered. The loop model takes the skew (``--skew-ps``) and gives H2 under -70 dBc at every corner's RC for 7 ps.
     - Own row ``dac_edge_skew`` (-7 to 7 ps) at every corner, extracted integrator1: -4.5 ps at tt, -2.3 ps at ss_hot, -2.8 ps at ss_cold, -2.0 ps at ff_cold (CI run of this round), which the loop model turns into -75, -79, -78 and -84 dBc over 2^14 clocks. The transistor tone runs on the schematic (doc/tone.md) give H2 of -82.0, -87.5 and -85.4 dBc at tt, ss_hot and ff_cold.
   * - D8
     - The switched capacitor has no DC path, so the taps start near a rail and pair B saturates.
     - high
     - While rst is high the transfer stops and ik0 flows through a 3.9 kOhm rsil hold resistor, which sets Vk0 at its nominal 39 mV from the operating point on. The switched capacitor takes over at release.
     - Own row ``tap_settling`` (two-clock mean within 1% of the settled Vk0, at most 16 clocks) at every corner: 11 clocks at tt, 12 at ss_hot, 6 at ss_cold and 14 at ff_cold (comp_k0 in the CI run). The DC runs average from release, so the first clocks run while the taps settle.
   * - D9
     - A charge transfer during clk high lands in the latch's decision window.
     - high
     - The transfer phase is gated to clk low. It opens after the clear phase closes and shuts after a delay chain of two slow inverters, well before the rising edge.
     - Own row ``transfer_window`` (at least 1 ns between the end of the transfer and the rising edge): 2.46 ns at tt, 1.46 ns at ss_hot. The transfer opens 0.46 ns and shuts 1.45 ns after the falling edge at tt, and shuts 2.44 ns after it at ss_hot.
   * - D10
     - Tracking pays only with k1 near 2, and lowering R2 or C2 costs OTA2 headroom.
     - high
     - R2 and C2 kept. DAC2 switches 55 uA (k1 = 2.2) and a fixed sink of two 13.75 uA halves from the same gate reference (dac_fixed) keeps the second virtual ground near 0.4 V. The DAC2 copy in the bias block is 11 units of 10 uA.
     - ``int2_loop`` and ``reset_op`` at every corner. The loop table's k1 = 2.2 names the same 55 uA.
   * - D11
     - A small switched capacitor does not track, because pair B's switched gates draw a data-dependent charge from the taps.
     - high
     - I_k = 10 uA into about 2.2 pF, with a 3 times larger hold capacitor. The capacitor works near 0.15 V, where NMOS switches with half-size dummies are strong (a complementary switch at the tap voltage has 6.1 kOhm at ss_cold), and two matched PMOS followers on 40 uA lift both nodes to the taps and carry pair B's gate charge. This scales as T/(RC) like the plan's circuit.
     - Own rows ``direct_path`` (5 mismatch samples) and ``direct_path_corners``: k0 times the corner's RC over nominal within 10% of 1.3. k0 times rho is 1.310 and 1.298 at tt (d toggling at 1 and 0.5 per clock), 1.224 and 1.230 at ss_hot, 1.298 and 1.303 at ss_cold, 1.343 and 1.347 at ff_cold, and 1.282 to 1.315 over five samples (CI run). The switched capacitor settles in about five of its time constants at ss_cold (estimate from the switch resistance), fewer than the plan's eight, and the tracking figures are the evidence that this is enough.
   * - D12
     - A DC tap difference misses the tap at the decision instant and pair B's loading.
     - high
     - ``comp_k0`` drives the comparator with an input pattern that makes d toggle at 1 and at 0.5 per clock, ramps an offset through each threshold after the taps settle, and divides half the threshold shift by the 30.05 mV loop unit at v2.
     - ``comp_k0`` at every corner and sample. The model will take k0 = shift / 30.05 mV from this bench.

Review repairs
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - Inter-block routes carried no capacitance on the schematic.
     - medium
     - circuits/wires.spice holds estimated route loads from a one-row floorplan at 0.15 fF/um (virtual grounds 9 fF, integrator outputs 23 fF, DAC gate references 45 and 68 fF, bias lines 45 to 90 fF, vref and rst 90 fF, clk 30 fF). modulator.spice and every bench that places several blocks include it.
     - Every bench of the modulator configuration.
   * - R2
     - The 1.5 ns row's reference edge was not stated.
     - low
     - ``dac_step`` states that its 90% and 50% times count from the falling clock edge that launches the DAC, and alpha is half a period plus the 50% time.
     - ``dac_step`` at every corner.
   * - R3
     - The DAC copy servos are feedback amplifiers without a row.
     - medium
     - ``bias_loop`` breaks both copy servos at their reference input and prints each servo's unity-gain frequency and phase margin (pm_dac1_deg, pm_dac2_deg).
     - Own rows ``bias_servo_dac1`` and ``bias_servo_dac2`` (at least 50 deg) at every corner. Schematic, CI run: 79.1 and 77.4 deg at worst (ff_cold), 80.1 and 78.6 deg at tt, both near 3.0 MHz.
   * - R4
     - Start-up was shown for one supply ramp only.
     - medium
     - ``bias_startup`` ramps the supply of the bias block alone over 1 us (the locked row), then over 100 us and over 10 ns in the same deck, and prints the time to both DAC currents within 1% for each.
     - Own rows ``bias_startup_slow`` (at most 5 us after the end of a 100 us ramp) and ``bias_startup_fast`` (at most 5 us from the start of a 10 ns ramp) at every corner. Schematic, CI run: the bias is within 1% before the 100 us ramp ends at every corner, and at most 0.83 us (ss_hot) after the 10 ns ramp starts.
   * - R5
     - The comparator offset had no row.
     - medium
     - ``comp_k0`` prints the offset as the mean of the two thresholds. The loop divides a comparator offset by the two integrators' DC gain before it reaches the input, so the DC budget's 3 mV input share allows far more than any preamplifier makes. The row holds 10 mV, which keeps both thresholds on their own side of zero at the smallest Vk0 (24 mV, ss_hot).
     - Own row ``comparator_offset`` with 5 mismatch samples. 0.25 mV nominal, -7.8 to 3.3 mV over five samples (sigma 4.9 mV) at tt.
   * - R6
     - One 2^14-clock record of a single-bit tone moves by 1 to 3 dB from one noise seed to the next, so an overload-recovery figure taken from single records would pass or fail by chance.
     - medium
     - model_tone compares the mean SNDR of 16 seed pairs after 64 clocks at 1.2 FS with that of the same 16 seeds undisturbed, over the same clocks.
     - Own rows ``overload_recovery`` (at most 1 dB) and ``overload_swing`` (both OTAs off their swing limit within 64 clocks) at every corner, model.
   * - R7
     - The model's integrators were clipped at the output only, so the state behind them wound up in an overload and took about 60 clocks to return.
     - medium
     - The integrator state is held at the same limit as the OTA output, since an OTA at its swing stops charging its capacitor.
     - ``overload_swing`` at every corner, model: 3.8 to 7.0 clocks (tt, ss_hot, ff_cold in the CI run of this round).
   * - R8
     - The planted circuit fault that must move a model figure needed the model to take k0 from the comparator itself, not from the design value.
     - high
     - model_tone takes k0 from comp_k0's threshold shift at the corner. The fault halves the direct path's switched capacitor, which doubles k0.
     - ``[[fault]]`` tests/faults/csc_half_size.patch on ``sndr``, at every corner.
   * - R9
     - The whole CI run went past its 7200 s once the model's block runs were added: the whole-modulator DC runs were held to 100 ps steps at ngspice's default truncation bound, and the DAC decks to 5 ps steps throughout.
     - high
     - The DC runs take a looser truncation bound (trtol 50, since taken to 20 after an ff_cold run stopped with the larger reference chain) and steps of up to 1 ns between the edges, at reltol 1e-4 (reltol 1e-3 stopped five of six runs at ss_hot and ss_cold and six of fifteen mismatch runs). dac_step and dac_skew take steps of up to 50 ps. Mismatch samples of modulator_dc skip the model step, whose row is judged at the corners only.
     - The CI run of the README: SIGNOFF PASS for both configurations in 2761 s of wall time on 8 cores, over the 30 minute aim. DC runs 200 to 289 s of CPU each, with 0.0078, 0 and 0 FS of mean error at -0.5, 0 and +0.5 at every corner, as before the change; dac_step unchanged (0.32 ns, alpha 0.53648 at tt); dac_skew -4.66 ps at tt against -4.51 ps.

Third round: the landed work and the three-level plan
-----------------------------------------------------

With the specification built and signed off, the landed circuits, benches, model, layout script and decimator were read again, and the plan's Three-level mode was read against the whole design. L1 to L6 are faults in the landed work, T1 to T5 faults in the three-level plan, which were fixed in the plan before any three-level circuit exists.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - L1
     - The model leaked 1/(A rho) a clock from each integrator, where an RC integrator leaks T/(A R C): 3.2 times too much in the first integrator and 4.2 times in the second. loop.py carried the same leak.
     - high
     - LEAK1 = (V1 unit / FS) / (A1 rho) and LEAK2 = (V2 unit / V1 unit) / (A2 rho) in model/passo_sigma.sv and model/loop.py. The loop search and every model row were run again.
     - tests/test_model.py ``test_open_integrator_gain_is_ota_gain``: the open first integrator of the SystemVerilog model (tests/open_integrator_tb.sv) gives a DC gain of 31.62 for 30 dB at rho 0.72 and 1.53, within 1% (the old leak reads 9.9). tests/test_loop.py holds the same test on loop.py's integrator map. doc/loop_search.md regenerated (``make loop``).
   * - L2
     - The model against the transistors was judged on one quiet 2^12-clock record a corner, which is chaotic, with the transistors on the schematic and the model on the extracted integrator1's block figures. doc/tone.md explained the model's higher H2 by one DAC's skew applied to both DACs, while the two views' skews differed.
     - high
     - benches/modulator_tone.py feeds seeded input noise at the corner's int1_noise density (a PWL source, one draw a clock) and 5 ps rms of seeded jitter on every clock edge, on the extracted integrator1 that CI simulates. ``python3 -m model.sweep tone LOG --seeds 16`` runs the model with the same corner's block figures over 16 seeds. The H2 text was corrected.
     - doc/tone.md: ``make tone CORNER=tt SEED=1`` and ``CORNER=ss_hot`` on the extracted integrator1 against ``make model-tone`` over 16 seeds on the same block figures. SNDR 65.8 dB against 65.8 +- 1.4 dB at tt and 63.1 dB against 63.5 +- 1.6 dB at ss_hot, so the transistors lie inside the model's spread. One transistor record a corner.
   * - L3
     - The decimator raised valid on the words whose 190-bit sinc3 window still reached into the reset state (-0.85 and -0.19 of full scale at a zero input), and the bench's reference padded with zeros the same way.
     - high
     - valid stays low for the first three words after every reset, the windows that reach back before it, and the first valid word is the first full window.
     - decimator_tb checks valid low for those words after each of its two resets, and compares the first valid word with the full-window reference (272 words, 0 failures). The old decimator fails it with 6 failures, and a planted fault (tests/faults/valid_on_partial_word.patch, valid on the third word) with 2. The logic fault comb_double_delay stays caught.
   * - L4
     - integrator1's capacitor channel ran zp at the bottom, so its drops from Cc_p and Rz crossed eight tracks and zp carried 5 fF more than zn. The drawn block moved the DAC edge skew from -1.99 ps (schematic) to -4.66 ps at tt. The comment claimed equal wiring.
     - medium
     - The zero nodes run as a pair on the top tracks and outn runs below outp (zp 29.4 and zn 28.8 fF, outp 293.4 and outn 294.6 fF). The comment states what is drawn.
     - ``dac_skew`` at tt: -2.21 ps on the extracted integrator1 against -1.99 ps on the schematic, before the bias block's noise change (doc/design_failures.md). Own row ``dac_edge_skew`` at every corner in CI. integrator1's analog configuration: DRC clean and LVS matched.
   * - L5
     - integrator2's C2 comment said it set k1 = 3.2 with the 80 uA DAC2, and integrator1's cited k0 = 1.4 and k1 = 3.2.
     - low
     - Both comments state today's values: k1 = 2.2 from the 55 uA switched part of DAC2, and C2 setting the 30.05 mV loop unit at v2, the scale of k0 = 1.3.
     - Read again in circuits/integrator1.spice and circuits/integrator2.spice.
   * - L6
     - At the slow corners quiet transistor records carried H3 4 to 7 dB above the model's on the same block figures (ss_hot -68.9 against -73.4 dBc). In the three-level mode an H3 near -70 dBc alone would cost about 1 dB against its 66 dB aim, and the model would not show it.
     - medium
     - None found. The four suspects were measured at ss_hot: rsil's voltage coefficient (equivalent H3 -229 dBc) and OTA1 (H3 at its virtual ground near -100 dBc inside a loop) are cleared, DAC1's transition charge is left open. Over several records the excess is about 2 dB, not 4 to 7 dB: 21 model records average -72.2 dBc and three quiet transistor records -70.0 dBc. No model term was added and no circuit changed.
     - doc/tone.md, Third harmonic at ss_hot (diagnostic benches in benches/diagnostics/, outside CI), and the records with noise and jitter there: -67.6 dBc against the model's -69.4 +- 2.0 dBc at ss_hot. Open in signoff/pending (third_harmonic).
   * - T1
     - Offsets can cross the two thresholds and give dH = 1 with dL = 0, which the first plan fed back as -1 while its code read 0.
     - high
     - The code is corrected once (dH' = dH and dL) and the output, DAC elements, direct path, toggle and model all take it.
     - The loop model: tests/test_loop.py forces dH = 1 with dL = 0 and gets y = -1 with both elements negative and no toggle. Open for the transistor bench, which waits for the three-level circuits.
   * - T2
     - The thresholds are of the size of the comparators' offsets (-7.8 mV in five samples at tt), far beyond the first plan's plus or minus 20%.
     - high
     - The search takes the measured offset spread, and an own row will hold each comparator's mode-1 offset to what the search tolerates.
     - doc/loop_search.md (``make loop``, loop model): at k0 = 1.0, k1 = 2.2 and Vth = 18 mV tracking Vk0, an offset sigma of 5.4 mV costs 0.5 dB of worst case by a fit of the sweep (the sweep first loses 0.5 dB at 0.9 mV), and offsets drawn at today's 4.97 mV give 65.9 dB against 66.1 dB ideal. Open for the mode-1 offset row, which waits for the three-level circuits.
   * - T3
     - The first budget took 76 dB for jitter, left out the edge skew, and its noise remedy left the reference amplifier's share, a floor near 41 uV.
     - high
     - Targets from the three-level min-max search. The bias block's reference chain now runs at five DAC currents with a 120 uA reference amplifier, so the first integrator's noise is under 40 uV at every corner.
     - doc/loop_search.md: worst case 66.1 dB at 40 uV and 64.6 dB at 51.7 uV (worst of 5 seed pairs, loop model), an edge skew of 3.6 ps for 0.5 dB. Own row ``int1_noise_low`` (40 uV, .noise estimate) at every corner in CI.
   * - T4
     - The three-level runs had no CPU budget while CI already took 2761 s.
     - high
     - A CPU line for each new run measured at tt on the first mode-1 schematic before its bench is written; CI under 3600 s.
     - The first mode-1 schematic of the whole modulator (circuits/modulator_mode.spice, ``make dc MODE=1 CORNER=tt``, extracted integrator1) takes 585 to 620 s of CPU a DC run at tt, against about 300 s for a mode-0 run on today's modulator with the DC runs' reltol of 3e-4, and its run at -0.5 FS stops at that reltol and is made again at 1e-4 (1230 s in all). The quantizer bench takes 800 to 870 s a corner. Neither is in CI yet (doc/three_level.md), and the README holds the table of CI runs and their CPU. Open: the DC rows of both modes on the new level above do not fit in CI as the runs stand.
   * - T5
     - Pair B split into half pairs switched by the two elements makes each threshold depend on the previous code.
     - medium
     - One full pair B per comparator, whose gates select one tap voltage per code.
     - Built: circuits/decision.spice and circuits/taps.spice give each comparator one full pair B on a divider of 32 rsil units with one tap per code (doc/three_level.md). ``make quantizer`` (schematic, outside CI): one threshold per previous code for H and L, k0 0.995 and 1.004 at tt, bands of 36.0 to 36.9 mV against 36.1 mV nominal. Open for its rows at every corner and sample, which wait for the level above in CI.

Fourth round: the review repairs and the three-level search as landed
---------------------------------------------------------------------

The third round's work was read again: the bias block's larger reference chain, the comparator and comp_k0 with its failing sample, the three-level search and its targets, and the third-harmonic records (R1 to R5). The three-level plan was then read for faults at limits, errors and mode changes (M1 to M5). The table gives what this round built for each finding and what stays open. The third round's T rows are followed up below it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - comp_k0's mismatch sample 3 at tt printed no threshold: its threshold after d = 0 lay 0.7 mV beyond the 10.1 mV ramp, at an offset of -9.41 mV. Over 13 draws the offset sigma was 5.9 mV, mostly the StrongARM input pair behind a preamplifier gain near 2.4, so the 10 mV row held at five samples by chance.
     - high
     - Pair A at 32 um^2 a device, pair B at 18 um^2 with pair A's W/L, the StrongARM input at 8 by 1 um with longer cross-coupled devices, twice the tap followers' current and 6 um tap switches (doc/design_failures.md, Comparator). comp_k0 runs a coarse pass of plus and minus 28 mV and then a fine ramp of plus and minus 6 mV about the thresholds found, and falls back on the coarse figures where a fine phase finds nothing, so an offset outside the row prints and fails.
     - ``signoff sim signoff/passo_sigma.toml comp_k0 --corner tt --samples 12`` (schematic): offset sigma 2.2 mV over 12 samples (-2.3 to +4.5 mV), against 5.9 mV over 13 draws before; k0 times rho 1.308 to 1.380 in the same samples. The rows direct_path and comparator_offset keep their five samples and are met in CI. The aim of about 1.5 mV is not reached: with pair B at 32 um^2 the sigma was 2.0 mV, but k0 times rho left its row at ss_hot and ff_cold. Open in signoff/pending (comparator_offset_sigma).
   * - R2
     - direct_path and comparator_offset, met before, failed after the bias change and went to signoff/pending, so the models configuration ended SIGNOFF OPEN.
     - high
     - The comparator and the bench above.
     - The CI run of this round (README): both rows met at tt with five samples, and the models configuration ends SIGNOFF PASS.
   * - R3
     - The transistors' excess third harmonic (about 2 dB at ss_hot and 3.4 dB at tt above the model's mean) had DAC1's transition charge as its suspect, unmeasured.
     - medium
     - Measured. The charge each transition delivers beyond I T is linear in the virtual-ground voltage, about 100 aF/mV at tt and 77 aF/mV at ss_hot (160 and 172 ppm of the unit charge per mV), about twice a 50 fF tail capacitance, against the 5 fF strap the schematic carries. Fed into the loop model at each edge's voltage it raises H3 by 3.0 dB at ss_hot and 5.0 dB at tt over 16 noise seeds of 2^16 clocks, in phase with the loop's own H3. model/passo_sigma.sv now carries it in both modes, from a 36-clock block deck (benches/dac_charge.sp, about 25 s of CPU) that model_tone runs at each corner.
     - doc/tone.md, DAC1 transition charge against the virtual ground: benches/diagnostics/dac_charge.sp at tt and ss_hot (schematic, both the whole DAC1 and the two half elements) and benches/diagnostics/dac_charge_loop.py (loop model); doc/tone.md, DAC1 transition charge in the SystemVerilog model (model, 16 seeds) and the transistor record on today's circuits at ss_hot (``make tone CORNER=ss_hot SEED=1``, extracted integrator1): H3 -66.7 dBc against the model's -70.0 +- 2.1 dBc with the charge. The mode-1 transistor tones were not run, and third_harmonic stays in signoff/pending.
   * - R4
     - The three-level offset target was read from a fit that disagrees with the search's own sweep, and a separate loop model loses 0.9 dB at 5.4 mV of offset sigma and 0.1 dB at 2 mV.
     - medium
     - The comparators were sized toward 2 mV. The mode-1 model run carries the band closing at its row's 6 mV.
     - comp_k0 with 12 samples above; model_tone's sndr_mode1 at every corner in CI (model). The mode-1 offset row waits for the second comparator.
   * - R5
     - model/loop.py held the loop's equations, two searches and the report writer in about 1000 lines, and benches/diagnostics/modulator_tone.py was a second copy of benches/modulator_tone.py.
     - low
     - model/loop.py holds the equations and the prediction (384 lines), model/loop_search.py the searches and the report, and benches/modulator_tone.py takes the diagnostic options (variant, step settings, saved nodes).
     - ``make loop`` writes doc/loop_search.md from model/loop_search.py. tests/test_modulator_tone.py covers the tone script's options.
   * - M1
     - Each comparator's offset row alone does not protect the zero code: a sample with the two offsets in the closing signs narrows the band between the thresholds.
     - high
     - A band row in the plan, and the mode-1 model run with the band closed by 6 mV.
     - model_tone's sndr_mode1 carries the band closed by 6 mV at every corner (model). The band row waits for the second comparator: open in signoff/pending (three_level_mode).
   * - M2
     - Mismatch is drawn at tt alone, so a mode-1 model row from corner block runs would see neither offsets nor element mismatch.
     - medium
     - At every corner the mode-1 model run carries the band closing (6 mV, 3 mV on each threshold) and a 1.5% A-B mismatch of both DACs' halves, the limits of their rows.
     - Own row sndr_mode1 (model_tone, at least 66 dB at every corner): 68.8, 67.4, 68.7 and 69.5 dB at tt, ss_hot, ss_cold and ff_cold (``signoff sim signoff/passo_sigma.toml model_tone --corner C``, ss_hot on the comparator with pair B at 32 um^2) (model, the chosen point's thresholds and k0 scaled by the corner's rho, since the mode-1 quantizer is not yet on transistors).
   * - M3
     - Mode-1 DC runs, a second threshold bench and a mode-1 model_tone would take CI past 3600 s.
     - high
     - The mode-1 model run is part of model_tone, at a few seconds a corner. The element bench takes 80 s of CPU a corner. No mode-1 whole-modulator run is in CI yet.
     - The CPU table and the CI wall time in the README: 4108 s, over the 3600 s limit (spec check 2784 s, faults check 1143 s). Open: the faults check's model_tone reruns and the longer comp_k0 and DC runs are the causes found.
   * - M4
     - The decimator took one bit, so in mode 1 neither dL nor dH' alone gives the right sum.
     - medium
     - rtl/decimator.sv takes a mode pin and a two-bit code, dH' + dL in mode 1 and 2b in mode 0, with 20-bit arithmetic and plus and minus 2^18 at full scale.
     - decimator_tb on both modes' model streams: 544 words, 0 failures, 0 unknown outputs after reset, valid low on the partial windows in both modes; both logic faults caught. decimator_flow: setup slack 1.917 ns (slow), hold 0.105 ns (fast), no violation.
   * - M5
     - Nothing reset the toggle s.
     - low
     - rst clears s in circuits/element_logic.spice, as in the model.
     - Own row toggle_reset (element_logic): s low right after each release at every corner. The planted fault toggle_every_clock is caught by element_code.
   * - U1
     - Full scale and DC rows assume a 50 Ohm source a side, which no user document named; each further 50 Ohm lowers gain about 1%.
     - low
     - Datasheet and README state R1 (4.95 kOhm) and the source.
     - ``dc_error_tt`` and ``dc_error``.

The third round's plan rows, followed up:

- T1 (the corrected code): circuits/element_logic.spice corrects the code once and drives both element pairs from it. The element bench forces dH = 1 with dL = 0 among its codes in both modes and finds no error at any corner (own rows element_code and element_balance). The block is not yet wired into the modulator.
- T2 (offsets against thresholds): the comparator's sigma is now 2.2 mV at tt. The mode-1 offset row waits for the second comparator.
- T3 (budget): closed in the third round.
- T4 (CPU): each new run's CPU is measured and listed in the README. The mode-1 whole-modulator runs do not exist yet.
- T5 (one full pair B): open, it waits for the three-level comparator and its taps.
