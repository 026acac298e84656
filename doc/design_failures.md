# Design failures

Each entry is a fault met while designing a block, with its cause and the fix that went into the circuit. Every figure is from the schematic: from the bench named where one is, otherwise from the block's own scratch decks run while it was designed, which are not kept.

## Bias and DAC

- **DAC current 0.42% high (bias_idac, tt).** The DAC-copy switch was narrower than the DAC switch and dropped 13 mV more, and the sink's output resistance is only about 40 kOhm. The copy and the DAC now use identical switches.
- **DAC servo phase margin of 22 degrees (bias_loop).** The copy drain and vbdac are both high-impedance nodes, so the servo had two close poles. A lower-gm servo with a 1.9 pF Miller capacitor brought it above 70 degrees.
- **Reference loop offset of about 0.4 mV.** The NMOS input pair has a low output resistance at short L. The pair was lengthened.
- **Switch drop of 0.16 V at ss_cold.** The DAC switch width was doubled, so the sink keeps its headroom under the 0.4 V virtual ground.
- **DAC1 noise of 65 uV rms (input-referred, tt).** Both bias loops are wider than 1 MHz, so the noise of the copy PMOS, copy sink, main PMOS, reference amplifier and R_rep reached vbdac unfiltered, each about as large as the sink's own 20 uV. The copies were made twice the DAC scale, the PMOS mirror lengthened to 6 um and the reference amplifier enlarged. DAC1 noise is now 36 uV at tt and 33 uV at ss_hot (bias_idac, dac_noise_uv).
- **A slow DAC servo did not lower the noise.** With a 210 kHz servo and 20 pF on vbdac the noise was still 46 uV, because the servo's own output current noise is multiplied by gm_dac/(omega C) across the band. A servo below the band would need well over 100 pF, so the fast servo was kept.
- **19 mV servo offset in that slow servo.** Its weak-inversion 1/16 output mirrors sat at unequal drain voltages. The slow servo was dropped.
- **Regulation lost at ss_hot with PMOS W/L = 1.** The reference amplifier ran out of headroom and the replica top fell to 0.565 V. W/L = 2 was kept.

### DAC1 noise toward 40 uV

- **DAC1 current 8.7% low behind a gate filter (bias_idac, ss_hot).** A filter of about 227 MOhm (five subthreshold NMOS in series, biased from a replica) and 20 pF was placed between the DAC1 servo and the DAC1 sink gate. The sink's gate leakage, 39 pA at 100 C in the kit's model, dropped 8.6 mV across it. A filter resistor low enough for the leakage (a few MOhm) leaves its own noise in the band unless the capacitor is near a nanofarad, so the filter was dropped. The chain's noise is thermal at ss_hot, and its current was raised instead: R_rep in five strings, the copy at eight DAC currents and the reference amplifier at 120 uA.
- **Reference loop margin of 41.6 degrees at ff_cold (bias_loop).** The reference amplifier at 80 uA with a 96 um by 4 um pair put a large gate capacitance on rtop and raised the loop's unity-gain frequency to 7.2 MHz. The pair is now 2 um long at the same current density, and 10 pF from pgate to vdd keeps pgate dominant (59.6 degrees at ff_cold with the amplifier at 120 uA).

## Comparator

