Chacyra comparators at 1 mV overdrive on the ladder taps

.include spice/ladder.spice
.include spice/comparator.spice
.include spice/powerdown.spice

* SUPPLY AND ENABLE
VDD VDD 0 {vdd}
VIH VDD VDDH 0
VIL VDD VDDL 0
REN VDD EN 1k
RRS VDD RSTN 1k
xpd EN RSTN PD PDB VBN VBP VDD 0 powerdown
RVBN VBN 0 1meg
RVBP VBP VDD 1meg

* REFERENCES
VRP RPS 0 {vcm + vref}
RRP RPS RPD 50
CRP RPD 0 100n
VRPI RPD VREFP 0
VRN RNS 0 {vcm - vref}
RRN RNS VREFN 50
CRN VREFN 0 100n
xladder VREFP VREFN VTH_HI VTH_LO PD PDB VDD 0 ladder

* STROBE DRIVER
* STROBE is low for 5 ns at every corner, which is the harder case at ss_cold.
VSTB SIN 0 pulse({vdd} 0 2u 0.5n 0.5n 1244.5n 1250n)
RSTB SIN SG 100
XDP STROBE SG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDN STROBE SG 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RESIDUE STAND-IN
* The levels are set from the operating point, 1 mV either side of each tap. Each comparator has its
* own copy of the source, so a decision sees its own kickback only. On the shared VO the comparator
* far from its threshold moves the other's by 1 to 3 mV, which the redundancy absorbs.
VVO VOS 0 pwl(0 0 2.65u 0 2.66u 0 3.9u 0 3.91u 0 5.15u 0 5.16u 0 6.4u 0 6.41u 0 7.65u 0 7.66u 0 8.9u 0 8.91u 0 10.15u 0 10.16u 0)
RVH VOS VOH 1k
XCVH VOH 0 sky130_fd_pr__cap_mim_m3_1 w=29 l=29
RVL VOS VOL 1k
XCVL VOL 0 sky130_fd_pr__cap_mim_m3_1 w=29 l=29

* COMPARATORS
xhi VOH VTH_HI STROBE HI HIB VALID_HI VDDH 0 comparator
xlo VOL VTH_LO STROBE LO LOB VALID_LO VDDL 0 comparator

* NEXT-STAGE GATES
XLP1 HIN HI VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=1.84 ps=1.84
XLN1 HIN HI 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLP2 HIBN HIB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=1.84 ps=1.84
XLN2 HIBN HIB 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLP3 VHN VALID_HI VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=1.84 ps=1.84
XLN3 VHN VALID_HI 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLP4 LON LO VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=1.84 ps=1.84
XLN4 LON LO 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLP5 LOBN LOB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=1.84 ps=1.84
XLN5 LOBN LOB 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLP6 VLN VALID_LO VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=1.84 ps=1.84
XLN6 VLN VALID_LO 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.option method=gear

.control
set num_threads=1
save v(VDD) v(STROBE) v(VTH_HI) v(VTH_LO) v(HI) v(LO) v(VALID_HI) v(VALID_LO) i(VIH) i(VIL) i(VRPI)

* TAPS AT REST
op
let vhi = v(VTH_HI)
let vlo = v(VTH_LO)
let hip = vhi + 1m
let him = vhi - 1m
let lop = vlo + 1m
let lom = vlo - 1m
alter @VVO[pwl] = [ 0 $&hip 2.65u $&hip 2.66u $&him 3.9u $&him 3.91u $&hip 5.15u $&hip 5.16u $&him 6.4u $&him 6.41u $&lop 7.65u $&lop 7.66u $&lom 8.9u $&lom 8.91u $&lop 10.15u $&lop 10.16u $&lom ]

* EIGHT STROBES, FOUR ON EACH TAP
tran 0.1n 12.2u 0 1n
let half = 0.5 * v(VDD)[0]
let rest_hi = mean(v(VTH_HI) * (time gt 1.8u) * (time lt 1.95u)) / mean((time gt 1.8u) * (time lt 1.95u))
let rest_lo = mean(v(VTH_LO) * (time gt 1.8u) * (time lt 1.95u)) / mean((time gt 1.8u) * (time lt 1.95u))
compose expect_hi values 1 0 1 0 0 0 0 0
compose expect_lo values 1 1 1 1 1 0 1 0
let delay = 0
let reset = 0
let kick = 0
let wrong = 0
let k = 0
while k < 8
  let start = 2u + k * 1.25u - 2n
  let after = time gt start
  let strobe_at = vecmin(time + 1 - after * (v(STROBE) gt half))
  let fall_at = vecmin(time + 1 - (time gt strobe_at) * (v(STROBE) lt half))
  if k < 4
    let valid = v(VALID_HI)
  else
    let valid = v(VALID_LO)
  end
  let valid_at = vecmin(time + 1 - (time gt strobe_at) * (valid gt half))
  let cleared_at = vecmin(time + 1 - (time gt fall_at) * (valid lt half))
  if valid_at - strobe_at > delay
    let delay = valid_at - strobe_at
  end
  if strobe_at > 12.2u
    let delay = 1
  end
  if cleared_at - fall_at > reset
    let reset = cleared_at - fall_at
  end
  let window = (time gt strobe_at + 1.2u) * (time lt strobe_at + 1.205u)
  let tap_hi = mean(v(VTH_HI) * window) / mean(window)
  let tap_lo = mean(v(VTH_LO) * window) / mean(window)
  let out_hi = mean(v(HI) * window) / mean(window) gt half
  let out_lo = mean(v(LO) * window) / mean(window) gt half
  let wrong = wrong + abs(out_hi - expect_hi[k]) + abs(out_lo - expect_lo[k])
  if abs(tap_hi - rest_hi) > kick
    let kick = abs(tap_hi - rest_hi)
  end
  if abs(tap_lo - rest_lo) > kick
    let kick = abs(tap_lo - rest_lo)
  end
  let k = k + 1
end

* AVERAGES OVER THE EIGHT STROBES
meas tran ihi_avg avg i(VIH) from=1.99u to=11.99u
meas tran ilo_avg avg i(VIL) from=1.99u to=11.99u
meas tran iref_avg avg i(VRPI) from=1.99u to=11.99u
let supply = ihi_avg
if ilo_avg > supply
  let supply = ilo_avg
end

let delay_ns = delay * 1e9
let reset_ns = reset * 1e9
let decision_ok = wrong eq 0
let supply_current_ua = supply * 1e6
let tap_kick_mv = kick * 1e3
let ladder_current_ua = iref_avg * 1e6
let vth_hi = op1.vhi
let vth_lo = op1.vlo
echo "delay_ns = $&delay_ns"
echo "reset_ns = $&reset_ns"
echo "decision_ok = $&decision_ok"
echo "supply_current_ua = $&supply_current_ua"
echo "tap_kick_mv = $&tap_kick_mv"
echo "ladder_current_ua = $&ladder_current_ua"
echo "vth_hi = $&vth_hi"
echo "vth_lo = $&vth_lo"
.endc
.end
