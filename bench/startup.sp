startup: first code from a dead bias, released after and before a clock edge and after a supply ramp
.include bench/board.inc
.param trel=2.52u ramp=0 tfirst=1n tfull=2.525u trst=1u

* SUPPLY, CLOCK AND CONTROLS
* ramp = 1 ramps VDDA and EN together over 10 us and holds RSTN low until trst.
vvdda vdda_board 0 pwl(0 {vdd*(1-ramp)} 1n {vdd*(1-ramp)} 10u {vdd})
vclk clk_src 0 pulse(0 {vdd} 0 5n 5n 1.245u 2.5u)
rclk clk_src CLK 1k
ven en_src 0 pwl(0 0 {tfirst} 0 {tfull} {vdd})
ren en_src EN 1k
vrstn rstn_src 0 pwl(0 {vdd*(1-ramp)} {trst} {vdd*(1-ramp)} {trst+5n} {vdd})
rrstn rstn_src RSTN 1k
vvin vin_src 0 {vcm+0.37*vref}
rvin vin_src vin_board 1k

.control
set num_threads=1
save v(en) v(rstn) v(ready) v(done) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

* released 20 ns after a rising edge
alterparam tfirst=2.52u
alterparam tfull=2.525u
reset
tran 50n 100u
wrdata startup_after.txt v(en) v(rstn) v(ready) v(done) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

* released 20 ns before a rising edge
alterparam tfirst=4.98u
alterparam tfull=4.985u
reset
tran 50n 100u
wrdata startup_before.txt v(en) v(rstn) v(ready) v(done) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

* supply ramp with EN high, RSTN released 20 ns after a rising edge
alterparam ramp=1
alterparam tfirst=1n
alterparam tfull=10u
alterparam trst=15.02u
reset
tran 50n 115u
wrdata startup_ramp.txt v(en) v(rstn) v(ready) v(done) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
