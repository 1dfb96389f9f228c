# Design notes

Each entry is a failure met while bringing the first cut up, with its cause and the fix. Figures come from the block benches named in each section, at tt unless a corner is given.

## Switched-capacitor stage

- A standard-Vt transmission gate (NMOS 1/0.15, PMOS 2/0.15) at VCM measured 10 kohm at tt and 785 kohm at ss_cold, because at 0.9 V and 1.62 V both devices sit near threshold with body effect. All switches are now low-Vt (nfet_01v8_lvt 1/0.15 with pfet_01v8_lvt 2/0.35 or 5/0.35). The X-side gates measure 2.7 kohm at tt and 13 kohm at ss_cold with the 2 um PMOS, so the X-side and VCM switches take the 5 um PMOS.

- At ff, 85 C and 1.62 V (a crossing, not a sign-off corner) `settle` read 11.9 LSB in P4, where C2's bottom plate floats. VO drifted by 2 mV/us and C2's floating bottom plate by the same amount the other way. The low-Vt PMOS of the VREFP switches had its off gate only 0.22 V above VREFP and leaked 1.8 nA into that plate. Those two switches now use a standard-Vt PMOS (`tgate_refp`), which the 1.4 V of gate drive still turns fully on, and the crossing reads 0.15 LSB.

## Op-amp

- The first gain bench drove INP inside the closed loop, so the figure included common-mode gain (83 dB at ss_cold against a true 69.8 dB). The bench now holds INP at VCM and closes the DC loop through a large inductor, as the converter does.
- An undegenerated low-Vt pair gave 13 MHz GBW and 46 deg in the reset configuration. Slew and GBW together need a gm/ID near 6 /V, which the pair at a 0.9 V input cannot reach by inversion level without losing tail headroom at ss_cold. The pair now has res_high_po source degeneration, so GBW tracks R and C.
- Wide single mirror devices ran 17 % above their ratio against the 2 um unit (narrow-width effect), giving 34 uA instead of 28. Mirrors now use nf fingers of 2 um each.
- Gain was only 68 to 70 dB with short devices. A three-high stacked l=2 sink, a 4 um input pair and a 5.3 um mirror load raised it to 81 dB.
- A larger mirror load or output PMOS added capacitance on the internal nodes and the ff_hot reset margin fell to 46 to 62 deg. The output PMOS stays at l=2, Rz rose to about 50 kohm and Cc to 0.72 pF.
- A mirror W/L of 1.5 put the output-side load device near triode at ff_hot and cost 6.6 dB there. It is now 2.25.
- The mirror load at l=5.3 put the mirror pole near 7 MHz and cost about 7 deg of reset margin at ff_hot. It is now 6.75/3, which allowed a Cc of 0.59 pF for a GBW of 3.8 MHz at ss_cold.
- With less degeneration, Gm times Rz reached 1, so the open loop flattened near 0 dB above the Rz zero and `opamp_ac` found no unity crossing at ss_cold. The degeneration stays at l=26, where Gm times Rz is below 1.
- Slew taken between 20 and 80 % of the step read 2.5 V/us at tt, because it measured linear settling. `opamp_slew` takes the steepest 50 mV between 10 and 90 % of the step.
- At the default reltol the floating summing node of `opamp_slew` lost charge, and VO crept by 0.25 mV/us at ss_cold at 1.4 V. That bench runs at reltol 1e-4, where Gear integration agrees within 4 %.
- At every 0.5 V step the drain overlap of M7A kicks VBN by about 2 mV, which recovers over about 0.5 us and leaves a 0.5 to 0.7 mV tail on VO. Three unit diodes in `bias` cut the ff_hot settling from 637 to 392 ns but raised ss_cold from 679 to 847 ns, so that change was taken out again. The tail is inside the settling row (`settle` reads 0.222 LSB at ss_cold on the schematic).
- The gain at VO = 1.4 V at ss_cold sits on a knife edge, because M6 has 0.22 V across it against a Vdsat of 0.18 V. It moves between 62 and 78 dB with a few millivolts of offset, so it is printed for the model only.
- The DC-feedback inductor resonates with C1 near 5 Hz. The loop sweeps start at 1 kHz and the DC gain is read at 10 mHz.

## Bias and power-down

