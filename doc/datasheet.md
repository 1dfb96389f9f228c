# Chacyra datasheet

Chacyra is a 10-bit single-ended cyclic ADC hard macro for SKY130 microcontrollers. It converts at 50 kS/s from a 400 kHz clock, eight clocks per code, and draws about 32 uA from its 1.8 V analog supply while converting. EN low powers it down to leakage. RSTN low powers the analog blocks down, but the sequencer's clock gate follows EN alone, so a running CLK keeps switching its flops. After a release it restarts from a dead bias and raises READY with its first valid code, at most 14 clocks (35 us) later. There is no calibration or fuse trim, so every error below is untrimmed.

One two-stage Miller op-amp and three 1 pF MIM capacitors of four units each resolve 1.5 bits in every half clock. The C1 units are drawn with 0.8 % less capacitance than the C2 and C3 units, for the couplings that a transfer adds to C1. C2 and C3 trade places as sampling and transferring capacitors while C1 holds the residue, and two StrongARM comparators at VCM plus and minus VREF/4 choose the DAC level of each phase. A synthesisable SystemVerilog sequencer assembles the ten redundant signed digits into the code.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDDA, VSSA | supply | analog blocks |
| VDDD, VSSD | supply | sequencer, same level as VDDA |
| VIN | input | analog input, VREFN to VREFP |
| VREFP, VREFN, VCM | input | references, VCM + VREF, VCM - VREF and VCM |
| CLK | input | conversion clock, 50 % duty |
| RSTN | input | system reset, low active, asynchronous. Hold RSTN or EN low until VDDA and VDDD are up, since the sequencer has no power-on reset |
| EN | input | converter enable, asynchronous, low for power-down |
| CODE[9:0] | output | last code, straight binary |
| DONE | output | one-clock pulse with each new code |
| READY | output | high from the first valid code after a release until EN or RSTN falls |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDA, VDDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| CLK frequency | | 400 | | kHz |
| VCM | | 0.9 | | V |
| VREF (VREFP - VCM = VCM - VREFN) | | 0.5 | | V |
| VIN | VREFN | | VREFP | V |
| VIN source resistance | | | 1 | kohm |
| Reference source resistance, with 100 nF decoupling at each pin | | | 50 | ohm |

One LSB is 2 VREF / 1024, 0.977 mV at VREF = 0.5 V. The code of an input is floor((VIN - VREFN) / LSB + 1/4) for an ideal converter, so the lower edge of code c lies at VREFN + (c - 1/4) LSB.

## Timing

A conversion frame is 16 phases of 1.25 us, two per clock, and P0 starts on a rising edge of CLK. The sequencer launches each mode on the falling edge before it, and the phase generator retimes it on the rising edge.

```
CLK      _|~~~~|____|~~~~|____|~~~~|____|~~~~|____| ... |~~~~|____|~~~~|____|~~~~|
phase      P0   P1   P2   P3   P4   P5   P6   P7         P12  P13  P14  P15  P0
mode      |<----- SAMPLE ---->|<- FIRST ->|<-- CONV ...   ---->|<- idle -->|
          VIN on C1, C2, op-amp reset   d1   d2   d3 ...         d10        CODE, DONE
```

- P0 to P3: VIN is sampled on C1 and C2 with the op-amp in unity-gain reset.
- P4: C1 is flipped across the op-amp and holds VIN - VCM, and d1 is decided at its end.
- P5 to P13: each phase doubles the residue and subtracts the DAC level of the decision before it. The decision of each phase is taken at the edge that ends it.
- P14, P15: idle. CODE is registered and DONE pulses on the rising edge that ends P15.

Within each phase the switches change in this order after the clock edge (figures at tt from the `phasegen` bench run of 2026-12-23 through `signoff sim bench/blocks.toml phasegen`): top plates open at 2.6 to 4.0 ns, the leaving DAC switch opens at 4.1 to 4.4 ns, the comparators strobe at 7.0 to 7.3 ns, bottom plates open at 10.2 to 11.9 ns, new top plates close at 15.0 to 16.0 ns, the new sampling capacitor's bottom plate closes to VO at 39.7 to 39.8 ns, and the transfer closes at 37.8 ns or once both comparators have decided, and at 69.6 ns at the latest.

A release and its first code:

