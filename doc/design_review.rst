Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and who read only the specification, the plan and the locked limits. Each finding below came with a failing case worked by hand, and the plan was changed as stated. Rows 1 to 10 come from that review. Rows 11 to 23 come from the review of the first transistor-level version, which read its netlists, benches and waveforms, reran its CI and simulated held-out cases. Row 24 came from a second reading of the plan. Rows 25 to 29 came up while the model and the sequencer's power-down run were built. Rows 30 to 36 come from the review of the drawn core, the model and the sequencer's flow. Row 37 came from runs of short power-downs, and row 38 from a reading of the documents against runs of the design. The runs named in the last column are the ones that must show the fix, and a run that belongs to a part not built yet is marked so and stands in the pending list.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Amplifier figures budgeted at tt. At ss_cold GBW falls to 2.8 MHz and SR to 2 to 2.5 V/us, and a 0.71 V step settles only after 1.03 to 1.07 us.
     - serious
     - Every amplifier figure is a minimum at the worst corner. The capacitor that leaves X parks its bottom plate on VCM, which limits the step to 0.55 V, and the budget counts the transfer from 80 ns after the edge.
     - ``settle`` at ss_cold, on the schematic now and on the extracted core once it is drawn.
   * - 2
     - Phase margin in the unity-gain sampling reset, with 2.47 pF at X and the reset switch's ss_cold resistance in the output pole, is 52 to 56 deg.
     - serious
     - 65 deg is budgeted in both the reset and the amplifying configuration, with the reset switch and the X wiring included.
     - ``opamp_ac`` at ss_cold, whose reset configuration uses the real ``scstage`` switches.
   * - 3
     - DC gain at ff_hot falls about 5.5 dB from tt, to 72.5 dB against the 72 dB floor.
     - serious
     - 75 dB is budgeted at ff_hot with longer gain devices at no extra current.
     - ``opamp_ac`` at ff_hot.
   * - 4
     - With EN the only reset and EN high while the supplies ramp, the synchroniser can come up set and READY can rise with a code made of random digits.
     - serious
     - An RSTN pin clears the sequencer and gates ``phasegen`` together with EN.
     - ``startup``, supply-ramp run with EN high and RSTN released after the ramp, and the reset test of ``sequencer_tb``, which starts with every flop unknown.
   * - 5
     - At ss_cold a comparator takes 28 to 36 ns at 1 mV overdrive, so a fixed transfer time could send the bottom plate to a stale level first.
     - minor
     - The transfer waits for both decisions, with a 30 ns floor and a 150 ns ceiling at which the held latch values count. The comparator is budgeted at 20 ns at ss_cold.
     - ``settle`` at ss_cold, whose first residue lies 1 mV above a threshold.
   * - 6
     - The closed form of the memory term has the wrong sign on the Cp term and divides by the residue, which is zero at mid-scale.
     - minor
     - The model uses the explicit charge balance at X.
     - ``model_match`` at every corner.
   * - 7
     - The residue reaches 1.405 V, where the output PMOS may leave saturation at ss_cold, while the model carried one gain.
     - minor
     - ``opamp_ac`` also prints the gain at 0.4 V and 1.4 V, and the model takes the gain as a function of the output.
     - ``opamp_ac`` at ss_cold, and the gain runs of the ``model`` bench at five output levels.
   * - 8
     - With CLK running in power-down, about 60 sequencer flops would draw about 1.1 uA at ff_hot.
     - minor
     - The sequencer clock is gated by EN through a latch-based clock gate, and ``powerdown`` reports the leakage of the synthesized sequencer beside the analog current.
     - ``powerdown`` at ff_hot, which runs the synthesized sequencer in a deck of its own.
   * - 9
     - A release just after a rising edge gives the longest time to the first code, and one just before it the shortest time to settle.
     - minor
     - ``startup`` releases at both points and reports the worse of each figure.
     - ``startup`` at every corner.
   * - 10
     - The CI estimate left out ``model_match`` and the planted-fault reruns.
     - minor
     - Faults are aimed at short rows and the whole run is timed.
     - The timed CI run in the README.
   * - 11
     - ``adc_dc`` at tt with ngspice's device bypass gave code 235 for the input at the centre of code 236. Without bypass it gave 236 at the default reltol and at reltol 1e-4.
     - serious
     - No bench uses device bypass, and each converter bench records the tolerance check that shows its figure converged.
     - ``adc_dc`` and ``settle`` at tt at a tenth of the kept reltol (design notes, Benches).
   * - 12
     - The settling figure added each sample's shortfall once to the later final values, but an unsettled phase leaves X at minus the feedback factor times the error and the leaving capacitor takes that charge along, so the carried error is about 1.45 times the shortfall.
     - serious
     - ``settle`` reads each residue 1.0 us after its edge against the end of the same phase in conversions clocked at 100 kHz, where every phase settles fully. No bookkeeping is left.
     - ``settle`` at ss_cold.
   * - 13
     - The mode bits had to lead the clock taps of ``phasegen`` by about 1 ns, which the synthesized sequencer's clock-to-output delay with its clock gate reaches at ss_cold. The decodes then glitch (T2X pulsed twice in the first cut).
     - serious
     - The sequencer launches each mode on the falling edge before it, and ``phasegen`` retimes SAMPLE, FIRST and CONV on the rising edge in its own flops.
     - The ``phasegen`` bench at every corner, whose second copy of ``phasegen`` gets the mode bits 3 ns later.
   * - 14
     - The whole CI took 25.8 to 32.4 minutes before the core, the model and the flow existed. ``phasegen`` held 517 of about 850 devices, and the planted C3 fault reran ``adc_dc``.
     - serious
     - A hand-written ``phasegen`` of 357 devices, faults aimed at rows with few runs, and only the slower-settling release of ``startup`` runs to its fourth code.
     - The timed fresh-clone CI run in the README.
   * - 15
     - A C3 unit missing from ``scstage.spice`` would leave the drawn array, and so the extracted core that every bench reads, unchanged, so the first version's circuit fault stops being caught once the core is drawn.
     - serious
     - The C3 fault gives way to a layout fault (a C2 unit wired into C3 in the array), caught by the core's LVS. The model's circuit fault (the upper comparator on the 7/8 tap) comes with the model.
     - The faults checks of ``signoff/core.toml`` and ``signoff/chacyra.toml``.
   * - 16
     - ``powerdown`` read 633 nA at ff_hot against the plan's 300 nA, with the cause not simulated.
     - minor
     - Each block's power-down current is measured alone, and the largest leakages are stopped.
     - ``powerdown_blocks`` and ``powerdown`` at ff_hot.
   * - 17
     - Only ``scstage`` carried estimated wire loads.
     - minor
     - Every block that stays schematic carries estimated loads on its long nets, and the drawn core carries its extracted ones.
     - Every bench.
   * - 18
     - Mismatch sample 5 read 1.80 LSB against 2, with codes 50 and 144 for the inputs at the centres of codes 51 and 143, cause unknown.
     - minor
     - A run with inputs stepped finely between codes 40 and 150 at that sample, and a mend if the cause is a circuit effect.
     - ``adc_dc`` at tt with mismatch, and the fine run in the design notes.
   * - 19
     - ``startup_code`` is exactly 1 LSB at ss_cold with an input 0.4 LSB from a code edge, which says little about the first conversion's real shift.
     - minor
     - ``startup`` also reports the shift of the first held input against the settled one in LSB.
     - ``startup`` at every corner.
   * - 20
     - The CI estimate counted the C3 fault's rerun nowhere, ``startup`` at 3 minutes, ``adc_dc`` at 5 minutes and ``phasegen`` at 150 devices.
     - minor
     - The plan's CI table counts 168 CPU minutes, and only one release of ``startup`` runs to its fourth code.
     - The timed fresh-clone CI run in the README.
   * - 21
     - ``settle`` never exercised the decision wait nor the largest rising step, because a 1 mV decision is in before the transfer floor at ss_cold and a first residue above the upper threshold gives only the largest falling step.
     - minor
     - ``settle`` converts twice, 1 mV above the upper threshold and 1 mV below the lower one, and the ``phasegen`` bench drives VALID past the floor and past the ceiling.
     - ``settle`` at ss_cold, and the ``phasegen`` bench at every corner with VALID past the floor and never at the ceiling.
   * - 22
     - P5 starts on a falling edge inside the FIRST clock, so a ``phasegen`` that held P4's connections through the clock would leave C2 floating and never apply d1. A strobe enabled by the incoming mode would miss d10.
     - minor
     - FIRST is one whole clock whose low half is the first transfer, and each strobe is enabled by the outgoing mode.
     - ``settle``, which records every phase of two conversions.
   * - 23
     - Decoded straight from the retimed SAMPLE bit, the reset switch and the VIN bottom plates would open together before the top-plate tap, which loses bottom-plate sampling of VIN.
     - minor
     - Every switch that changes at an edge does so at its own tap, the reset and X-side plates before the VIN bottom plates.
     - The ``phasegen`` bench at every corner.
   * - 24
     - In power-down the ladder or a DAC switch left on draws current from VREFP, VCM or VREFN, which a bench reading only VDDA never sees.
     - serious
     - ``powerdown`` adds the average current that enters the macro at each of VREFP, VCM, VREFN and VIN to the VDDA current and holds the total to the power-down limit. Each pin counts on its own, so current that leaves through another pin never cancels a draw.
     - ``powerdown`` at ff_hot, and the planted fault that leaves the ladder switches on.
   * - 25
     - The extracted C1 read 1024.1 fF against 1015.8 fF for C2 and C3: in a transfer the bottom plate of the capacitor that holds the residue sits on VO and couples to X and to the transferring top plate. The DAC step came out 0.8 % short, the model's INL stepped by 1.5 LSB at codes 384 and 640, and those codes went missing (INL 2.2 LSB, DNL 1.0 LSB).
     - serious
     - The C1 units are trimmed to 10.99 um, which leaves the extracted C1 0.6 fF under C2 and C3.
     - ``model`` over the 40 mismatch samples at tt (``model_inl``, ``model_dnl``).
   * - 26
     - Each top plate's met5 bar crossed the units of the other capacitors and coupled about 1 fF to their bottom plates, which left 4.3 fF between the holding capacitor's bottom plate and X. That charge follows the previous DAC level into the next residue, and the model's INL read 0.88 to 1.13 LSB over the 40 samples.
     - serious
     - A grounded met4 shield runs under each bar across the other capacitors' units to the dummy column. The term fell to 2.1 fF.
     - ``model`` over the 40 mismatch samples at tt.
   * - 27
     - The model's threshold run left the stage out, so its ladder and comparators drew other mismatch values than at the top level. The thresholds that the model used were off by about 7 mV rms, and one sample's stage run decided 27.5 mV from its threshold.
     - minor
     - The top level places the ladder and comparators ahead of the stage, and the model's decks follow its order.
     - ``model``, whose stage run checks every decision against the thresholds it measured.
   * - 28
     - With the trapezoidal rule a retiming flop of ``phasegen`` flipped in one 0.9 ns step in one mismatch sample of the model's stage run, which held at reltol 1e-4.
     - minor
     - The stage run integrates with Gear. The converter benches keep the trapezoidal rule, whose codes held at reltol 1e-4.
     - ``model`` over the 40 mismatch samples at tt, and the tolerance checks in the design notes.
   * - 29
     - The synthesized sequencer inside the converter's power-down transient took 11 to 15 minutes a run.
     - minor
     - ``powerdown`` runs the sequencer on kit cells in a deck of its own beside the analog deck.
     - ``powerdown`` at ff_hot.
   * - 30
     - The model took one stage offset for each parity from one conversion with d1 = 0, while block runs gave -2.43, -1.94 and -1.82 mV for d1 = +1, 0 and -1, a 0.25 LSB step at codes 384 and 640. ``model_match`` converted at code centres, far from those steps.
     - serious
     - The model carries an offset for each DAC level and parity, P5 included, from a stage run of three planned conversions, and ``model_match`` converts 0.25 LSB either side of the transitions at 384 and 640, beside those at 192 and 832, near both ends and at the centre.
     - ``model`` and ``model_match`` at every corner.
   * - 31
     - Static INL and DNL came from a ramp with the model's noise at 20 conversions a code, which adds about 0.2 LSB of counting noise to DNL.
     - serious
     - INL and DNL come from the noise-free model by a search for each code transition. The noisy ramp is printed beside them without a row.
     - ``model`` over the 40 mismatch samples at tt and at each corner's nominal.
   * - 32
     - The sequencer bench checked only that the first code came within 15 clocks, so a sequencer without its wait (11 clocks) or with one synchroniser flop (13) passed.
     - serious
     - The bench checks the exact edge count from a release at either clock level to the first code and the exact length of SAMPLE. A one-flop synchroniser is planted as a logic fault.
     - ``sequencer_tb`` and the planted fault ``sequencer_one_flop_sync``.
   * - 33
     - The whole CI took 66 minutes on 8 cores, about 300 CPU minutes, and a machine of this kind may have two cores with CI stopped at 120 minutes.
     - serious
     - The op-amp sink is drawn in four fingers per stacked device (135 extracted MOSFETs instead of 338), the model's threshold search is a bisection, ``model_match`` converts nine inputs, and the model's fault is judged at the three nominal runs.
     - The whole CI, timed on a fresh clone on 8 and on 2 cores (README).
   * - 34
     - The README's set-up followed by its run command stopped at a missing ``build/gds/core.gds``.
     - serious
     - The set-up builds everything the benches need (``make all``), and ``make convert`` runs the conversion at tt and prints each input with its code.
     - The README's commands on a fresh clone with an empty HOME.
   * - 35
     - Hold was judged at ff_100C_1v95, while ff_n40C_1v95 is faster for flops and clock buffers.
     - minor
     - The flow times both fast libraries and reports hold at each.
     - ``sequencer_flow``.
   * - 36
     - The datasheet's 166 uV was the halved per-residue parameter, and the input sampling noise reused it.
     - minor
     - The sampling noise comes from its own ``.noise`` run of the sampling configuration, and each noise figure is stated for what it is.
     - ``model`` at every corner.
   * - 37
     - EN low for 5 to 20 ns left the bias dead at tt and ss_cold, and READY rose over wrong codes.
     - serious
     - The start-up is armed from PD until 35 to 100 ns after the release.
     - ``bias_restart`` at every corner.
   * - 38
     - Documents left out the missing power-on reset and promised power-down to leakage by RSTN alone and correct top-of-range codes at ff, 85 C and 1.62 V.
     - minor
     - The documents now say what the design does.
     - Documents only.