- With INP tied to INN and no feedback, the op-amp's output drifted for tens of microseconds and its current never settled in the bias bench. The bench closes the op-amp as a follower, the configuration that follows a release.
- Trapezoidal integration left a false step in the supply current at a PWL breakpoint. The bias and comparator benches use Gear integration.
- A stack of long PMOS pull-ups in the first start-up circuit drew a sense current whose internal nodes took microseconds to settle (8 us). The start-up is now armed by a PMOS clamp in power-down and by a MIM capacitor from VDDA during a ramp, and draws no static current.
- At ss_cold an injection from VBP held the core in a stuck state, and a low-Vt sense device disarmed the start-up before the core ran. The injection is now a source follower from VDDA with a standard-Vt sense device and a 200 fF arming capacitor.
- The op-amp loads VBN with about 7 pF of gate, which 1 uA charges in about 4 us. A VBN boost of about 11 uA stops 20 mV short of the settled level and is off in power-down.
- The first boost detector never switched off at ss_cold, because narrow devices did not ratio. The detector now copies the unit diode's geometry.
- pfet_01v8_hvt at w=0.42 l=0.5 fails the model's parameter check at ss (negative Dsub and Pclm). That device is a standard-Vt PMOS.
- The second driver PMOS of each `scstage` switch (pfet_01v8 0.84/0.15) is off in power-down and leaked 37 nA per switch at ff_hot, 590 nA of the macro's 633 nA. At l=0.35 it leaks under 1 pA, its turn-on edge is about 85 ps slower at ss_cold, and the macro draws 43 nA in power-down at ff_hot, most of it in the phase generator.
- In the block power-down bench, both comparators' SR latches came out of the operating point balanced at 0.92 V and drew 59 uA each. The bench starts them from a held decision with `.ic`.
- Weak-inversion PMOS mirrors gave a unit-current sigma of 10.8 %. The PMOS are now w=1.5 l=6 in strong inversion, at 3.9 %.
- A power-down of a few nanoseconds left the bias dead. The clamps collapse the core within about 3 ns of PD, but S was armed only while PDB was low, by a 0.42/0.5 um PMOS against the 200 fF at S, which took 20 to 50 ns at ss_cold. After a shorter pulse S was too low for XMI to inject, and nothing armed it again while EN stayed high. The pulse legs of `bias` left the bias dead after 5 ns at tt and after 5, 10 and 20 ns at ss_cold (`signoff sim signoff/chacyra.toml bias`, 2026-12-25). A sweep outside signoff, with the bench's legs and pulses of 1 to 500 ns at the three corners, the four crossings, ss at 27 C and tt at -40 C, found it dead after pulses between 2 and 20 ns at six of the nine.
- S is now armed through a window W that opens with PD and closes 35 ns (ff_hot) to 100 ns (ss_cold) after the release, so the start-up is armed at every release whatever the length of the power-down. With XMH left at 0.42/0.5 um every pulse of the sweep restarted, but S reached only 0.87 V at ss_cold after a 2 ns pulse, and the restart rested on a core that was not fully collapsed. XMH is now 1/0.5 um, which brings S to 1.54 V there. The same sweep then restarted after every pulse at every corner, with the bias and op-amp current within 1 % of its end value at most 1.83 us after the release, and so did pulses of 2 to 20 ns placed 50 ns to 1.5 us into a start-up. The window draws no current in power-down (`powerdown` reads 41.17 nA at ff_hot, as before). S now stays armed for the window after a clean release too, which settles sooner (0.95 against 1.38 us at tt in `bias`).
- The same fault in the whole converter, at ss_cold: the `startup` deck of `signoff sim signoff/chacyra.toml startup --corner ss_cold` was run again outside signoff with VIN at 1.2 V, a steady supply, RSTN high, and EN released at 4.98 us and low for 20 ns at 42.5 us, in the frame after the first code. The earlier start-up gave 819 and then, with READY high again after the restart, 624, 512 and 512, while VDDA drew 0.02 uA. The present one gives 819 each time, and VDDA draws 24.24 uA before and after the pulse.
- ngspice draws mismatch for each device in netlist order, and the three window devices come early in `bias`, which is the first block of the top level. Every device after them drew new values (in `signoff sim signoff/chacyra.toml bias --samples 2` the unit currents kept their values and the op-amp currents moved), so the mismatch samples of the fresh-clone CI run of 2026-12-25 at 03:25 are other samples than before: the worst `adc_dc` sample reads 1.00 LSB (0.80 before) and the worst model INL and DNL 0.431 and 0.552 LSB (0.395 and 0.512). Some nominal figures moved slightly as well (`settle` 0.216 against 0.212 LSB at ss_cold, model INL 0.394 against 0.399 LSB there), which the bias change can reach through the release transient and the wider XMH. That was not run down.

## Drawn core

- Gate contacts 0.19 um from p diffusion failed Magic's licon.9 with psdm.5a (0.235 um). The PMOS gate bar now sits 0.155 um from the diffusion.
- Tap contacts centred in a 0.28 um strip failed licon.7, which needs 0.12 um of enclosure in one direction. The contacts are inset 0.12 um along the strip.
- Abutted switch cells left gaps of 0.15 to 0.4 um in nsdm, psdm and nwell. Implants and well now span the whole cell width.
- Magic wants 1.34 um from a capm to any met3 that is not its own plate, and KLayout 1.2 um from a bottom plate to met3. The first array's tabs came within 0.6 um of the next row, so the row gap is now 4.0 um.
- The KLayout deck refuses met1 and met2 under or across a capm. Nothing below met3 is drawn under the capacitors, and the bottom-plate lines run in the gaps.
- Magic's LU.2 needs every n diffusion within 15 um of a p tap, and the 34 um output sink rows failed. Each row is split in two halves around tie strips.
- The op-amp tail bus was first placed at the total width instead of the finger width, which shorted OUT to VDDA in LVS.
- Contacts on 3.375 um fingers came out off the 5 nm grid. Contact arrays are snapped to it.
- Lone met3 and met4 via pads were under 0.24 um2 (m3.6, m4.4a). Pads are grown where a via stack ends on its own.
- Full met4 top plates under the met5 bars coupled 2.85 fF at each bar crossing, and X carried 124.5 fF of wiring. Each unit's met4 is now a 2 um band under its own bar, and X carries 72.4 fF of extracted wiring (20.8 fF to VSSA, 14.6 fF to B1, 13.6 fF to T2, 10.5 fF to T3), besides the device capacitance of the op-amp input and the three X-side switches.
- The extracted core gives 77.19 dB of gain at tt against 78.52 dB for the schematic core. The 1.3 dB has not been traced.

## Comparator and ladder

- Without compensation the StrongARM kicked VO by 12 mV and decided wrongly at 1 mV. Each input now has a dummy device driven by STROBE, 1.8 um wide, which leaves under 0.2 mV at every corner.
- A standard-Vt input pair hung metastable on the lower tap at tt, drawing 17 uA. The pair is low-Vt.
- Minimum-length standard-Vt PMOS leaked 165 nA per comparator at ff_hot. They are now high-Vt, at 0.3 nA.