```
EN/RSTN  ____|~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
bias     ____/~~~~~~~~~~ (settled within 2 us) ~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
CLK      two clocks of synchroniser, four of sampling reset, then frames
mode     SAMPLE .............................. | frame 1 (8 clocks) ...|
READY    ____________________________________________________________|~~~~~~~~~~~
                                             first code 32.5 to 35.0 us after the release
```

## Electrical characteristics

Every figure below comes from the fresh-clone CI run of 2026-12-25 at 03:25 (`.ci/run`, which ends in `signoff run signoff/chacyra.toml`; spec/values.csv and the run logs of each bench). The tt column is the typical value and the ss_cold and ff_hot columns are the extremes of process, supply and temperature: ss at 1.62 V and -40 C with high R and C, ff at 1.98 V and 85 C with low R and C. The op-amp and switched-capacitor stage are the extracted netlist of the drawn core in every transistor bench, and the bias, power-down, ladder, comparator and phase-generator blocks are schematics with junction areas and estimated wire loads. A figure without a limit was printed by the bench and is not judged.

| Parameter | Conditions | tt | ss_cold | ff_hot | Limit | Unit | From |
|---|---|---|---|---|---|---|---|
| Op-amp DC gain |  | 77.46 | 77.69 | 74.11 | at least 72 | dB | extracted core |
| Loop phase margin, lower of reset and amplifying |  | 77.79 | 89.92 | 68.92 | at least 60 | deg | extracted core |
| Residue error 1.0 us after each phase edge |  | 0.134 | 0.2163 | 0.0579 | at most 0.5 | LSB | extracted core |
| Residue error at ff_hot, 1.62 V | VDDA 1.62 V, steps near the thresholds only (full-scale residues fail at this corner) | | | 0.1163 | at most 0.5 | LSB | extracted core |
| Endpoint-fit error, 11 DC inputs |  | 0.60 | 0.60 | 0.00 | at most 2 | LSB | extracted core, schematic blocks |
| Endpoint-fit error with mismatch | worst of 5 seeds at tt | 1.00 | | | at most 2 | LSB | extracted core, schematic blocks |
| Analog supply current while converting |  | 32.52 | 25.04 | 42.31 | at most 60 at tt | uA | extracted core, schematic blocks |
| Analog power-down current |  | | | 41.17 | at most 1000 | nA | extracted core, schematic blocks |
| Analog power-down current, tt at 85 C | 85 C | 10.48 | | | at most 100 (stretch) | nA | extracted core, schematic blocks |
| Sequencer power-down current, clock running into the closed clock gate | EN low, tt at 85 C in the tt column | 6.76 | | 31.74 | reported | nA | synthesized sequencer on kit cells |
| Sequencer leakage with the clock held low | EN low, tt at 85 C in the tt column | 3.66 | | 24.30 | | nA | same |
| Release to first valid code |  | 34.98 | 34.98 | 34.98 | at most 40 | us | extracted core, schematic blocks |
| First code against the settled code |  | 0 | 0 | 1 | at most 1 | LSB | extracted core, schematic blocks |
| Bias settling after release, supply ramp or a short power-down | release, 10 us ramp, and EN low for 5 to 50 ns | 0.950 | 1.722 | 0.644 | at most 5 | us | schematic |
| Bias and op-amp currents after a short power-down, against the current before it | EN low for 5, 10, 20 and 50 ns | 0.000 | 0.000 | 0.000 | at most 1 | % | schematic |

