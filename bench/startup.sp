startup: first code from a dead bias, released after and before a clock edge and after a supply ramp
.include bench/board.inc

* SUPPLY, CLOCK AND CONTROLS
* Three starts in one run, each from power-down with the bias lines clamped: EN released 20 ns
* after a rising edge (2.52 us) and held until the fourth code, EN released 20 ns before a rising
* edge (104.98 us), and VDDA dropped and ramped up again over 10 us with EN high and RSTN released
* 20 ns after a rising edge that follows the ramp (162.52 us).
vvdda vdda_board 0 pwl(0 {vdd} 142u {vdd} 143u 0 148u 0 158u {vdd})
vclk clk_src 0 pulse(0 {vdd} 0 5n 5n 1.245u 2.5u)
rclk clk_src CLK 1k
ven en_src 0 pwl(0 0 2.52u 0 2.525u {vdd} 100.5u {vdd} 100.505u 0 104.98u 0 104.985u {vdd})
ren en_src EN 1k
vrstn rstn_src 0 pwl(0 {vdd} 140.5u {vdd} 140.505u 0 162.52u 0 162.525u {vdd})
rrstn rstn_src RSTN 1k
vvin vin_src 0 {vcm+0.37*vref}
rvin vin_src vin_board 1k

.control
set num_threads=1
save v(en) v(rstn) v(ready) v(done) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 100n 199u
wrdata startup.txt v(en) v(rstn) v(ready) v(done) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