- **Hysteresis toward the previous decision (comp_k0).** The SR latch's NAND inputs loaded the two StrongARM outputs differently depending on the stored state, which shrank the direct-path voltage from 36 to 30 mV. Equal two-inverter buffers now sit between the StrongARM latch and the SR latch.
- **Slow preamplifier at ss_hot.** A 10 kOhm load pole and 1 um direct-path switches at mid-rail gave a 1.5 ns time constant and a 1, 0, 0 pattern at a 1 mV input. The loads are now 5 kOhm with 80 uA tails, and the switches 3 um.
- **Clock fall to dp of 0.5 ns at ss_hot.** Five stages stood between the retiming latch and the DAC switches. dp and dn are now driven two stages after the retiming latch, with the direct-path switch drivers and the bit buffer taken off them.
- **Second harmonic from unequal DAC edges (transistor tone at ss_hot, -61.4 dBc).** The SR latch's q had no devices to match the reset devices on qb, so qb recovered more slowly from the retiming latch's charge at clk fall and the DAC switch that turns off on a rising d lagged. dac_skew with those dummies taken out of a copy of the comparator gives +12.4 ps at ss_hot and +3.6 ps at tt, which the loop model (`--skew-ps`) turns into an H2 of about -65 dBc at ss_hot. The dummies on q bring the gate edges of dp and dn within 0.1 ps of each other at every corner.
- **Edge skew of -5.2 ps at tt with integrator1 drawn, against -1.5 ps on its schematic (dac_skew).** Mirror-averaging the extracted wiring capacitances of zp and zn alone, in a copy of the reduced netlist, gave -1.4 ps; averaging those of vgp and vgn (-5.2 ps), outp and outn (-5.5 ps) or firstp and firstn (-5.5 ps) changed nothing. zp's track ran beside ibias along the capacitor channel and carried 29.2 fF against zn's 18.8 fF, so the two compensation networks differed. The channel then ran each zero node beside its own output and its own first-stage node: 24.4 against 19.1 fF, and -4.5 ps at tt.
- **Edge skew still 2.7 ps from the schematic's (dac_skew, tt).** zp's track sat at the bottom of the capacitor channel, so its drops from Cc_p and Rz crossed eight tracks, while zn's crossed one, and zp carried 5 fF more. The zero nodes now run as a pair on the two top tracks (29.4 against 28.8 fF), which gave -0.82 ps against -1.99 ps on the schematic, the outputs then differing by 4.7 fF (outp 296.6, outn 292.0). With outn run below outp in the same channel (293.4 against 294.6 fF) the extracted skew is -2.21 ps against the schematic's -1.99 ps at tt (`signoff sim signoff/passo_sigma.toml dac_skew --corner tt`, with and without `--schematic`).
- **Unequal wiring from each output to its virtual ground.** outp's margin link ran up from below C1 beside vgn, while outn's started above C1 (53.8 fF from vgn to outp, 39.1 fF from vgp to outn). The links now run in mirror order (outn vgp vgn outp) and outn's link runs down to the outp bus beside vgp (53.8 and 47.6 fF). This left the skew where it was (-5.2 ps at tt) and is kept because it evens the two sides' feedback capacitance.
- **Retiming by clocked inverters did not move the skew.** A version of the retiming latches with q and qb on gates only, the pull-downs opening a stage before the pull-ups, gave -6.3 ps against -6.4 ps for the transmission-gate latches (dac_skew, tt, one polarity), with faster edges but no better balance, and was not taken.
- **An apparent skew from the bench's own state (dac_skew).** Alternating decisions left integrator1 stepping between 0 and -1 units while the pairs swung about zero, so the alternating run's charge held a part odd in the integrator's state: -2.6 ps in one polarity and -0.5 ps in the other on the schematic at tt. The bench now runs the alternating decisions in both polarities and takes their mean.
- **Input offset sigma of 5.9 mV (comp_k0 at tt, the five samples and eight more seeds).** The StrongARM input pair (2 um by 0.13 um) sat behind a preamplifier gain near 2.4, and pairs A and B were 8 um^2 a device. A first resizing put both pairs at 51 um^2 (64 by 0.8 um) with neutralizing dummies. The taps then read 33 mV against 39 mV and k0 fell to 0.77 and 0.87 at tt, because pair B's gates swing by 2 Vk0 every toggle and their charge shifts the followers' Vgs, and the run took 12.5 minutes of CPU (`signoff sim signoff/passo_sigma.toml comp_k0 --corner tt --samples 0` on that version).
- **k0 rho out of its row at the corners with both pairs at 32 um^2 (comp_k0, schematic, on the versions named).** With pairs A and B at 32 by 1 um and the StrongARM input at 8 by 1 um, twelve mismatch samples at tt gave an offset sigma of 2.0 mV, but k0 times rho read 1.057 to 1.156 at ss_hot and up to 1.438 at ff_cold. Twice the follower current (80 uA) brought ss_hot to 1.232 but left the ratio between ff_cold and ss_hot at 1.24, above the row's 1.22, because the gates still lose 13% of the tap voltage at ss_hot and 3% at ff_cold. Pair B now keeps pair A's W/L at 18 um^2, the followers run at 80 uA and the switches are 6 um, which gives 1.200 to 1.389 over the four corners, with pair A at 32 um^2 (comp_k0 in the CI run of this round), and an offset sigma of 2.2 mV over twelve samples at tt (`signoff sim signoff/passo_sigma.toml comp_k0 --corner tt --samples 12`).
- **Slower decision and more kickback from the larger latch input.** benches/diagnostics/comp_kickback.sp (a 1 kOhm, 200 fF source standing in for OTA2, tt) gives 300 ps from the clock to the SR latch at 2 mV of overdrive and 1.9 mV differential and 1.0 mV common-mode disturbance at the inputs for the earlier comparator, against 420 ps, 2.7 mV and 9.0 mV now. With the earlier StrongARM and the new pairs it gives 299 ps, 3.1 mV and 1.3 mV, so the common-mode kick and the decision time come from the 8 um^2 latch input and the differential kick from the larger pairs. The latch input was kept for its offset, and the regression stands in signoff/pending.

