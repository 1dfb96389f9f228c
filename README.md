# Chacyra

Chacyra is a 10-bit single-ended cyclic (algorithmic) ADC hard macro for a SKY130 microcontroller. One two-stage Miller op-amp and three equal 1 pF MIM capacitors resolve 1.5 bits in every half clock, so a 400 kHz clock gives a conversion in eight clocks (50 kS/s). The input spans VREFN to VREFP (0.4 to 1.4 V around a 0.9 V common level), and the analog blocks are budgeted at 36 uA from a 1.8 V supply. EN low powers the macro down to leakage. RSTN low powers the analog blocks down, but the sequencer's clock gate follows EN alone, so a running CLK keeps switching its flops. After a release the macro restarts from a dead bias and raises READY with its first valid code. The analog blocks are hand-written SPICE subcircuits on the sky130A PDK. The op-amp and the switched-capacitor stage are drawn as one core cell by a klayout.db script, checked in Magic, KLayout and netgen, and every converter bench simulates its extracted netlist. The sequencer is synthesisable SystemVerilog.

## Block diagram

```
              VREFP  VCM  VREFN                         VREFP        VREFN
                |     |     |                             |  ladder   |
 VIN ---> scstage: C1 C2 C3 and switches ---- VO ---+--> comp_hi (VCM + VREF/4) --> HI
                |  X (summing node)   |             +--> comp_lo (VCM - VREF/4) --> LO
                +------ opamp --------+                          |
                          ^                                      v
   bias ------------------+---- powerdown <-- EN, RSTN   phasegen <-- CLK, SAMPLE, FIRST, CONV
                                                                 |
   sequencer (SystemVerilog) <-- CLK, EN, RSTN, HI, LO  -->  SAMPLE, FIRST, CONV, CODE[9:0], DONE, READY
```

| Block | File | Contents |
|---|---|---|
| bias | `spice/bias.spice` | beta multiplier on res_high_po, start-up leg armed from power-down until shortly after each release, mirror distribution |
| powerdown | `spice/powerdown.spice` | EN and RSTN gate, bias-line clamps |
| opamp | `spice/opamp.spice` | two-stage Miller op-amp, degenerated low-Vt NMOS pair, nulling resistor |
| scstage | `spice/scstage.spice` | C1, C2, C3 of four units each (C2 and C3 250 fF, C1 trimmed to 248 fF for the couplings of a transfer), one transmission-gate subcircuit with its driver, used sixteen times |
| core | `spice/core.spice`, `layout/core.py` | op-amp and stage joined, the one drawn cell, with grounded shields under the top-plate bars |
| ladder | `spice/ladder.spice` | eight res_high_po units, taps at 3/8 and 5/8, power-down switches |
| comparator | `spice/comparator.spice` | StrongARM latch, SR output latch, decided flag (used twice) |
| phasegen | `spice/phasegen.spice` | mode retiming flops, phase roles on long-channel delay lines, non-overlapping and bottom-plate phases, strobe, decision-gated DAC select (357 devices) |
| top | `spice/chacyra.spice` | the analog top that joins the blocks |
| sequencer | `rtl/sequencer.sv` | release synchroniser, frame counter, signed-digit sum, CODE, DONE, READY |
| model | `model/chacyra_model.sv` | real-number model of the residue recursion with the odd and even C1, C2, C3, Cp, A(VO), a stage offset for each DAC level and parity, both thresholds, and the noise sampled with the input and with each residue |
| sequencer flow | `flow/` | the stock OpenROAD flow for sky130hd at the slow and fast corners, `make flow` |
| sequencer on kit cells | `flow/sequencer_spice.py` | Yosys onto sky130_fd_sc_hd, written as SPICE for the power-down run, `make cells` |

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDDA, VSSA | supply | analog blocks, 1.62 to 1.98 V |
| VDDD, VSSD | supply | sequencer, same level as VDDA |
| VIN | input | 0.4 to 1.4 V, from at most 1 kohm |
| VREFP, VREFN, VCM | input | 1.4 V, 0.4 V and 0.9 V, low impedance |
| CLK | input | 400 kHz, 50 % duty |
| RSTN | input | system reset, low active, asynchronous. Hold RSTN or EN low until VDDA and VDDD are up, since the sequencer has no power-on reset |
| EN | input | converter enable, asynchronous, low for power-down |
| CODE[9:0] | output | last code, straight binary |
| DONE | output | one-clock pulse with each new code |
| READY | output | high from the first valid code after a release until EN or RSTN falls |

