model thresholds: switching level of each comparator on its ladder tap, by bisection
.include @HEADER@
.include @NETLIST@

* SUPPLY AND REFERENCES
vdda VDDA 0 {vdd}
ven EN 0 {vdd}
vrstn RSTN 0 {vdd}
vrefp_set refp_src 0 {vcm+vref}
rrefp refp_src VREFP 50
crefp VREFP 0 100n
vvcm_set vcm_src 0 {vcm}
rvcm vcm_src VCM 50
cvcm VCM 0 100n
vrefn_set refn_src 0 {vcm-vref}
rrefn refn_src VREFN 50
crefn VREFN 0 100n

* BLOCKS
* In the order of the top level, where the stage comes after the comparators, so every device
* takes its mismatch draw from there. The stage is left out.
xbias VBN VBP PD PDB VDDA 0 bias
xpowerdown EN RSTN PD PDB VBN VBP VDDA 0 powerdown
xladder VREFP VREFN VTH_HI VTH_LO PD PDB VDDA 0 ladder
xcomp_hi VOH VTH_HI STROBE HI HI_B VALID_HI VDDA 0 comparator
xcomp_lo VOL VTH_LO STROBE LO LO_B VALID_LO VDDA 0 comparator

* RESIDUE STAND-INS
vvoh voh_src 0 {vcm+vref/4}
rvoh voh_src VOH 1k
xcvoh VOH 0 sky130_fd_pr__cap_mim_m3_1 w=29 l=29
vvol vol_src 0 {vcm-vref/4}
rvol vol_src VOL 1k
xcvol VOL 0 sky130_fd_pr__cap_mim_m3_1 w=29 l=29

* STROBE DRIVER
* The latch resets for 5 ns at the start of each 250 ns period. The first decision of a trial
* follows an operating point taken with the latch evaluating, so only the second is read, and
* the SR latch then holds a decision made at the same input, as it does at a converter edge.
vstb stb_src 0 pulse(0 {vdd} 0 0.5n 0.5n 5n 250n)
rstb stb_src STB_G 100
xstb_p STROBE STB_G VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstb_n STROBE STB_G 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.csparam half_vdd = {vdd/2}
.option trtol=1

.control
set num_threads=1
save v(HI) v(LO) v(VTH_HI) v(VTH_LO)

* TAPS
op
let tap = v(VTH_HI)
set tap_hi = "$&tap"
let tap = v(VTH_LO)
set tap_lo = "$&tap"
echo "tap_hi = $tap_hi"
echo "tap_lo = $tap_lo"
destroy all

* BRACKET
* Each comparator must decide low at the lower end and high at the upper one, 40 mV either side
* of its tap; the bench refuses a comparator that does not.
let bound = $tap_hi - 0.04
set low_hi = "$&bound"
let bound = $tap_hi + 0.04
set high_hi = "$&bound"
let bound = $tap_lo - 0.04
set low_lo = "$&bound"
let bound = $tap_lo + 0.04
set high_lo = "$&bound"
alter vvoh dc = $low_hi
alter vvol dc = $low_lo
tran 5n 490n
meas tran decided_hi find v(HI) at=485n
meas tran decided_lo find v(LO) at=485n
echo "bracket_low_hi = $&decided_hi"
echo "bracket_low_lo = $&decided_lo"
destroy all
alter vvoh dc = $high_hi
alter vvol dc = $high_lo
tran 5n 490n
meas tran decided_hi find v(HI) at=485n
meas tran decided_lo find v(LO) at=485n
echo "bracket_high_hi = $&decided_hi"
echo "bracket_high_lo = $&decided_lo"
destroy all

* BISECTION
* Twelve halvings of 80 mV leave 20 uV.
let step = 0
while step < 12
  let middle = ($low_hi + $high_hi) / 2
  set middle_hi = "$&middle"
  let middle = ($low_lo + $high_lo) / 2
  set middle_lo = "$&middle"
  alter vvoh dc = $middle_hi
  alter vvol dc = $middle_lo
  tran 5n 490n
  meas tran decided_hi find v(HI) at=485n
  meas tran decided_lo find v(LO) at=485n
  if decided_hi > half_vdd
    set high_hi = $middle_hi
  else
    set low_hi = $middle_hi
  end
  if decided_lo > half_vdd
    set high_lo = $middle_lo
  else
    set low_lo = $middle_lo
  end
  destroy all
  let step = step + 1
end

let level = ($low_hi + $high_hi) / 2
echo "vth_hi = $&level"
let level = ($low_lo + $high_lo) / 2
echo "vth_lo = $&level"
.endc
.end