- **Integrators not reset to zero (modulator_dc, tt).** While rst was high the SR latch held d at 0, so each DAC sank its whole current from the n-side virtual ground. The virtual-ground reset switch then carried 40 uA and dropped 17 mV, which the OTA amplified, so integrator1 was released at 349 mV and integrator2 at 383 mV differential, and every DC run began with 5 to 14 ones. The DAC drivers are now NAND gates with rstb, so both switches of each DAC conduct during reset and the DAC draws half its current from either side. Both integrators are now released at 0.0 mV.

## Direct path that tracks RC

- **Switched capacitor at the tap voltage could not settle.** A complementary 10 um switch at 0.55 V has 6.1 kOhm at ss_cold and 1.08 V (scratch deck), so 1.9 pF would need tens of nanoseconds. The capacitor now sits between ik0 and vk0base near 0.15 V, where NMOS switches have 0.85 V of gate drive, and two matched PMOS followers lift both nodes to the taps.
- **Operating point lost at ss_cold in the comparator bench.** With the hold switch in series with rhold, gmin and source stepping both failed in a bench of the bias block and comparator alone. A 1 TOhm shunt on every node (gshunt=1e-12) in comp_k0 lets it converge. The whole modulator converges at ss_cold without it (reset_op).
- **Taps 25% low on alternate clocks (comp_k0, tt).** The first followers ran on a few microamps, so a tap pulled down by pair B's switch charge came back at only a few mV/ns. The follower sources now carry 40 uA.
- **Taps 7 to 10% below the capacitor voltage.** Pair B's switched gates move charge from vk0h to vk0l on every toggle, which acts as a data-dependent resistor across the taps, and 1 pF tap capacitors added a lag behind the capacitor's ramp. The tap capacitors were removed and the followers made stronger. The taps now follow the capacitor within 1% at tt.
- **k0 read 11% low at ss_hot (comp_k0).** With a 100 mV input pattern the slow preamplifier at ss_hot carried part of one clock's input into the next decision. The pattern is now 15 mV above Vk0, and the thresholds agree with the taps.
- **Operating points lost once integrator1 carried its wiring (CI run, ss_cold).** dac_step with rst held found no operating point at ss_cold and its edge search then looped on empty vectors, and two mismatch samples of the DC run stopped with "timestep too small" at vref at reltol 1e-3 (one again with KLU). dac_step, reset_op and modulator_dc now use the KLU solver (none of them runs .noise), dac_step stops when its transient did not run, and the DC deck is back at reltol 1e-4.

## Integrators

