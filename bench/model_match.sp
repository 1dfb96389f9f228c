model_match: nine DC inputs beside the code transitions where the model can miss
.include bench/board.inc

* SUPPLY, CLOCK AND CONTROLS
vvdda vdda_board 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 0 5n 5n 1.245u 2.5u)
rclk clk_src CLK 1k
ven en_src 0 pwl(0 0 2.52u 0 2.525u {vdd})
ren en_src EN 1k
vrstn rstn_src 0 {vdd}
rrstn rstn_src RSTN 1k

* INPUT
* Each level is in LSB (vref/512) above VREFN, where the lower edge of code k lies at k - 1/4.
* Each is held through one sampling window, and the steps fall inside a conversion.
*   8.25     centre of code 8
*   191.50   code 191, 1/4 LSB below the edge of 192 (d2 changes)
*   383.50   code 383, 1/4 LSB below the edge of 384 (d1 changes)
*   384.00   code 384, 1/4 LSB above the edge of 384
*   512.25   centre of code 512
*   639.50   code 639, 1/4 LSB below the edge of 640 (d1 changes)
*   640.00   code 640, 1/4 LSB above the edge of 640
*   832.00   code 832, 1/4 LSB above the edge of 832 (d2 changes)
*   1015.25  centre of code 1015
vvin vin_src 0 pwl(
+ 0 {vcm-vref+8.25*vref/512}
+ 27.5u {vcm-vref+8.25*vref/512} 27.7u {vcm-vref+191.5*vref/512}
+ 47.5u {vcm-vref+191.5*vref/512} 47.7u {vcm-vref+383.5*vref/512}
+ 67.5u {vcm-vref+383.5*vref/512} 67.7u {vcm-vref+384*vref/512}
+ 87.5u {vcm-vref+384*vref/512} 87.7u {vcm-vref+512.25*vref/512}
+ 107.5u {vcm-vref+512.25*vref/512} 107.7u {vcm-vref+639.5*vref/512}
+ 127.5u {vcm-vref+639.5*vref/512} 127.7u {vcm-vref+640*vref/512}
+ 147.5u {vcm-vref+640*vref/512} 147.7u {vcm-vref+832*vref/512}
+ 167.5u {vcm-vref+832*vref/512} 167.7u {vcm-vref+1015.25*vref/512} )
rvin vin_src vin_board 1k

.control
set num_threads=1
save v(sample) v(done) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(vin)
tran 50n 199.5u
linearize v(sample) v(done) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(vin)
wrdata model_match_digital.txt v(sample) v(done) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(vin)
.endc
.end
