Chacyra bias start-up: release from power-down and supply ramp

.include spice/bias.spice
.include spice/powerdown.spice
.include spice/opamp.spice

* The op-amp is closed as a follower, as in the sampling reset that follows a release. With both
* inputs on VCM and no feedback its output drifts for tens of microseconds, and so does its current.

* RELEASE FROM POWER-DOWN
VSA SA 0 {vdd}
VBA SA VDDBA 0
VPA SA VDDPA 0
VOA SA VDDOA 0
VENA ENSA 0 pwl(0 0 2u 0 2.01u {vdd})
RENA ENSA ENA 1k
RRSA SA RSTNA 1k
xpda ENA RSTNA PDA PDBA VBNA VBPA VDDPA 0 powerdown
xba VBNA VBPA PDA PDBA VDDBA 0 bias
VCMA CMSA 0 {vcm}
RCMA CMSA CMA 50
CCMA CMA 0 100n
xopa CMA OUTA OUTA VBNA VDDOA 0 opamp
xcla OUTA 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* SUPPLY RAMP WITH EN HIGH
VSB SB 0 pwl(0 0 10u {vdd})
VBB SB VDDBB 0
VPB SB VDDPB 0
VOB SB VDDOB 0
RENB SB ENB 1k
RRSB SB RSTNB 1k
xpdb ENB RSTNB PDB PDBB VBNB VBPB VDDPB 0 powerdown
xbb VBNB VBPB PDB PDBB VDDBB 0 bias
VCMB CMSB 0 {vcm}
RCMB CMSB CMB 50
CCMB CMB 0 100n
xopb CMB OUTB OUTB VBNB VDDOB 0 opamp
xclb OUTB 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* Trapezoidal ringing left a constant false current in the supply sources until the next
* breakpoint, so the run uses Gear integration.
.option method=gear

.control
set num_threads=1
save i(VBA) i(VOA) i(VBB) i(VOB) @m.xba.xmn5.msky130_fd_pr__nfet_01v8[id] @m.xbb.xmn5.msky130_fd_pr__nfet_01v8[id]
tran 10n 40u 0 10n

* SETTLED CURRENTS
let last = length(time) - 1
let unita = @m.xba.xmn5.msky130_fd_pr__nfet_01v8[id]
let unitb = @m.xbb.xmn5.msky130_fd_pr__nfet_01v8[id]
let biasa = i(VBA)
let biasb = i(VBB)
let opampa = i(VOA)
let opampb = i(VOB)

* LAST TIME ANY BRANCH IS OUTSIDE 1 %
let outa = (abs(unita / unita[last] - 1) gt 0.01) + (abs(biasa / biasa[last] - 1) gt 0.01) + (abs(opampa / opampa[last] - 1) gt 0.01)
let outb = (abs(unitb / unitb[last] - 1) gt 0.01) + (abs(biasb / biasb[last] - 1) gt 0.01) + (abs(opampb / opampb[last] - 1) gt 0.01)
let settlea = vecmax(time * (outa gt 0)) - 2u
let settleb = vecmax(time * (outb gt 0)) - 10u
if settleb < 0
  let settleb = 0
end
* A reference that never started would look settled, so it fails here.
if unita[last] < 0.3u
  let settlea = 1
end
if unitb[last] < 0.3u
  let settleb = 1
end
let settle = settlea
if settleb > settlea
  let settle = settleb
end

let settle_us = settle * 1e6
let settle_release_us = settlea * 1e6
let settle_ramp_us = settleb * 1e6
let bias_current_ua = biasa[last] * 1e6
let unit_current_ua = unita[last] * 1e6
let opamp_current_ua = opampa[last] * 1e6
echo "settle_us = $&settle_us"
echo "settle_release_us = $&settle_release_us"
echo "settle_ramp_us = $&settle_ramp_us"
echo "bias_current_ua = $&bias_current_ua"
echo "unit_current_ua = $&unit_current_ua"
echo "opamp_current_ua = $&opamp_current_ua"
.endc
.end
