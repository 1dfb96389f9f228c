# Crossings

The corners of the sign-off run put slow devices with cold, low supply and high R and C, and fast devices with hot, high supply and low R and C. The ranges of the specification also allow the crossings below, so we ran each block's shortest bench there once, outside CI, with `make crossings` (configuration `bench/crossings.toml`). Every figure is from the schematic blocks, with the drawn core simulated from its schematic too, since `bench/crossings.toml` gives it no layout.

| Crossing | Process | Supply | Temperature | R and C |
|---|---|---|---|---|
| ss_cold_high_supply | ss | 1.98 V | -40 C | high |
| ff_hot_low_supply | ff | 1.62 V | 85 C | low |
| ss_cold_low_rc | ss | 1.62 V | -40 C | low |
| ff_hot_high_rc | ff | 1.98 V | 85 C | high |

## Results

Runs of 2026-12-23 (`signoff sim bench/crossings.toml bias opamp_ac comparator --corner CROSSING --samples 0`).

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
- At 1.62 V and ff, the gain at VO = 1.4 V drops to 44.5 dB, because the output PMOS leaves saturation with 0.22 V of headroom. It is 59.5 dB at ss_cold_low_rc. The residue reaches 1.4 V only at the ends of the range, where the low gain adds an error to the largest residues. No converter bench has been run at this crossing, so whether it moves a code is not known yet, and the item stays in the pending list.

The phase generator and `settle` have not been run at the crossings yet. That stays in the pending list.
