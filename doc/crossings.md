# Crossings

The corners of the sign-off run put slow devices with cold, low supply and high R and C, and fast devices with hot, high supply and low R and C. The ranges of the specification also allow the crossings below, so we ran each block's shortest bench there once, outside CI, with `make crossings` (configuration `bench/crossings.toml`). Every figure is from the schematic blocks, with the drawn core simulated from its schematic too, since `bench/crossings.toml` gives it no layout.

| Crossing | Process | Supply | Temperature | R and C |
|---|---|---|---|---|
| ss_cold_high_supply | ss | 1.98 V | -40 C | high |
| ff_hot_low_supply | ff | 1.62 V | 85 C | low |
| ss_cold_low_rc | ss | 1.62 V | -40 C | low |
| ff_hot_high_rc | ff | 1.98 V | 85 C | high |

## Results

Runs of 2026-12-23 (`signoff sim bench/crossings.toml bias opamp_ac comparator --corner CROSSING --samples 0`), before the hand-written phase generator and the standard-Vt VREFP switches.

| Figure | Limit or budget | ss_cold_high_supply | ff_hot_low_supply | ss_cold_low_rc | ff_hot_high_rc |
|---|---|---|---|---|---|
| bias settling (us) | row, at most 5 | 1.65 | 1.55 | 1.70 | 1.27 |
| op-amp current (uA) | budget 28 at tt | 22.0 | 35.2 | 27.7 | 27.5 |
| op-amp DC gain at VCM (dB) | row, at least 72 | 79.0 | 75.1 | 78.7 | 76.1 |
| gain at VO = 0.4 V (dB) | printed for the model | 78.3 | 74.8 | 78.2 | 74.8 |
| gain at VO = 1.4 V (dB) | printed for the model | 78.5 | 44.5 | 59.5 | 74.2 |
| GBW (MHz) | budget 3.5 | 3.36 | 4.07 | 6.27 | 2.79 |
| phase margin, reset (deg) | row, at least 60 | 86.7 | 72.3 | 78.5 | 80.6 |
| phase margin, amplifying (deg) | row, at least 60 | 100.1 | 90.9 | 99.2 | 97.2 |
| comparator delay (ns) | budget 20 at 1 mV | 1.88 | 1.64 | 2.52 | 1.30 |
| comparator decisions | all correct | correct | correct | correct | correct |

Every row holds at every crossing. Two budgets are missed:

- GBW falls to 2.79 MHz at ff_hot_high_rc and 3.36 MHz at ss_cold_high_supply, against the 3.5 MHz budget. High R lowers the bias current and high C loads the stage at both. The budget exists for settling, whose own row is measured at the sign-off corners only.
- At 1.62 V and ff, the gain at VO = 1.4 V drops to 44.5 dB, because the output PMOS leaves saturation with 0.22 V of headroom. It is 59.5 dB at ss_cold_low_rc. The residue reaches 1.4 V only at the ends of the range, where the low gain adds an error to the largest residues. The `adc_dc` run below covers inputs up to 95 % of the range.

The bias bench was run again at the four crossings on 2026-12-25, after the start-up was given its arming window (`signoff sim bench/crossings.toml bias --corner CROSSING --samples 0`). The bias restarted after every EN-low pulse of 5 to 50 ns, with each branch back within 1 % of its current before the pulse, and the worst settling of any release, ramp or pulse was 1.52, 1.02, 1.22 and 1.16 us at ss_cold_high_supply, ff_hot_low_supply, ss_cold_low_rc and ff_hot_high_rc.

## Phase generator, settling and conversion

Runs of 2026-12-23 on the hand-written phase generator (`signoff sim bench/crossings.toml phasegen settle --corner CROSSING --samples 0`), and one `adc_dc` run at ff_hot_low_supply. The edge times are the earliest and latest of each event over the edges that the `phasegen` bench measures, in ns after the clock edge. The plan's windows are set at tt, and every delay may double at ss_cold.

| Figure | Plan at tt | ss_cold_high_supply | ff_hot_low_supply | ss_cold_low_rc | ff_hot_high_rc |
|---|---|---|---|---|---|
| top plates open (ns) | 2 to 4 | 2.30 to 3.80 | 2.90 to 4.37 | 4.02 to 6.80 | 2.04 to 3.13 |
| strobe (ns) | 5 to 8 | 5.76 to 6.23 | 8.56 to 8.66 | 10.42 to 11.16 | 5.89 to 6.10 |
| bottom plates open (ns) | 8 to 12 | 8.47 to 10.10 | 12.15 to 14.24 | 14.88 to 17.52 | 8.39 to 9.99 |
| top plates close (ns) | 12 to 16 | 12.32 to 13.38 | 18.13 to 19.43 | 21.49 to 24.02 | 12.45 to 13.30 |
| VO bottom plates close (ns) | 30 to 40 | 31.66 to 31.89 | 48.80 to 48.98 | 53.33 to 57.59 | 32.78 to 34.41 |
| transfer floor (ns) | 30 | 30.39 | 46.37 | 55.82 | 30.76 |
| transfer ceiling (ns) | at most 150 | 55.44 | 85.02 | 93.76 | 59.06 |
| glitch-free, order held, late mode bits followed | yes | yes | yes | yes | yes |
| `settle` (LSB) | row, at most 0.5 | 0.200 | 0.152 | 0.117 | 0.203 |

The phase generator keeps its order and every window at the four crossings. At ff_hot_low_supply the first `settle` run read 11.9 LSB in P4, because the low-Vt PMOS of the VREFP switches leaked into C2's floating bottom plate (design notes, Switched-capacitor stage). Those switches now have a standard-Vt PMOS, and the case is kept as the row `residue_settling_low_supply` of `signoff/chacyra.toml` (ff_hot at 1.62 V), so CI runs it.

`adc_dc` at ff_hot_low_supply gave codes 52, 144, 238, 330, 422, 514, 606, 698, 790, 883 and 975 and an endpoint error of 0.80 LSB, so the 44.5 dB gain at VO = 1.4 V there moves no code beyond the row. Those inputs reach 95 % of the range at most, and inputs near the top of the range are not converted correctly at this crossing. That run was made before the sequencer's cosimulation delay was raised to 1 ns (design notes, Sequencer and benches), which changes no analog node.
