settle: residue 1.0 us after each phase edge against the end of the same phase, clocked at 100 kHz
.include bench/board.inc

* SUPPLY, CLOCK AND CONTROLS
* Phases of 5 us, about 50 time constants at ss_cold, so every phase ends fully settled.
vvdda vdda_board 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 0 5n 5n 4.995u 10u)
rclk clk_src CLK 1k
ven en_src 0 pwl(0 0 2.52u 0 2.525u {vdd})
ren en_src EN 1k
vrstn rstn_src 0 {vdd}
rrstn rstn_src RSTN 1k

* INPUT
* The first conversion starts 1 mV above the upper threshold and the second 1 mV below the lower
* one, so both the largest falling and the largest rising step occur. VIN changes at 110 us,
* while the first conversion holds VIN off the capacitors.
vvin vin_src 0 pwl(0 {vcm+vref/4+1m} 110u {vcm+vref/4+1m} 110.2u {vcm-vref/4-1m})
rvin vin_src vin_board 1k

.control
set num_threads=1
save v(clk) v(xdut.rst) v(xdut.vo)
tran 100n 222u
wrdata settle.txt v(clk) v(xdut.rst) v(xdut.vo)
.endc
.end
