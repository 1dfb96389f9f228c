sequencer_leakage: the synthesized sequencer on kit cells in power-down
* bench/powerdown.py runs this deck beside bench/powerdown.sp, after the corner's header, with
* $ROOT and $PDK_ROOT written out. build/sequencer/sequencer_cells.spice comes from make cells.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/build/sequencer/sequencer_cells.spice

* POWER-DOWN
* EN low resets every flop and closes the clock gate, as in bench/powerdown.sp. The decisions
* stay low. The clock runs at 400 kHz into the clock gate, which stops it, and the supply current is
* averaged over two periods after the first. The operating point, with the clock still low, gives
* the static part alone.
vvddd VDDD 0 {vdd}
vclk CLK 0 pulse(0 {vdd} 1.25u 5n 5n 1.245u 2.5u)
ven EN 0 0
vrstn RSTN 0 {vdd}
vhi HI 0 0
vlo LO 0 0
xsequencer CLK EN RSTN HI LO SAMPLE FIRST CONV DONE READY CODE9 CODE8 CODE7 CODE6 CODE5 CODE4
+ CODE3 CODE2 CODE1 CODE0 VDDD 0 sequencer

.control
set num_threads=1
op
let tmp = -i(vvddd) * 1e9
echo "sequencer_static_na = $&tmp"
tran 5n 7.5u
meas tran clocked avg i(vvddd) from=2.5u to=7.5u
let tmp = -clocked * 1e9
echo "sequencer_leakage_na = $&tmp"
.endc
.end