- **Common mode unstable through the shared bias node.** The output swing coupled through the output sources' Cgd onto the gate line shared with the tail. The output sources now have their own gate node (pbias) with bypass capacitors.
- **Common mode unstable through the integrating capacitors.** The input common mode follows the output through C1, and the tail's output conductance turned that into first-stage current, a positive loop gain of about 6. Diode plus cross-coupled first-stage loads hold the first-stage common-mode resistance near 1 kOhm.
- **Common-mode phase margin of -8 degrees.** The CMFB path had poles at 20 to 60 MHz at the sense node and the load gates. The sense pair was made smaller, the sense bypass capacitors larger and the CMFB share lower.
- **Differential phase margin of 48 degrees.** The input pair capacitance, seen through C1, loaded the output. The pair went from 160 to 80 um and the zero resistor to 0.6 kOhm.
- **Currents 30 to 40% off their ratios.** Mirrors and references had different finger widths. Every mirror now uses equal finger widths.
- **Tail in triode at ss_cold with rst held.** The tail and its reference were doubled in width, which left it 2 mV from the edge. The tail, its reference and the feed device were then made 1.5 times wider again and the input pair twice as wide, for a lower vdsat and source-gate voltage. The tail margin is now at least 50 mV (reset_op).
- **Output common mode 40 to 70 mV below vocm.** The CMFB loop had only 13 to 18 dB of gain. A slow auxiliary amplifier now compares the sense node with vocm, integrates the error on 2 pF and trims the current into cmo, which raises the DC loop gain to 30 to 36 dB without raising the first-stage common-mode resistance.
- **Common-mode margin of 20 to 43 degrees after re-centring the CMFB loads.** The 2 um loads put a pole on cmg near the crossover. The loads are now 1 um long with a quarter of the gate area.
- **A 47 dB peak near 10 MHz with smaller first-stage loads.** The tail loop (output, C1, virtual ground, tail, first stage) came close to unity gain. The loads were restored and the DC gain taken from the slow path instead.
- **Outputs driven to -0.6 V during reset at ss_cold.** The DAC current through the narrow virtual-ground switch held the OTA far off balance. The reset switches were made four times wider and a switch shorts the first-stage outputs while rst is high.
- **ibias pin at 0.91 V at ff_cold.** A bias diode of twice the width lowered the pin's compliance. It is 1.5 times wider instead.
- **Slow CMFB amplifier in triode at ss_hot (reset_op).** The sense device of the integrators' slow CMFB amplifier sat 12.5 mV into triode, because its PMOS diode load took a large source-gate voltage at ss 1.08 V. The diode and mirror were made four times wider and the injection device scaled with them, so its gate still sits near the diode voltage. The margin is now at least 44 mV at every corner and the output common mode stays within 2 mV of vocm.
- **False latch state in the loop benches at ss_hot.** Bench inductors from output to virtual ground found a wrong operating point. The benches now hold the DC point with a very slow bench servo into the virtual grounds and nodesets, which leaves the AC loop untouched.

## Model

- **Recovery from overload took 60 clocks.** The first model clipped each OTA's output at its swing but let the ideal integrator state behind it wind up. After 64 clocks at 1.2 of full scale the states took about 60 clocks of the tone to come back inside the swing. An OTA at its swing stops its capacitor charging, so the integrator state is now held at the same limit as the output. Recovery takes 4 to 7 clocks at RC 0.72 to 1.53 on the model.
- **Overload figure moved by up to 3 dB between noise draws.** One 2^14-clock record of a single-bit tone moved by 1 to 3 dB from one seed to the next, with or without the overload, which made a 1 dB comparison of single records meaningless. model_tone now compares the mean SNDR of 16 seeds with and without the overload, on the same seeds and clocks. The mean difference was 0.09 to 0.23 dB at RC 0.72 to 1.53 (seed spread of the difference 0.6 to 1.1 dB).
- **Icarus too slow for 2^16 clocks.** The model took 13.9 s for 4096 clocks in Icarus (about 220 s for 2^16), against 0.7 s for 2^16 clocks in Verilator after a 14 s build. The benches use Verilator. The decimator's bench keeps Icarus, because it is also the reset test, and runs fewer clocks. Bits of the two simulators agreed except for 4 of the first 4096, where single-bit decisions near zero go either way with the last digits of the arithmetic.

## Benches and CI

