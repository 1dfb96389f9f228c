settle: residue 1.0 us after each phase edge against the same conversion at a tenth of the clock
.include bench/board.inc

* SUPPLY, CLOCK AND CONTROLS
* The first frame runs at 400 kHz and the second at 40 kHz. The fast source stops after 15 pulses
* and the slow one starts at 37.5 us, where the second frame starts, so the sum makes no short pulse.
vvdda vdda_board 0 {vdd}
vfast clk_src clk_slow pulse(0 {vdd} 0 5n 5n 1.245u 2.5u 15)
vslow clk_slow 0 pulse(0 {vdd} 37.5u 5n 5n 12.495u 25u)
rclk clk_src CLK 1k
ven en_src 0 pwl(0 0 2.52u 0 2.525u {vdd})
ren en_src EN 1k
vrstn rstn_src 0 {vdd}
rrstn rstn_src RSTN 1k

* INPUT
* The first residue lies 1 mV above the upper threshold, so that comparator decides at its slowest.
vvin vin_src 0 {vcm+vref/4+1m}
rvin vin_src vin_board 1k

.control
set num_threads=1
save v(clk) v(sample) v(xdut.vo)
tran 100n 215u
wrdata settle.txt v(clk) v(sample) v(xdut.vo)
.endc
.end