A conversion is a frame of 16 phases of 1.25 us. The input is sampled on C1 and C2 in P0 to P3 with the op-amp in unity-gain reset, C1 is flipped across the op-amp in P4, and P5 to P13 each double the residue and subtract the DAC level that the two comparators chose at the end of the phase before. The sequencer adds the ten signed digits and registers CODE on the rising edge that ends P15, 14 clocks (35 us) at most after a release.

## Results

The table is the spec/table.md that `signoff run signoff/chacyra.toml` wrote in the fresh-clone CI run of 2026-12-25 at 03:25 (`.ci/run` with an empty HOME on 8 cores). The op-amp and switched-capacitor stage are the extracted netlist of the drawn core in every transistor bench, so the gain, phase-margin and settling rows are extracted figures. The other blocks (bias, power-down, ladder, comparators, phase generator) stay schematic, with junction areas and estimated wire loads, which is why signoff marks those rows "met on the schematic". The model rows come from the real-number model, whose parameters come from block runs of the same corner and sample in the same run (the INL and DNL rows over 40 mismatch samples at tt, from the noise-free model's code transitions), and the sequencer rows from Icarus and the stock OpenROAD flow. The last three rows are the project's own: the residue error at the crossing of fast devices, 85 C and a 1.62 V supply (`doc/crossings.md`), the bias and op-amp currents after EN-low pulses of 5 to 50 ns, each against the same leg's current before its pulse, and the model's INL at each corner's nominal, the row on which the model's planted fault is judged.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Op-amp DC gain (extracted) | at least 72 | 74.114 | dB | ff_hot | 74.114 | 77.694 | met on the schematic |
| Loop phase margin while amplifying, with the stage and comparator loads | at least 60 | 68.92 | deg | ff_hot | 68.92 | 89.921 | met on the schematic |
| Residue error 1.0 us after each phase edge (extracted) | at most 0.5 | 0.2163 | LSB | ss_cold | 0.0579 | 0.2163 | met on the schematic |
| Endpoint-fit error, 11 DC inputs from 5 to 95 % of range, typical | at most 2 | 0.5998 | LSB | tt | 0.5998 | 0.5998 | met on the schematic |
| Endpoint-fit error, 11 DC inputs from 5 to 95 % of range | at most 2 | 0.5998 | LSB | tt | 0 | 0.5998 | met on the schematic |
| Endpoint-fit error with device mismatch, 5 fixed seeds | at most 2 | 1 | LSB | tt sample 1 | 0.5998 | 1 | met on the schematic |
| Analog supply current while converting | at most 60 | 32.515 | uA | tt | 32.515 | 32.515 | met on the schematic |
| Analog supply current in power-down, fast corner at 85 C | at most 1000 | 41.169 | nA | ff_hot | 41.169 | 41.169 | met on the schematic |
| Sequencer leakage in power-down, reported beside the analog current | no limit | 31.742 | nA | ff_hot | 31.742 | 31.742 | measured on the schematic (stretch) |
| Analog supply current in power-down, typical at 85 C | at most 100 | 10.48 | nA | tt temp=85 | 10.48 | 10.48 | met on the schematic (stretch) |
| Release to the first valid code, from zero bias, worst release phase | at most 40 | 34.981 | us | tt | 34.981 | 34.981 | met on the schematic |
| First code after release or power-up against the settled code | at most 1 | 1 | LSB | ff_hot | 0 | 1 | met on the schematic |
| Release, or the end of a supply ramp, to every bias branch within 1 % of its settled current | at most 5 | 1.7215 | us | ss_cold | 0.64415 | 1.7215 | met on the schematic |
| Worst INL over 40 capacitor-mismatch samples (model) | at most 1 | 0.4308 | LSB | tt sample 33 | 0.1964 | 0.4308 | met on the schematic |
| Worst DNL over 40 capacitor-mismatch samples (model) | at most 0.75 | 0.5516 | LSB | tt sample 33 | 0.2865 | 0.5516 | met on the schematic |
| SNDR, near-full-scale sine (model) | at least 58 | 57.739 | dB | ff_hot | 57.739 | 59.511 | missed on the schematic (stretch) |
| Model codes against transistor codes on the same DC inputs, at code transitions and centres across the range | at most 1 | 1 | LSB | tt | 1 | 1 | met on the schematic |
| Self-checking RTL bench around the model: failed checks | at most 0 | 0 |  | tt | 0 | 0 | met |
| Self-checking RTL bench around the model: checks made | at least 1000 | 74218 |  | tt | 74218 | 74218 | met |
| Outputs unknown after reset, in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack over the slow and fast corners, 5 % derate | at least 0 | 17.993 | ns | tt | 17.993 | 17.993 | met |
| Worst hold slack over the slow and fast corners, 5 % derate | at least 0 | 0.1558 | ns | tt | 0.1558 | 0.1558 | met |
| Routing, DRC and antenna violations after the stock flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Residue error 1.0 us after each phase edge at the fast corner with a 1.62 V supply | at most 0.5 | 0.1163 | LSB | ff_hot vdd=1.62 | 0.1163 | 0.1163 | met on the schematic |
| Bias and op-amp currents after EN-low pulses of 5, 10, 20 and 50 ns, against a clean release | at most 1 | 3.1877e-07 | % | ff_hot | 2.0663e-07 | 3.1877e-07 | met on the schematic |
| INL of the noise-free model at each corner's nominal, within the specification's 1 LSB | at most 1 | 0.394 | LSB | ss_cold | 0.2785 | 0.394 | met on the schematic |

The same run's `signoff run signoff/core.toml` found the drawn core clean in KLayout's and Magic's DRC, matched in netgen's LVS (13961 um2), and gave a DC gain of 77.46 dB at tt, 77.69 dB at ss_cold and 74.11 dB at ff_hot on the extracted core. signoff holds that row open because the gain bench takes its bias from the schematic bias block (see `signoff/pending`). The five planted faults were caught: the C2 unit drawn into C3 by the core's LVS, the ladder switches left on by the power-down row (5593 nA at ff_hot), the signed-digit weight one place off (104 failed checks) and the one-flop release synchroniser (117 failed checks) by the sequencer bench, and the upper comparator on the 7/8 tap by the model's INL at the three nominal runs (126.1 to 127.6 LSB).

`signoff run signoff/chacyra.toml` ended SIGNOFF PASS and `signoff run signoff/core.toml` SIGNOFF OPEN, on the gain row above. The stretch row of the model's SNDR reads 57.74 dB at ff_hot against 58 dB and stands in `signoff/pending`.

CI time, from `.ci/run`'s own "ci time" line (the build, the sequencer's flow, the tests and both sign-off runs) and the wall time of the whole script, apt included:

