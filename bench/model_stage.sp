model stage: three short conversions of the whole analog top, one for each first decision
.include @HEADER@
.include @NETLIST@
@TOP@
* SUPPLY, CLOCK AND CONTROLS
* The run starts from the operating point with the macro enabled and sampling, so the bias is
* settled from the start.
vvdda VDDA 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 0 5n 5n 1.245u 2.5u)
rclk clk_src CLK 1k
ven en_src 0 {vdd}
ren en_src EN 1k
vrstn rstn_src 0 {vdd}
rrstn rstn_src RSTN 1k

* MODES
* Each conversion samples for one clock, takes FIRST (P4, P5) and one CONV clock (P6, P7), and
* the modes are launched on the falling edge before each change, as the sequencer does. CONV
* goes straight back to SAMPLE, two mode bits at one edge, which the sequencer never does; the
* sampling clock that follows resets every plate, so only its start sees the change.
* P4 starts at 2.5, 10 and 17.5 us.
vsample sample_src 0 pwl(0 {vdd}
+ 1.2525u {vdd} 1.2535u 0 6.2525u 0 6.2535u {vdd}
+ 8.7525u {vdd} 8.7535u 0 13.7525u 0 13.7535u {vdd}
+ 16.2525u {vdd} 16.2535u 0 21.2525u 0 21.2535u {vdd})
rsample sample_src SAMPLE 1k
vfirst first_src 0 pwl(0 0
+ 1.2525u 0 1.2535u {vdd} 3.7525u {vdd} 3.7535u 0
+ 8.7525u 0 8.7535u {vdd} 11.2525u {vdd} 11.2535u 0
+ 16.2525u 0 16.2535u {vdd} 18.7525u {vdd} 18.7535u 0)
rfirst first_src FIRST 1k
vconv conv_src 0 pwl(0 0
+ 3.7525u 0 3.7535u {vdd} 6.2525u {vdd} 6.2535u 0
+ 11.2525u 0 11.2535u {vdd} 13.7525u {vdd} 13.7535u 0
+ 18.7525u 0 18.7535u {vdd} 21.2525u {vdd} 21.2535u 0)
rconv conv_src CONV 1k

* REFERENCES AND INPUT
* The bench plans the three inputs for the measured thresholds: their first decisions are +1,
* 0 and -1, P6 (even) and P7 (odd) apply every DAC level once between them, and every decision
* lies 0.03 VREF or more from both thresholds, with residues as small as the thresholds allow.
* VIN moves in P5, while it is off the capacitors.
vrefp_set refp_src 0 {vcm+vref}
rrefp refp_src VREFP 50
crefp VREFP 0 100n
vvcm_set vcm_src 0 {vcm}
rvcm vcm_src VCM 50
cvcm VCM 0 100n
vrefn_set refn_src 0 {vcm-vref}
rrefn refn_src VREFN 50
crefn VREFN 0 100n
vvin vin_src 0 pwl(0 @INPUT_0@
+ 4u @INPUT_0@ 4.1u @INPUT_1@
+ 11.5u @INPUT_1@ 11.6u @INPUT_2@)
rvin vin_src VIN 1k

xdut VIN VREFP VCM VREFN CLK EN RSTN SAMPLE FIRST CONV HI LO VDDA 0 chacyra

* Without a code model in the deck ngspice keeps its default trtol of 7, where steps of up to
* 50 ns passed over some 5 ns strobes and left a latch at its old decision. The converter
* benches run at the trtol of 1 that d_cosim sets, and so does this one.
* With the trapezoidal rule one mismatch sample flipped a held retiming flop in a single 0.9 ns
* step over the DAC drivers' switching; at reltol 1e-4, or with Gear, it held.
.option trtol=1 method=gear

.control
set num_threads=1
save v(xdut.vo) v(HI) v(LO) v(VIN) v(VCM) v(VREFP) v(VREFN)
tran 50n 22.51u
wrdata model_stage.txt v(xdut.vo) v(HI) v(LO) v(VIN) v(VCM) v(VREFP) v(VREFN)
.endc
.end