Results of the covering runs
----------------------------

The figures below come from the fresh-clone CI run of 2026-12-25 at 03:25 (8 cores), in which every transistor bench simulated the extracted netlist of the drawn core and the other blocks from their schematics, with junction areas and estimated wire loads, and the model took its parameters from block runs of the same corner and sample. Runs named otherwise are given with the finding.

- Finding 1: ``settle`` reads 0.216 LSB at ss_cold on the extracted core (0.134 at tt, 0.058 at ff_hot, 0.116 at ff_hot with a 1.62 V supply), against 0.5 LSB, with both conversions of the direct measurement.
- Finding 2: ``opamp_ac`` on the extracted core gives 89.9 deg in the reset configuration at ss_cold. The lowest margin of any corner is 68.9 deg, at ff_hot in the same configuration.
- Finding 3: ``opamp_ac`` on the extracted core gives 74.11 dB at ff_hot, above the 72 dB row and below the plan's 75 dB budget, which the schematic core met (76.3 dB).
- Finding 4: the supply-ramp start of ``startup`` gives its first code 34.98 us after RSTN rises at every corner, equal to the settled code at tt and ss_cold and 1 LSB from it at ff_hot (the first sample lay 0.064 LSB from the settled one, across a code edge), and READY stays low through the ramp. The reset test of ``sequencer_tb`` leaves 0 unknown outputs.
- Finding 6: ``model_match`` reads a worst difference of 1 LSB between the model's codes and the transistor codes of its nine DC inputs at tt, ss_cold and ff_hot.
- Finding 7: the model's gain runs read 76.6 to 77.5 dB at tt between 0.4 and 1.15 V of VO and 71.1 dB at 1.4 V, and 60.7 dB at 1.4 V at ss_cold.
- Finding 8: ``powerdown`` reads 31.74 nA for the synthesized sequencer at ff_hot with its clock running into the closed clock gate (24.30 nA with the clock held low), beside 41.17 nA of analog current.
- Finding 9: ``startup`` gives 34.98 us at every corner and the first code within 1 LSB of the settled code (equal to it in every release and in the supply ramps at tt and ss_cold).
- Finding 11: ``adc_dc`` at tt gave the same eleven codes at the default reltol and at 1e-4, and ``settle`` moved by 0.026 LSB (design notes, Benches after the first review; runs of 2026-12-23).
- Finding 12: ``settle`` is the direct reading above.
- Finding 15: the planted layout fault is caught by the core's LVS in the faults check of ``signoff/core.toml``, and the upper comparator on the 7/8 tap by ``model_inl_nominal`` (126.1 to 127.6 LSB at the three nominal runs) in that of ``signoff/chacyra.toml``.
- Finding 16: ``powerdown`` reads 41.2 nA at ff_hot (633 nA before). The block bench ``powerdown_blocks`` put 590 nA of the earlier figure in the switch drivers of ``scstage``.
- Finding 18: every mismatch sample of ``adc_dc`` reads at most 1.00 LSB.
- Finding 24: with the ladder switches tied on, the planted fault is caught by ``powerdown_current`` at ff_hot in the same run (5593 nA).
- Findings 25 and 26: ``model`` reads INL 0.20 to 0.43 LSB and DNL 0.29 to 0.55 LSB over the 40 mismatch samples at tt from the noise-free model's transitions. The noisy ramp of the earlier CI run read 0.33 to 0.50 and 0.30 to 0.45 LSB, against 2.2 and 1.0 LSB before the trim and 1.13 and 0.95 LSB before the shields (design notes, Model).
- Findings 27 and 28: every one of the 40 samples and three corners of ``model`` completed its stage run with each decision within 10 mV of its measured threshold.
- Finding 29: each ``powerdown`` run took about two minutes with both decks.
- Finding 30: every ``model`` run took a stage offset for each DAC level and parity from its three planned conversions, with decisions 0.061 to 0.102 VREF from both thresholds; at tt the offsets read -2.38, -2.23 and -2.06 mV in P5 for d1 = +1, 0 and -1, 3.44, 2.98 and 2.68 mV in the odd transfers and 3.38, 2.92 and 2.63 mV in the even ones, and the C1 of the odd and even transfers 1012.1 and 1013.4 fF. ``model_match`` reads a worst difference of 1 LSB at its nine inputs at every corner; at tt both the transistor and the model codes for 383.5 and 384.0 LSB are 384.
- Finding 31: the noise-free INL and DNL of ``model`` read 0.279 and 0.390 LSB at tt, 0.394 and 0.489 LSB at ss_cold and 0.300 and 0.371 LSB at ff_hot, with the noisy ramp printed beside them (0.548 and 0.597 LSB at tt). Over the 40 samples the worst are 0.431 and 0.552 LSB (sample 33).
- Finding 32: ``sequencer_tb`` passes with 0 failed checks of 74218, and the planted one-flop synchroniser fails it with 117 failed checks.
- Finding 33: the whole ``.ci/run`` took 32.7 minutes on 8 cores, not within 30, with the converter's benches at 177 CPU minutes on a machine that ran slower than in the runs of the previous version (22.5 minutes on 8 cores and 87.0 on 2, 122 and 158 CPU minutes, 2026-12-24; README, Results). The budget is not met and stands in the pending list as ``ci_time``.
- Finding 34: the README's set-up and ``make convert`` were run in a fresh clone with an empty HOME (README, Use; design notes, CI on a two-core machine).
- Finding 35: ``sequencer_flow`` reads a worst hold slack of 0.156 ns, at ff_n40C_1v95, and a worst setup slack of 17.99 ns.
- Finding 36: ``model`` reads 244 uV of noise sampled with the input and 336 uV on each residue's sampling capacitor at tt (157 and 226 uV at ss_cold, 302 and 406 uV at ff_hot), and the datasheet states both, with the halved residue figure named as the model's parameter.
- Finding 37: ``bias`` reads every branch within 3.2e-7 % of its current before the pulse after EN-low pulses of 5, 10, 20 and 50 ns at every corner, and settles within 1.72 us of any release (ss_cold).
