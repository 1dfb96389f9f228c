settle: residue at 1.0 us after each phase edge against the same conversion at a tenth of the clock
.include bench/board.inc
.param tclk=2.5u

* SUPPLY, CLOCK AND CONTROLS
vvdda vdda_board 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 0 5n 5n {tclk/2-5n} {tclk})
rclk clk_src CLK 1k
ven en_src 0 pwl(0 0 {tclk+20n} 0 {tclk+25n} {vdd})
ren en_src EN 1k
vrstn rstn_src 0 {vdd}
rrstn rstn_src RSTN 1k

* INPUT
* The first residue lies 1 mV above the upper threshold, so the comparator decides at its slowest.
vvin vin_src 0 {vcm+vref/4+1m}
rvin vin_src vin_board 1k

.control
set num_threads=1
save v(clk) v(sample) v(xdut.vo)
tran 20n 37.5u
wrdata settle_fast.txt v(clk) v(sample) v(xdut.vo)
alterparam tclk=25u
reset
save v(clk) v(sample) v(xdut.vo)
tran 200n 375u
wrdata settle_slow.txt v(clk) v(sample) v(xdut.vo)
.endc
.end
