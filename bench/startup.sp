startup: first code from a dead bias, released before and after a clock edge and after a supply ramp
.include bench/board.inc

* SUPPLY, CLOCK AND CONTROLS
* Three starts in one run, each from power-down with the bias lines clamped. EN is released 20 ns
* before a rising edge (4.98 us), the start with the least time to settle, and held until the fourth
* code. EN is then released 20 ns after a rising edge (105.02 us), the start with the longest time to
* READY, and held to its first code. Last, VDDA drops and ramps up again over 10 us with EN high, and
* RSTN is released 20 ns after a rising edge that follows the ramp (165.02 us).
vvdda vdda_board 0 pwl(0 {vdd} 144.5u {vdd} 145.5u 0 150.5u 0 160.5u {vdd})
vclk clk_src 0 pulse(0 {vdd} 0 5n 5n 1.245u 2.5u)
rclk clk_src CLK 1k
ven en_src 0 pwl(0 0 4.98u 0 4.985u {vdd} 100.5u {vdd} 100.505u 0 105.02u 0 105.025u {vdd})
ren en_src EN 1k
vrstn rstn_src 0 pwl(0 {vdd} 143u {vdd} 143.005u 0 165.02u 0 165.025u {vdd})
rrstn rstn_src RSTN 1k
vvin vin_src 0 {vcm+0.37*vref}
rvin vin_src vin_board 1k

.control
set num_threads=1
save v(clk) v(xdut.rst) v(xdut.vo) v(en) v(rstn) v(ready) v(done) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 100n 201.5u
wrdata startup.txt v(en) v(rstn) v(ready) v(done) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(clk) v(xdut.rst) v(xdut.vo)
.endc
.end