- **Block runs voided by an ngspice warning.** benches/blocks.py read ngspice's stdout and stderr from one file and took the warning "True gmin stepping failed", printed at ss_cold and under some mismatch draws before the operating point is found by source stepping, for a failed deck. OSDI warnings on stderr also landed inside printed figures. It voided modulator_dc at ss_cold and in eight of fifteen mismatch runs, and model_tone at ss_cold, in one CI run. The block runs now read figures from stdout alone and take only a deck's own "NAME failed" line as a failure; tests/test_blocks.py covers the warning.
- **CI past its 7200 s.** With the model's block runs added, the spec check alone took 5408 s, and the faults check did not finish. A whole-modulator DC run took 793 to 1056 s of CPU in that CI run; in single `signoff sim` runs at tt (extracted integrator1) a DC run took 405 to 475 s, comp_k0 323 s, dac_skew 295 s and dac_step 93 s, each at its tightest time step. The DC runs now take steps of up to 1 ns between the edges and trtol 50, which loosens the truncation-error bound and not the Newton tolerance; dac_step and dac_skew take steps of up to 50 ps; mismatch samples of modulator_dc skip the model step, whose row is judged at the corners only. The figures each change moved, from single `signoff sim` runs at tt, are in the comment beside it. reltol 1e-3 on the DC runs was tried first and rejected: in `signoff sim` runs at ss_hot, ss_cold and tt with five mismatch samples (extracted integrator1) it stopped five of six runs at ss_hot and ss_cold and six of fifteen mismatch runs with "timestep too small". trtol 50 on comp_k0 was tried as well and taken out: it moved k0 by 0.5% in a single run at tt (schematic comparator), but in the first CI run with it, at ss_hot, the short threshold run of model_tone (20 clocks a phase) ended a phase without a decision leaving its pattern, and the run failed; the same deck from that run with the default trtol gives k0 0.801.

- **DC run stopped at ff_cold after the bias change (CI run).** With the bias block's reference chain at five DAC currents, the ff_cold run at -0.5 FS stopped at 1.66 us with "timestep too small" at vref, at the DC runs' trtol 50. At trtol 20 the three ff_cold runs went through (0.0078, 0 and 0.0078 FS of mean error, 282 to 297 s of CPU each beside other runs), so the DC runs now take trtol 20.
- **No threshold in comp_k0's mismatch sample 3 (CI run, tt).** After the bias change the run of sample 3 ended with "a phase ended without leaving its pattern", so direct_path and comparator_offset got no value there. Widening the offset ramp from 10 to 20 mV about Vk0 did not find it either, while samples 1, 2, 4 and 5 gave k0 times rho 1.275 to 1.316 and offsets of -4.8 to 2.3 mV. The sample's threshold after d = 0 lay 0.7 mV beyond the 10.1 mV ramp, at an offset of -9.41 mV. comp_k0 now runs a coarse pass of plus and minus 28 mV about the thresholds that the settled taps predict and then a fine ramp of plus and minus 6 mV about the thresholds found, so an offset far outside its row still prints, and the comparator was resized for offset (Comparator above).

- **A planted patch that no longer applied (CI run).** The csc_half_size fault patches C_sc's line in circuits/comparator.spice, and the resized comparator changed that line, so the faults check ended in an error with "1 out of 1 hunk FAILED". The patch was made again against the new line (half of 36.85 um square), and the next CI run caught it at tt (model SNDR 55.6 dB against the 60 dB row).
- **CI over 3600 s (CI run, 4108 s).** The resized comparator made each whole-modulator DC run slower (cpu_s 406 to 518 s against 252 to 305 s), comp_k0's coarse and fine search takes 343 to 539 s a run, and the csc_half_size fault reruns model_tone, with a short comp_k0 inside, at every corner (faults check 1143 s). Three block runs at once in model_tone cut the faults check but cost about 470 s in the spec check (2784 s against 2313 s with one at a time, in an earlier run that stopped in the faults check). Fixed by two solver settings, each checked against the old figures on the same decks. comp_k0 runs with KLU, 260 s of CPU at tt against 416 s, with the same k0 to five digits. The DC runs take reltol 3e-4 in place of 1e-4, about 300 s a run against 400 s. At -0.5 FS it gave the same error at tt (0.0078 FS) and in mismatch sample 1 (0.0234 FS, the worst of the CI run), and 0.0078 FS at ff_cold and ss_hot, within that run's worst. reltol 1e-3 was tried earlier and stopped runs with "timestep too small". A run that stops at 3e-4 is made again at 1e-4.
- **First mode-1 DC run stopped at -0.5 FS (`make dc MODE=1`, tt).** With reltol 3e-4 the run stopped at 1.895 us with "timestep too small" at vref, at the same time in two runs. modulator_dc.py now makes a run that stops again at reltol 1e-4, prints that it did, and counts both runs' CPU. The run at 1e-4 converted -0.5 FS with an error of 0.0078 FS.
- **Mode-1 model step without its cells (`make dc MODE=1`).** The first mode-1 DC runs ended in bias_idac with an unknown subcircuit, because the make target's cell list named only the blocks of the level above, and the model's block runs instantiate dac and comparator. Both are now in the list.