## Phase generator

- Mode bits delayed on separate lines glitched the OR-type decodes (T2X pulsed twice) at mode changes. The mode is now carried in a Gray code (SAMPLE 00, FIRST 01, CONV 11, idle 10), so one line changes at each edge.
- The mode bits arrive after the clock edge and made T3CM glitch at the CONV to idle edge. The clock line carries about 1 ns more delay, so the mode bits reach every tap first.
- About 550 minimum-length devices leaked 2 uA at ff_hot in power-down. The logic now runs from a gated supply through one high-Vt PMOS header, and each output has its own pull-down, for 45 nA.
- Park and DAC opening came from the same tap and overlapped by 0.14 ns. The park term is delayed by two more inverters.
- Inverters with l=20 gave NaN at ss_cold and a failed operating point. Delay stages are at most l=8.
- A first hand-written phase generator of about 210 devices timed its long taps with NMOS-driven ramps. Their delays spread by about 1.2 times between ss and ff at best, and reading a ramp near VDD minus the PMOS threshold widened that to 1.8 times, so the floor, VO-close and ceiling taps could not all sit inside the plan's windows at all three corners.
- The generated netlist (517 devices) carried the clock and two mode lines through every tap and decoded the phases again at each tap. The hand-written `phasegen` retimes the mode in two flops, decodes five phase roles once (sampling, C2 on X, C2 transfers, C3 transfers, C3 samples VO) and delays the roles instead, in 357 devices. That is above the plan's 280: the 17 output pull-downs that power-down needs, the complement inverters on the taps, the two retiming flops with their reset (40 devices) and the 22 long-channel pairs (88 devices) take most of it. An earlier count of 301 missed every instance line that carried a comment.
- Pairs of equal long-channel inverters track the corners well. A pair driving an equal pair gave 4.10 ns at tt, 5.52 ns at ss_cold and 3.40 ns at ff_hot at l=2, a spread of 1.62 times, and the same held from l=1 to l=6.
- A pair at the end of a line drives only small gates, so its delay is set by its first inverter, whose PMOS is about half as strong as its NMOS. The strobe tap then rose at 6.4 ns and fell at 8.7 to 9.2 ns, wider than the plan's strobe window. A dummy inverter of the same length now loads the strobe tap, which gives 6.9 and 7.2 ns. The other line ends are set on the edge that their outputs use.
- The XNOR that times the strobe first took the pair's middle node as the complement of the strobe tap. That node switches at half the pair's delay, so at every rising edge STROBE returned high at 2.4 ns. The complement now comes from an inverter on the tap.
- With the DAC switches opening at the bottom-plate tap, a decision that came before that tap switched the level of a transfer that was still connected, and B2P pulsed at every falling edge at ss_cold in the `phasegen` bench. The top plate had already left X, but its floating node then follows the full level step, which we did not want to leave to the switch junctions. The DAC switch now opens about 1 ns after the top-plate tap (a 1 um pair), after its top plate has left X and before the strobe.
- At a release the gated supply comes up with every delay line at zero, and while the lines settle the reset switch closed for 0.2 ns, opened and closed again at ff_hot in `startup` (CI run of 2026-12-23 at 18:40). All other switches stayed open and the first code was right, but the post took that opening for the end of a sampling phase and reported a 179.5 LSB shift of the first held input. The post now skips a reset shorter than 1 us, which gives 0.0055 LSB for that release. The pulse itself is left, since the stage is reset for four phases after it.
- Mode changes at a rising edge can pass an intermediate phase in the decode. With the retimed bits arriving after ck, the C2-transfers role would pulse at the edge into FIRST, and with them arriving before the delayed clock the C3-transfers role would pulse at the edge into idle. The roles of the low half read ck, which leads the flops, and those of the high half read a clock delayed by a 0.5 um pair, which follows them, so no role passes a wrong value.

## Sequencer and benches