| Run | Cores | ci time | Whole `.ci/run` | Converter's benches | Planted faults |
|---|---|---|---|---|---|
| fresh clone, empty HOME, 2026-12-25 at 03:25 | 8 | 1954 s (32.6 min) | 1960 s (32.7 min) | 1619 s | 177 s |
| previous version, fresh clone, empty HOME, 2026-12-24 at 14:10 | 8 | 1346 s (22.4 min) | 1350 s (22.5 min) | 1100 s | 132 s |
| previous version, fresh clone, empty HOME, 2026-12-24 at 14:42, under `taskset -c 0,1` with `SIGNOFF_FLAGS="-j 2"` | 2 | 5213 s (86.9 min) | 5219 s (87.0 min) | 4838 s | 226 s |

The run of this version took 32.7 minutes on 8 cores, over the 30 minutes allowed. Its converter's benches took 177 CPU minutes against 122 in the 8-core run of the previous version, for the same 71 runs, of which the pulse legs of `bias` added 0.2 (6 to 7 s a run against 2 s). The rest is the machine: `adc_dc` at tt took 547 s in this run against 335 s, and after it, with two runs alone on the machine, the same bench took 468 s for this version and 483 s for the previous one (2026-12-25). `python3 scripts/run_times.py build/signoff/chacyra/spec` prints every run, and the tables of the earlier runs are in the design notes (CI on a two-core machine). No two-core run was made of this version. The previous version's 2-core run was within the 90 minutes that a two-core machine allows, but not within the 75 that leave room for the sensor range to come, and at this run's speed the benches alone would take about 89 minutes on two cores, so `ci_time` stays in `signoff/pending`.

