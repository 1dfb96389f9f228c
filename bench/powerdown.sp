powerdown: analog current in power-down with the clock running
.include bench/board.inc

* SUPPLY, CLOCK AND CONTROLS
* One conversion runs first, so every switch and latch enters power-down from a working state.
vvdda vdda_board 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 0 5n 5n 1.245u 2.5u)
rclk clk_src CLK 1k
ven en_src 0 pwl(0 0 2.52u 0 2.525u {vdd} 32.5u {vdd} 32.505u 0)
ren en_src EN 1k
vrstn rstn_src 0 {vdd}
rrstn rstn_src RSTN 1k
vvin vin_src 0 {vcm+0.3*vref}
rvin vin_src vin_board 1k

.control
set num_threads=1
save i(vvdda_pin) i(vrefp_pin) i(vvcm_pin) i(vrefn_pin) i(vvin_pin)
tran 50n 62.5u
wrdata powerdown.txt i(vvdda_pin) i(vrefp_pin) i(vvcm_pin) i(vrefn_pin) i(vvin_pin)
.endc
.end