- With the hand-written phase generator, `adc_dc` at ff_hot once gave code 792 for the input at the centre of code 604. The comparators had decided that conversion correctly: replayed in Icarus alone, with the same CLK, HI and LO edges, the sequencer gave 605. ngspice had logged "XSPICE time is behind vtime" at the falling edge that ended that conversion's P4. d_cosim cannot take back a time step, and when the sequencer answered later in a step than its output delay, the step was cut short, after which the sequencer no longer saw its inputs as they were. The cosimulation delay is now 1 ns, about the clock-to-output delay of the synthesized sequencer, so an answer passes without cutting the step. The same bench then read an endpoint error of 1 LSB at ff_hot, with no such message.
- In the stock flow, read_slang gave the clock-gate instance a name of its own, so a techmap by module name matched nothing and the clock gate was built from a dlxtn_1 latch and an AND gate. `flow/clock_gate.tcl` gives the instance one cell type before the techmap, and the flow stops unless exactly one sky130_fd_sc_hd__dlclkp_1 results.
- The sky130hd cells are slower cold at the low supply and faster hot at the high one (an inv_2 rises in 33.8 ps at ss_n40C_1v60 against 27.3 ps at ss_100C_1v60), so the flow's slow and fast corners are ss_n40C_1v60 and ff_100C_1v95. Flops and clock buffers are about 5 % faster at ff_n40C_1v95 than at ff_100C_1v95, and hold read 0.1558 ns there against 0.1692 ns, so the flow now times both fast libraries and takes the worse.
- Icarus reported "time reversal" at ss_cold when ngspice backed off 46 ps after Icarus had advanced at 1 ps precision. The cosimulation module runs at 100 ps precision.
- d_cosim does not survive ngspice's reset, so a deck that reran the converter after alterparam lost its sequencer. Each bench is now one transient: `settle` runs the same conversion at 400 kHz and then at 40 kHz, and `startup` makes its three starts one after another.
- The whole converter took 17 minutes of CPU for the eleven conversions of `adc_dc` at tt with the default sparse solver. KLU takes about a tenth off, and device bypass in `adc_dc` and `startup` about 40 % more. Bypass moved one of the eleven codes by 1 LSB at tt, so the benches that measure settling, gain and currents run without it.
- XSPICE lowers trtol to 1 whenever d_cosim is present. Raising it back to 7 cut `adc_dc` from 10 to 6 minutes at tt, but changed the comparators' decisions on the 1 mV residue of `settle` and gave a 132 LSB first-code error in `startup`, so the default stays.
- The first single-transient `settle` deck switched its clock from 400 kHz to 40 kHz with a behavioural source on `time`, and the transient never started ("Too many iterations without convergence" after repeated gmin and source stepping). The clock is now two pulse sources in series, the fast one stopped after 15 pulses by its pulse count.
- `adc_dc` read VIN at the instant its sampling switches open, where the pin still carries their switching transient through the 1 kohm source, and in one run the value fell 0.4 LSB from its planned code centre, which the post refused. The input is now read 0.5 us before the end of sampling, and a planned input is matched within 2 LSB (the planned inputs lie about 90 LSB apart).
- With KLU the comparator bring-up bench stopped at 4.5 us with "Timestep too small" on a StrongARM internal node. The bring-up configuration (`bench/blocks.toml`) keeps the default solver; the sign-off benches run with KLU and passed at every corner and sample.
- The first `settle` figure compared each residue of the 400 kHz conversion with the same phase of the 40 kHz one and read 12.7 LSB at P13 at tt. The difference doubles every phase, because each sample carries the previous phase's small difference forward, so the figure measured history rather than settling. The post now adds to each slow residue the difference that the fast conversion's own samples carried in (charge conservation at X), and reads 0.14 LSB at tt.
- The first `powerdown` figure added the magnitudes of the pin currents, which counts the ladder's current twice (in at VREFP and out at VREFN). It now adds the current that enters at each pin.
- `startup` first ran three starts of four codes each (322 us of transient). The later starts now run to their first code only and are held to the settled code of the first start, on the same input, which takes the run to 199 us.
- The first planted fault for the endpoint row swapped VREFP and VREFN on the DAC switches. It was caught, and the fault part of that CI run took 10.9 minutes of a 31.1-minute whole. We replaced it by a C3 that lost one of its four units, expecting a shorter faulted run, but the fault part then took 11.2 minutes, so its time is set by the bench and not by the fault. The C3 fault is caught as well and stays. `adc_dc` also stops 2 us after its last code now.
- The whole CI run took 31.1 and then 32.4 minutes against the 30-minute aim, after three recorded attempts to shorten it:
  1. The benches were listed longest first. This changed nothing, because the bench part follows the order of the locked rows, so `startup` only starts once most `adc_dc` runs have finished, and the planted faults run after every bench.
  2. `startup` was cut from 322 us to 199 us of transient (see above). The first CI run with it took 31.1 minutes.
  3. The faulted `adc_dc` run was expected to shorten with a fault that keeps the residue in range, and `adc_dc` was cut by 5.5 us. The CI run then took 32.4 minutes.
  The last fresh-clone run, with the same benches, took 25.8 minutes (17.2 for the benches, 8.6 for the faults), so the time varies by a quarter from run to run and the aim holds with little margin. A reliably shorter run needs a faster whole-converter transient, most likely from a phasegen with fewer devices (517 of the converter's roughly 850 transistors). Looser simulator tolerances were tried and refused (the XSPICE trtol entry above).

## Benches after the first review

- The first `settle` post added each sample's shortfall once to the later final values. An unsettled phase also leaves X at minus the feedback factor times the error, and the capacitor that leaves X takes that charge along, so the carried error is about 1.45 times the shortfall and the figure read low. `settle` now clocks two conversions at 100 kHz (phases of 5 us, about 50 time constants at ss_cold) and reads each residue 1.0 us after its edge against the same phase 5 ns before it ends. The first conversion starts 1 mV above the upper threshold and the second 1 mV below the lower one. At tt on the first-version op-amp and phase generator it read 0.0934 LSB.
- Device bypass moved one `adc_dc` code by 1 LSB at tt, so no bench uses it. Without it `adc_dc` took 11.7 minutes at tt on one thread with the first-version phase generator.
- Tolerance check, at tt on the design of the commit that removed bypass: `adc_dc` at the default reltol and at reltol 1e-4 gave the same eleven codes (50 143 236 328 420 512 604 696 788 881 974, 0.80 LSB endpoint error), in 11.7 and 25.1 minutes. `settle` read 0.0934 LSB at the default reltol and 0.0924 LSB at 1e-4, with no phase moving by more than 0.043 LSB. Both benches keep the default reltol.
- The tolerance check was repeated on the hand-written phase generator, with the sequencer's 1 ns cosimulation delay: `adc_dc` at tt gave the same eleven codes (52 143 236 328 421 513 605 697 789 883 974, 1.0 LSB endpoint error) at the default reltol in the CI run of 2026-12-23 at 18:40 and at reltol 1e-4 in a separate run, and `settle` at tt read 0.2315 and 0.2576 LSB, a change of 0.026 LSB.
- `startup` reported only the code error, on an input 0.4 LSB from a code edge, which says little about how far the first conversion is from the settled ones. It now also reads VO held in P4 of the first conversion after each release against the fourth conversion of the first release (`sample_shift_lsb`). At tt the largest shift was 0.023 LSB on the first-version op-amp, and in the CI run of 13:12 it was at most 0.107 LSB (ff_hot), so nothing is left unsettled by the first sample. The release 20 ns before a rising edge, which has the least time to settle, now runs to its fourth code, and the other releases run to their first code only.
- Mismatch sample 5 read 1.80 LSB in the first version's CI (codes 50 and 144 for the centres of codes 51 and 143). A run of the same sample (seed 5) at tt without bypass, on the netlist with the switch subcircuit, stepped the input over 38 code centres from 40 to 151. Every code came out exactly 1 LSB below the ideal one, so the transfer carries a constant offset there and no decision boundary carries a step. The earlier +1 at code 143 did not appear. That run differed from the CI run in two ways (device bypass was on in the CI run, and the instance order, which sets each device's draw, changed with the switch subcircuit), and we did not separate them. In the fresh-clone CI run of 2026-12-23 at 13:12, without bypass and with the drawn core, sample 5 read 1.00 LSB and the worst sample 1.10 LSB.