The datasheet is `doc/datasheet.md`.

## Use

Set-up on a fresh machine of this kind (Debian with the PDK under `$PDK_ROOT`, ngspice, Icarus Verilog, Magic, netgen, KLayout's Python module and `signoff` installed). The second command builds the compiled sequencer, the sequencer on kit cells and the drawn core (`build/gds/core.gds`, never committed), which every bench needs:

```
apt-get update && apt-get install -y make
python3 -m pip install pytest && make all
```

One conversion run at the typical corner, eleven DC inputs through the whole converter on the extracted core, printing each input (`input_NN_v`) with its code (`code_NN`), the endpoint error and the supply current (6 to 8 minutes on one core; the run folder is `build/signoff/convert/spec/adc_dc/tt`):

```
make convert
```

The set-up and `make convert` were run as written in a fresh clone with an empty HOME on 2026-12-24: the conversion took 8 minutes and printed codes 52 to 973 for inputs of 0.450 to 1.351 V, an endpoint error of 0.5998 LSB and 32.516 uA.

The tests (the measurement code's pytest tests, the sequencer's flow, then the whole sign-off run of the core and of the converter):

```
make test
```

`SIGNOFF_FLAGS` passes options to both sign-off runs, for example `make test SIGNOFF_FLAGS="-j 2"` to hold them to two cores.

The bring-up benches of single blocks at tt, and each block's shortest bench at the crossings of the supply, temperature and passive ranges (outside CI, results in `doc/crossings.md`):

```
make blocks
make crossings
```

The run time of every bench run of the last sign-off run, from its run folders:

```
python3 scripts/run_times.py build/signoff/chacyra/spec
```

## Tools

| Tool | Used for |
|---|---|
| ngspice 45 with XSPICE d_cosim (`ivlng.so`) | every bench |
| Icarus Verilog 13 | the sequencer under d_cosim |
| `signoff` | the project's sign-off, run by `make test` and CI |
| Magic, netgen and KLayout | DRC, LVS and capacitance extraction of the drawn core, run by `signoff` |
| KLayout's Python module (`$PYTHON_EXE`) | `layout/core.py` and the layout picture |
| Python 3 with pytest | post-processing scripts and their tests |
| Yosys and OpenROAD with OpenROAD-flow-scripts (`$FLOW_HOME`) | the sequencer's stock flow, `make flow` |
| GNU make | builds |

No bench uses ngspice's device bypass, which moved a code at tt. The design notes record the tolerance check that keeps the default reltol.

`signoff` is the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the expected verdict is SIGNOFF OPEN, and CI fails on SIGNOFF FAIL.