## Three-level quantizer

- **Pair B settling at ss_hot (`make quantizer`, schematic).** With 3 um tap switches pair B was still settling at the rising edge at ss_hot. 6 um switches bring it within 1% of a loop unit 0.18 ns before the edge, but k0 times rho stays 6 to 8% low there, from the remaining settling and a 0.7 mV drop of the span after each switching event. A 1 pF capacitor on each follower output narrowed the spread a little and moved tt off the point, and was removed. Open (doc/three_level.md).

## Three-level loop search

- **Targets read at single sweep points were scatter.** One 2^15-clock record of the three-level loop with 40 uV of noise and 5 ps of jitter scatters by about 0.5 dB rms at a case (model, `make loop`), which is the size of the 0.5 dB loss that each target is read at. Read at the first sweep value that lost 0.5 dB, a short run of the generator (`python3 -m model.loop --clocks 4096 --top 3 --seeds 1 --three-level-top 3 --target-seeds 2` of that version, now `python3 -m model.loop_search`, model) gave 0.18 mV of offset and 0.22 ps of skew, against 1.71 mV and 3.76 ps from a fit to the same sweeps. The sweeps now average the noise power of eight seed pairs at each case, and each target comes from a fit of noise power P0 + c v^2 to the sweep up to its first 3 dB of loss, with the first crossing printed beside it.
- **A point chosen at 2 mV of offset lost 3.4 dB at today's spread.** With the candidates screened at a 2 mV offset sigma and two seed pairs, the search chose k0 = 1.0, k1 = 2.2 and Vth = 27 mV, which then lost 3.4 dB at 4.97 mV and 6.1 dB at 7.8 mV (model, `make loop` of that version). The candidates are now screened at today's offset spread with four seed pairs. The point chosen that way (k0 = 1.0, k1 = 2.2, Vth = 18 mV) loses 0.6 dB at 4.97 mV and 1.5 dB at 7.8 mV (model, `make loop`).

## Third harmonic at ss_hot (diagnostics)

- **DC step settings stopped a tone record at ss_hot.** A whole-modulator tone with the DC runs' trtol 50 and steps of up to 1 ns (the diagnostic tone script of that round, now `benches/modulator_tone.py --quiet --dc-steps`, schematic) stopped with "timestep too small" at vref at 1.637 us, about 200 clocks in. The same record ran through at trtol 20 (1.09 s of CPU a clock), so whole-modulator diagnostic tones take `--trtol 20`. The committed tone bench keeps its own settings.
- **The ideal-comparator loop is not a copy of the modulator.** With the transistor bias, integrators and DACs and an XSPICE comparator, H2 came out at -68 to -74 dBc and SNDR 4 to 6 dB under the whole transistor modulator, with either OTA1 and at both step settings. With DAC1 probed in that loop, its charge error carries H2 of -74 to -79 dBc, so the ideal drive of the DAC switches (dp and dn together in 100 ps) is the likely cause. That loop is used only to compare one stand-in against another inside it.
- **Ideal DAC stand-in off in gain.** A DAC1 stand-in whose current copies a sink replica held at 0.25 V missed the real DAC's current, and integrator1 drifted by up to 0.25 V in the 256-clock block run. It was not used for a figure.