The model takes its parameters at each corner and sample from block runs of the same CI run (the odd and even C1, C2 and C3 from the extracted core, the op-amp's gain at five output levels, the summing-node capacitance, a stage offset for each DAC level in P5 and in the odd and even transfers from a transistor run of three planned conversions of the whole analog top, both thresholds from the ladder and comparators, and two noise figures from `.noise`), and runs the real sequencer RTL in Icarus. The INL and DNL come from the noise-free model, by a search for each of the 1023 code transitions; the noisy ramp of 20 conversions a code is printed beside them and judged by no row.

| Parameter | Conditions | tt | ss_cold | ff_hot | Limit | Unit | From |
|---|---|---|---|---|---|---|---|
| INL, worst over 40 mismatch samples, noise-free | tt | 0.431 | | | at most 1 | LSB | model |
| INL, nominal, noise-free |  | 0.279 | 0.394 | 0.300 | at most 1 | LSB | model |
| DNL, worst over 40 mismatch samples, noise-free | tt | 0.552 | | | at most 0.75 | LSB | model |
| DNL, nominal, noise-free |  | 0.390 | 0.489 | 0.371 | | LSB | model |
| INL and DNL of the noisy ramp, 20 conversions a code, nominal |  | 0.548, 0.597 | 0.531, 0.497 | 0.497, 0.447 | | LSB | model |
| SNDR, near-full-scale sine, noise estimated from .noise |  | 58.57 | 59.51 | 57.74 | at least 58 (stretch) | dB | model |
| Noise sampled with the input, rms across C1 in the sampling configuration |  | 244 | 157 | 302 | | uV | `.noise` of the stage |
| Noise of each residue, rms across the capacitor that samples VO |  | 336 | 226 | 406 | | uV | `.noise` of the stage |
| Stage offset in P5 for d1 = +1, 0, -1 |  | -2.38, -2.23, -2.06 | -0.95, -0.77, -0.53 | -4.27, -4.14, -3.98 | | mV | stage run, extracted core |
| Stage offset in the odd transfers for d = +1, 0, -1 |  | 3.44, 2.98, 2.68 | 1.38, 0.82, 0.75 | 6.11, 5.42, 5.03 | | mV | same |
| Stage offset in the even transfers for d = +1, 0, -1 |  | 3.38, 2.92, 2.63 | 1.34, 0.74, 0.62 | 6.20, 5.51, 4.99 | | mV | same |
| C1 in the odd and even transfers, against C2 |  | 1012.1, 1013.4; 1014.2 | 1145.2, 1146.5; 1148.2 | 887.9, 889.2; 889.1 | | fF | extracted core |
| Model codes against transistor codes, 9 DC inputs at transitions and centres | worst difference | 1 | 1 | 1 | at most 1 | LSB | model and extracted core |
| Sequencer bench: failed checks, checks, unknown outputs after reset | | 0, 74218, 0 | | | 0, at least 1000, 0 | | RTL in Icarus |
| Worst setup slack, slow and fast corners, 5 % derate | | 17.99 | | | at least 0 | ns | stock OpenROAD flow, sky130hd |
| Worst hold slack, same (at ff_n40C_1v95) | | 0.156 | | | at least 0 | ns | same |
| Routing, DRC and antenna violations | | 0 | | | 0 | | same |

ngspice has no periodic noise analysis, so the model's two noise figures are estimates from `.noise` runs of the stage, integrated from 1 kHz to 1 GHz. The noise sampled with the input is added once a conversion. Of the noise of each residue, half is added to each new residue, since the model's residue noise is doubled by the next transfer while the charge sampled on that capacitor reaches the next residue once; so 168 uV at tt is the model's parameter, not a noise figure of the circuit.

## Curves

The curves are drawn by `scripts/datasheet_plots.py` from the run folders of the same CI run.

INL and DNL against code from the noise-free model at tt (nominal), from its code transitions through the real sequencer RTL. What is left of the steps near codes 384 and 640, at the first decision's thresholds, comes mostly from the 2.1 fF between the holding capacitor's bottom plate and X.

![INL and DNL of the model](datasheet_linearity.png)

Code error of the transistor conversions of `adc_dc` against the ideal code of each input, at the three corners.

![Code error](datasheet_code_error.png)

The slowest residue of `settle` at ss_cold, against its final value, with the 1.0 us reading time and the 0.5 LSB row marked.

![Settling at ss_cold](datasheet_settling.png)

A release from power-down to READY at tt (`startup`, the release 20 ns before a rising edge).

![Release](datasheet_release.png)

Loop gain of the op-amp in the amplifying configuration at tt, with the stage and comparator loads (`opamp_ac`).

![Loop gain](datasheet_loop_gain.png)

## Layout

The op-amp and the switched-capacitor stage are drawn as one cell (`layout/core.py`), 14751 um2, with the twelve capacitor units in a common-centroid array ringed by dummies, and a grounded met4 shield under each top-plate bar where it crosses the other capacitors' units. KLayout's and Magic's DRC are clean and netgen's LVS matches. The other blocks are schematic.

![Drawn core](core_layout.png)
