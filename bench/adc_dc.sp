adc_dc: eleven DC inputs at ideal code centres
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
* Codes 51 143 236 328 420 512 604 696 788 881 973, each held through one sampling window.
* The steps fall inside a conversion, when VIN is off the capacitors.
vvin vin_src 0 pwl(
+ 0 {vcm-vref+51.5*vref/512}
+ 27.5u {vcm-vref+51.5*vref/512} 27.7u {vcm-vref+143.5*vref/512}
+ 47.5u {vcm-vref+143.5*vref/512} 47.7u {vcm-vref+236.5*vref/512}
+ 67.5u {vcm-vref+236.5*vref/512} 67.7u {vcm-vref+328.5*vref/512}
+ 87.5u {vcm-vref+328.5*vref/512} 87.7u {vcm-vref+420.5*vref/512}
+ 107.5u {vcm-vref+420.5*vref/512} 107.7u {vcm-vref+512.5*vref/512}
+ 127.5u {vcm-vref+512.5*vref/512} 127.7u {vcm-vref+604.5*vref/512}
+ 147.5u {vcm-vref+604.5*vref/512} 147.7u {vcm-vref+696.5*vref/512}
+ 167.5u {vcm-vref+696.5*vref/512} 167.7u {vcm-vref+788.5*vref/512}
+ 187.5u {vcm-vref+788.5*vref/512} 187.7u {vcm-vref+881.5*vref/512}
+ 207.5u {vcm-vref+881.5*vref/512} 207.7u {vcm-vref+973.5*vref/512} )
rvin vin_src vin_board 1k

.control
set num_threads=1
save v(sample) v(done) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(vin) i(vvdda_pin)
tran 50n 239.5u
wrdata adc_dc_supply.txt i(vvdda_pin)
linearize v(sample) v(done) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(vin)
wrdata adc_dc_digital.txt v(sample) v(done) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(vin)
.endc
.end
