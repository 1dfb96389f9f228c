# Chacyra

Chacyra is a 10-bit single-ended cyclic (algorithmic) ADC hard macro for a SKY130 microcontroller. One two-stage Miller op-amp and three equal 1 pF MIM capacitors resolve 1.5 bits in every half clock, so a 400 kHz clock gives a conversion in eight clocks (50 kS/s). The input spans VREFN to VREFP (0.4 to 1.4 V around a 0.9 V common level), and the analog blocks are budgeted at 36 uA from a 1.8 V supply. EN or RSTN low powers the macro down to leakage, and after a release the macro restarts from a dead bias and raises READY with its first valid code. The analog blocks are hand-written SPICE on the sky130A PDK, and the sequencer is synthesisable SystemVerilog.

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
| bias | `spice/bias.spice` | beta multiplier on res_high_po, start-up leg, mirror distribution |
| powerdown | `spice/powerdown.spice` | EN and RSTN gate, bias-line clamps |
| opamp | `spice/opamp.spice` | two-stage Miller op-amp, degenerated low-Vt NMOS pair, nulling resistor |
| scstage | `spice/scstage.spice` | C1, C2, C3 of four 250 fF units, transmission gates with local drivers |
| ladder | `spice/ladder.spice` | eight res_high_po units, taps at 3/8 and 5/8, power-down switches |
| comparator | `spice/comparator.spice` | StrongARM latch, SR output latch, decided flag (used twice) |
| phasegen | `spice/phasegen.spice` | non-overlapping and bottom-plate phases, strobe, decision-gated DAC select |
| top | `spice/chacyra.spice` | the analog top that joins the blocks |
| sequencer | `rtl/sequencer.sv` | release synchroniser, frame counter, signed-digit sum, CODE, DONE, READY |

## Results

RESULTS_TABLE

## Use

Set-up on a fresh machine of this kind (Debian with the PDK under `$PDK_ROOT`, ngspice, Icarus Verilog and `signoff` installed):

```
apt-get update && apt-get install -y make
python3 -m pip install pytest && make rtl
```

One conversion run at the typical corner, which prints the code of each of the eleven DC inputs:

```
signoff sim signoff/chacyra.toml adc_dc --corner tt --samples 0
```

The tests (the measurement code's pytest tests, then the whole sign-off run):

```
make test
```

## Tools

| Tool | Used for |
|---|---|
| ngspice 45 with XSPICE d_cosim (`ivlng.so`) | every bench |
| Icarus Verilog 13 | the sequencer under d_cosim |
| `signoff` | the project's sign-off, run by `make test` and CI |
| Python 3 with pytest | post-processing scripts and their tests |
| GNU make | builds |

`signoff` is the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the expected verdict is SIGNOFF OPEN, and CI fails on SIGNOFF FAIL.