## Model

- The first stage run of the model bench kept ngspice's default trtol of 7, because no code model was in its deck. Steps of up to 50 ns passed over some 5 ns strobes, and a latch kept its old decision at 74 mV of overdrive. The stage and threshold decks now run at trtol 1, the value that d_cosim sets in the converter benches.
- P5 was first predicted from the P4 residue and missed the transistors by up to 4 mV. P4 carries about -5 mV that the moving B1 and B3 plates couple into C2's floating bottom plate, and that charge leaves when the plate is driven. P5 is now predicted from VIN and the sampling capacitance measured with VIN driven, and matches within 0.5 mV at three inputs.
- The capacitor that samples VO couples 4.3 fF from its bottom plate to X, and that plate holds the previous DAC level. With that term the rms residual of the model against 24 transistor transfers fell from 1.8 to 0.9 mV.
- An AC measurement of C1 with the op-amp output free picked up the output-to-X coupling times the gain. The output is now tied to VO at its operating point.
- The model read C1 = 1024.1 fF against C2 = C3 = 1015.8 fF from the extracted core at tt, and the INL stepped by about 1.5 LSB at codes 384 and 641, where codes went missing (INL 2.17 LSB, DNL 1.00 LSB at tt in the bring-up run; first attempt at `model_inl`). A least-squares fit over 24 transistor transfers gave the same ratio (0.9916 against 0.9919). The 14.6 fF from X to the C1 bottom-plate line was first suspected, but that is C1's own fringe and matches the 14.0 fF of C2 and C3. The blocks deck without the extracted coupling capacitors reads C1 = 1000.05 fF and C2 = 999.80 fF. With them, C1 gains 23.6 fF and C2 16.1 fF: during a transfer the bottom plate of the capacitor that holds the residue sits on VO, and it and the VO wiring couple about 8 fF to X and to the top plate that transfers. These couplings come with the topology, so the second attempt trims the four C1 units from 11.03 um to 10.985 um (2.15 fF each, from a run of the kit's model). The extracted C1 then reads 1016.0 fF against 1015.8 fF. The 40 samples at tt (`signoff sim signoff/chacyra.toml model --corner tt`, 2026-12-24 00:12) read INL 0.88 to 1.13 LSB (10 samples above 1 LSB), DNL 0.35 to 0.95 LSB (6 above 0.75 LSB) and SNDR 57.7 to 58.4 dB. The INL still steps by about 0.3 and 0.5 LSB at the first decision's thresholds. In the model of sample 16 (1.125 LSB), setting the 4.3 fF from the holding capacitor's bottom plate to X (`c_bottom`) to zero gives 0.45 LSB, equal capacitors 0.91 LSB, no stage offsets 0.92 LSB and 120 dB of gain 0.99 LSB, so `c_bottom` is most of what is left.
- Third attempt at `model_inl` and `model_dnl`: the bottom-plate memory. Layout variants extracted outside the signoff run, with the Magic commands that signoff uses, showed that the met5 bar of each top plate, where it crosses a unit of another capacitor, couples about 1 fF to that unit's bottom plate (X to B2 and B3, T2 to B1 and B3, T3 to B1 and B2, 2 fF each pair), and that the gaps between units hardly matter (2 um more moved those terms by under 0.05 fF). A grounded met4 shield now runs under each bar from its own unit to the right-hand dummy, where the shields join one met4 plate with the dummy's band (a narrow joint first left notches that Magic's wide-metal rule refused). The cross terms halved, `c_bottom` fell from 4.3 to 2.1 fF, and X gained 16 fF to ground (Cp 124 to 155 fF). In mismatch sample 1 at tt C1 then read 1.6 fF under C2 and C3, and its units went from 10.985 to 10.99 um, the grid step that left it 0.7 fF under them there, on the side that offsets the memory term. In the fresh-clone CI run of 2026-12-24 at 01:03 the model read C1 = 1012.8 fF against 1014.2 fF at tt, 1145.9 against 1148.2 fF at ss_cold and 888.6 against 889.1 fF at ff_hot, since the MIM capacitance moves with the corner and the couplings do not. The 40 samples at tt (`signoff sim signoff/chacyra.toml model --corner tt`, 2026-12-24 00:30) then read INL 0.33 to 0.50 LSB, DNL 0.30 to 0.45 LSB and SNDR 59.5 to 59.9 dB.
- The threshold deck left the stage out to save time, so its ladder and comparators took other mismatch draws than the top level, where the stage came first (ngspice draws for each device in netlist order). The comparator offsets spread by 7 mV rms over the samples, and in one sample the upper comparator of the stage run decided high 27.5 mV below the threshold that the deck had found, which the bench refused. The top level now places the ladder and comparators ahead of the stage, and the threshold and block decks follow its order. In the next 40-sample run no decision disagreed with its threshold by more than the bench's 10 mV margin.
- In one mismatch sample a retiming flop of the phase generator lost its state in a single 0.9 ns step of the trapezoidal rule, as the DAC drivers switched, and the first transfer became a second sampling phase. The same sample held at reltol 1e-4 and with Gear integration, so the flip came from the integration, not from the circuit. The stage deck now runs with Gear, which costs about half as much time again. The converter benches keep the trapezoidal rule, since `adc_dc` gave the same codes at reltol 1e-4 (see the tolerance checks above).
- The stage run released RSTN from a dead bias 4.8 us before P4. It now starts from the operating point with the macro enabled and P4 at 2.5 us, which cuts 2.5 us of its 15.6 us. The offsets of sample 1 agree within 0.02 mV with the dead-bias start and with a start 9.8 us before P4. Runs made outside signoff at first disagreed by 1.6 mV, because ngspice did not read signoff's .spiceinit (ngbehavior=hsa); every bring-up run of a signoff deck now uses it.
- The stage offsets it extracts differ by about 0.7 mV between trtol 1 and a run with a 1 ns step limit, and no reltol check of them has been made yet.
- The sequencer's power-down current was first brought up by adding the synthesized sequencer on kit cells to a copy of `powerdown`. KLU lost convergence there, and with the default solver each run took 11 to 15 minutes, so it stayed out of CI. The synthesized sequencer now runs in a deck of its own (`bench/sequencer_leakage.sp`), with EN low, the decisions low and the clock running into its clock gate, and `powerdown` became a command bench that runs both decks at each corner, about two minutes a run in the fresh-clone CI run of 2026-12-24 at 02:22. It read 31.74 nA at ff_hot (24.30 nA with the clock held low) in `signoff sim signoff/chacyra.toml powerdown --corner ff_hot` on 2026-12-24. The bring-up copy had read 47.93 nA; the difference between the two set-ups was not run down.
- The planted fault that puts the upper comparator on the 7/8 tap was not counted as caught in the fresh-clone CI run of 2026-12-24 at 01:03: in 3 of its 40 samples the model bench stopped in the threshold search, so signoff saw errors instead of a failing row. At the 7/8 tap, about 1.26 V, the comparator decided both ways over a band of about 1 mV (sample 7: 0 0 1 0 1 0 1 1 in steps of 0.25 mV), which the search refused as a switch back, and in samples 27 and 30 the fine search, which began at the coarse bracket, found no switch at all. The search now takes the switching level as the level below which as many steps lie as the comparator decided low (the first switch when the decisions are monotonic), refuses only a band wider than 10 mV, and spans one and a half coarse steps either side of the coarse level. Run outside signoff on the folders of that CI run, with signoff's .spiceinit, the three faulted samples read INL 117 to 135 LSB, and unfaulted sample 33 gave the same figures as in CI (INL 0.5031 LSB).
- The fresh-clone CI run of 2026-12-24 at 02:22 took 66 minutes (32 for the converter's benches, 32 for its planted faults). The stage run of the model bench now starts from the operating point, 2.5 us shorter, but Gear took that back. The 40 samples of the 7/8-tap fault ran two at a time, since signoff split the cores among the three planted faults of the converter, and `model_match` ran last on three cores for about 12 minutes.
- The first run of the new `powerdown` command bench stopped at once: its check that every `$` path in `bench/sequencer_leakage.sp` had been written out also read the deck's comment lines, which name $ROOT and $PDK_ROOT. The check now skips comment lines.

## CI on a two-core machine

The fresh-clone CI run of 2026-12-24 at 02:22 took 66 minutes on 8 cores, about 300 CPU minutes. Its run folders were not kept, so the figures of that run below are the ones recorded with it in the pending list. The table of every bench run of a signoff run, from the first and last files written in each run folder, is printed by `python3 scripts/run_times.py build/signoff/chacyra/spec`. The table below is that of the fresh-clone CI run of this version on 8 cores (2026-12-24 at 14:10), in seconds from the first to the last file written in each run folder, with eight runs sharing the machine; the timed runs of the whole CI are in the README.

| Bench | Seconds of each run | Runs | CPU minutes |
|---|---|---|---|
| adc_dc | tt 335, ss_cold 351, ff_hot 324; tt samples 1 to 5: 321 320 345 325 330 | 8 | 44.2 |
| bias | tt 2, ss_cold 2, ff_hot 2 | 3 | 0.1 |
| model | tt 65, ss_cold 74, ff_hot 64; tt samples 1 to 40: 59 54 54 58 55 60 60 62 60 61 68 56 56 60 58 65 66 69 58 56 64 63 63 67 53 55 53 54 52 51 53 53 56 55 52 51 52 53 51 50 | 43 | 41.6 |
| model_match | tt 347, ss_cold 342, ff_hot 343 | 3 | 17.2 |
| opamp_ac | tt 3, ss_cold 7, ff_hot 2 | 3 | 0.2 |
| powerdown | ff_hot 72, tt at 85 C 77 | 2 | 2.5 |
| sequencer_flow | tt 0 (reads the flow's reports) | 1 | 0.0 |
| sequencer_tb | tt 1 | 1 | 0.0 |
| settle | tt 70, ss_cold 73, ff_hot 74, ff_hot at 1.62 V 82 | 4 | 5.0 |
| startup | tt 212, ss_cold 228, ff_hot 243 | 3 | 11.4 |
| all | | 71 | 122.2 |

The planted faults of the same run took 4.7 CPU minutes (the model's three nominal runs 3.4, the power-down run 1.3, the two sequencer runs under a second each), and the faults check 132 s of wall time. Of a `model_match` run, the transistor conversion took 294 s at tt and the model's own parameter runs and conversions the rest, where the `adc_dc` run at tt took 335 s.

- The model bench was timed at tt alone (`signoff sim signoff/chacyra.toml model --corner tt`, 2026-12-24 08:00, 79 s): 4 s for the block AC deck, 14 s for the threshold search (two staircases of 33 and 49 strobes), 46 s for the stage run of 12.6 us of the whole analog top, 11.5 s for the noisy ramp in Icarus (21,760 conversions) and 2 s for the sine.
- The stage run's cost is the phase generator. The same stage with the phase lines driven from sources took 0.56 s a microsecond against 3.5 s for the whole top. That deck was not kept, because its offsets moved by 2.5 mV with the 1 ns race between the comparators' precharge and the opening of the top plates: with the strobe falling 0.5, 1.5 and 2.5 ns after the edge the even offset at d = +1 read 3.13, 2.45 and 0.57 mV, against 3.56 mV with the real phase generator. The precharge kick of the comparator that is reset at an edge is partly sampled on the capacitor that leaves VO, so the offsets can only come from the real phase generator. This is the same coupling as the kickback in the pending list.
- The op-amp sink was three stacked devices of 71 fingers each, 213 of the 338 MOSFETs of the extracted core. Four fingers per stacked device, and three for the output PMOS, leave 135 (`signoff extract signoff/core.toml core`). With the same total width of 142 um the sink ran 19 % high at tt (26.45 against 22.24 uA), 31 % at ss_cold and 9 % at ff_hot, because wide fingers lose the narrow-width shift that the 2 um unit diode in `bias` carries, and the converter drew 36.7 uA. The sink is trimmed to 119.52 um per stacked device (29.88 um fingers), which gives 22.24 uA at tt, 17.86 uA at ss_cold (+12 %) and 27.40 uA at ff_hot (-8 %), and 32.516 uA for the converter at tt. The extracted core reads 77.46, 77.69 and 74.11 dB and a worst phase margin of 68.9 deg (ff_hot, reset). At 29.85 um fingers the top source contacts came 0.135 um from the VBN via pad (met1 spacing 0.14), so the width has 0.01 um of margin there.
- `adc_dc` at tt on one core took 485 s before the sink change and 382 s after it, with the same endpoint error of 0.5998 LSB. A stage transient of the model bench fell from 44.5 s to 30.6 s with the same change.
- The threshold search is now a bisection inside one ngspice run (`bench/model_thresholds.sp`): twelve halvings of 80 mV around each measured tap, each a 490 ns transient with two strobes of which the second is read. It takes about 4 s and agrees with the staircases within 0.06 mV at tt.
- `model_match` converts nine inputs at the transitions in 199.5 us of transient (278 s at tt) where it used to take the eleven of `adc_dc` (332 s on the same netlist).
- The model's fault (the upper comparator on the 7/8 tap) is judged by `model_inl_nominal`, INL at each corner's nominal, so it reruns three model runs and not forty. In `signoff sim` of the patched copy it read 126.9 LSB at tt and 126.1 LSB at ss_cold.
- Figures that moved between the CI run of 02:22 and that of 14:10 (2026-12-24) by more than their noise all moved with the op-amp sink's redraw. `settle`, `bias` and `powerdown` were run at the commit before the redraw and at the redraw itself (`signoff sim`, 2026-12-24, in worktrees of those commits): `settle` read 0.335 and 0.212 LSB at ss_cold, 0.110 and 0.058 LSB at ff_hot, and 0.205 and 0.118 LSB at ff_hot with 1.62 V; `bias` 1.511 and 1.384 us at tt and 1.390 and 1.247 us at ff_hot; `powerdown` 45.23 and 41.17 nA at ff_hot. The trimmed sink carries 12 % more current at ss_cold than the 71-finger one, which speeds the slewing of every transfer, and has 16 % less gate area on VBN (119.5 against 142 um a device), which the bias settles faster into; its smaller width leaks less in power-down. The converter's supply current moved with the sink's current: 25.04 uA at ss_cold (23.13 before) and 42.32 uA at ff_hot (44.70 before). The phase margin in reset rose from 76.3 to 77.8 deg at tt and from 87.7 to 89.9 deg at ss_cold with the output device in three fingers.
- Three figures moved by one code, within the quantisation of a single conversion: `adc_dc` at ff_hot reads an endpoint error of 0 LSB (1 before) and the worst of its mismatch samples 0.80 LSB (1.00 before), and the supply-ramp start of `startup` at ff_hot reads its first code 1 LSB from the settled code (0 before), with the first sample 0.026 LSB from the settled one across a code edge. The model's INL and DNL rows changed method (noise-free transitions in place of the noisy ramp) and are compared in Model, second version.
- One model run was aimed at 20 s on one thread and was not brought there: it takes 50 to 74 s with eight runs sharing the machine (table above), of which the stage run of the whole analog top is about 43 s. The stage run needs the real phase generator (second item of this list), and three conversions through P7 take 22.5 us of transient. The CI budget is met without it (README, Results).
- The two-core run of `.ci/run` (2026-12-24 at 14:42, a fresh clone with an empty HOME under `taskset -c 0,1` with `SIGNOFF_FLAGS="-j 2"`) passed as the 8-core run did, with the same figure in every row, and took 87.0 minutes against the 75 of the budget: 4838 s for the converter's benches, 226 s for its planted faults, the rest for the build, the flow and the core. Its benches took 158 CPU minutes (`adc_dc` 63.8, `model` 48.7, `model_match` 21.0, `startup` 13.4, `settle` 7.0, `powerdown` 3.2, the rest under 1), against 122 in the 8-core run for the same 71 runs, and the two cores were busy 98 % of the time, so the wall time is the CPU time halved. The same `adc_dc` run at tt took 335 s in the 8-core run, 480 s in the 2-core run and 482 s as `make convert` on another core during it, so the machine itself ran about 30 % slower then. `ci_time` stays in the pending list.
- A lead for the next cut, measured but not applied: the model's stage deck at tt takes 6007 time points in 22.5 us (3.7 ns on average) against the 50 ns step cap, and the same deck with a 200 ns cap took 52.8 s against 48.1 s (ngspice alone on one core, 2026-12-24), so the cap is not what sets its cost. Folded over the 1.25 us phase, 5158 of the 6007 points lie in the first 62 ns after a phase edge, with a median step of 74 ps: the cost is the sequence of switching events at each edge (retiming, non-overlap, strobe, bottom plates, top plates), not the settling between them. The four benches that run transients of the whole analog top (`adc_dc`, `model`, `model_match` and `startup`) make up 93 % of the CPU time of the 2-core run, and the stage run is about three quarters of a model run.

## Model, second version

- Offsets for each DAC level and parity come from a stage run of three conversions, one for each first decision, each through P7. The first plan took inputs of 0.95, 0 and -0.95 of VREF, whose decisions all lie a quarter of VREF from the thresholds but repeat one level (+1 +1 +1 and so on). At tt it read the odd offsets as 4.46, 2.64 and 1.72 mV for d = +1, 0 and -1 and the model's DNL as 0.98 LSB. Natural conversions from inputs of 0.62 and 0.07 of VREF read 2.2 to 2.8 mV at every level, with residues under 0.55 VREF. The offset of a transfer depends on the residue as well as on the level, and at 0.9 VREF that term dominates. The bench now plans its three inputs from the measured thresholds so that the first decisions are +1, 0 and -1, P6 and P7 apply every level once with mixed histories, and no residue passes 0.55 VREF (inputs 0.5, -0.166 and -0.334 of VREF at tt, every decision at least 41 mV from a threshold). With the upper comparator on the 7/8 tap the same search returns 0.948, 0.1 and -0.948, so the faulted model still runs.
- In the first fresh-clone CI run of this version (2026-12-24, 8 cores) two of the 40 tt samples (6 and 9) read DNL up to 1.008 LSB. Their thresholds had moved enough that no plan kept every decision 40 mV from them within 0.55 VREF, and the search fell back to the 0.95 VREF plan, whose large residues add their own offset. The plan now takes the smallest bound of 0.5, 0.55, 0.6, 0.7, 0.8 and 0.95 VREF whose best plan keeps every decision at least 0.03 VREF from both thresholds, grouping the inputs by their three decisions so that the search is exact. In `signoff sim signoff/chacyra.toml model --corner tt --samples 12` (2026-12-24) every sample planned within 0.5 VREF with margins of 0.060 to 0.097 VREF, and sample 6 read DNL 0.390 LSB. The nominal tt plan is unchanged (0.5, -0.166 and -0.334 of VREF); the faulted model plans 0.916, 0.236 and -0.948.
- At tt (`signoff sim signoff/chacyra.toml model --corner tt --samples 2`, 2026-12-24) the offsets read -2.38, -2.23 and -2.06 mV in P5 for d1 = +1, 0 and -1, 3.44, 2.98 and 2.68 mV in the odd transfers and 3.38, 2.93 and 2.63 mV in the even ones. The C1 of the odd and even transfers read 1012.1 and 1013.4 fF against 1014.1 fF for C2 and C3.
- INL and DNL come from the noise-free model by a search for each code transition (about 2,600 conversions at 0.005 LSB resolution, 2 s), which agreed with a noise-free ramp of 64 conversions a code within 1/64 LSB. At tt the noise-free model reads INL 0.278 and DNL 0.390 LSB, and the noisy ramp of 20 conversions a code 0.548 and 0.597 LSB.
- The model's noise is now two figures. The noise sampled with the input is a `.noise` run across C1 in the sampling configuration (250 uV at tt, 157 uV at ss_cold), added once a conversion. The noise of each residue is a `.noise` run across the capacitor that samples VO (340 uV at tt), of which half is added to each new residue, since the model's residue noise is doubled by the next transfer while the charge sampled on that capacitor reaches the next residue once. Both integrate from 1 kHz to 1 GHz. SNDR fell from 59.8 to 58.6 dB at tt and from 58.8 to 57.7 dB at ff_hot, where the input sampling noise used to reuse the halved residue figure (166 uV). The stretch row is listed as pending.
- In the mismatch samples the noisy ramp and the sine are not run, since SNDR is judged at the corners' nominal runs only. A mismatch sample took 84 to 88 s and a nominal run 108 to 113 s on a loaded machine, of which the stage run is about 45 s.
- With the sampling noise run placed ahead of the gain runs, the gain point at 1.15 V found a false operating point at ss_cold (VO at 0.44 V), which the bench refused. The gain runs come first again, as in the first deck. That order alone did not hold: in the first fresh-clone CI run of this version (2026-12-24, 8 cores) the gain runs at ss_cold fell on the false point again, `model_agreement` and `model_inl_nominal` could not be read there, and so the model's planted fault was counted as not caught. The cause is that the operating point of each gain level starts from no guess for X, which sits within millivolts of VCM in every configuration of the deck. The deck now sets `.nodeset v(X)={vcm}`, and in the CI run of 14:10 every gain level at ss_cold found its true point (77.2 to 60.7 dB), `model_inl_nominal` read 0.399 LSB there and the fault was caught at all three nominal runs.
