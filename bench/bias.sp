Chacyra bias start-up: release from power-down, supply ramp and short power-downs

.include spice/bias.spice
.include spice/powerdown.spice
.include spice/opamp.spice

* BIAS UNDER TEST
* The op-amp is closed as a follower, as in the sampling reset that follows a release. With both
* inputs on VCM and no feedback its output drifts for tens of microseconds, and so does its current.
.subckt bias_leg EN RSTN VDDB VDDP VDDO
xpd EN RSTN PD PDB VBN VBP VDDP 0 powerdown
xbias VBN VBP PD PDB VDDB 0 bias
vcm_set CMS 0 {vcm}
rcm CMS CM 50
ccm CM 0 100n
xop CM OUT OUT VBN VDDO 0 opamp
xload OUT 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31
.ends

VSA SA 0 {vdd}
RRSA SA RSTNA 1k

* RELEASE FROM POWER-DOWN
VBA SA VDDBA 0
VPA SA VDDPA 0
VOA SA VDDOA 0
VENA ENSA 0 pwl(0 0 2u 0 2.01u {vdd})
RENA ENSA ENA 1k
xa ENA RSTNA VDDBA VDDPA VDDOA bias_leg

* SUPPLY RAMP WITH EN HIGH
VSB SB 0 pwl(0 0 10u {vdd})
VBB SB VDDBB 0
VPB SB VDDPB 0
VOB SB VDDOB 0
RENB SB ENB 1k
RRSB SB RSTNB 1k
xb ENB RSTNB VDDBB VDDPB VDDOB bias_leg

* SHORT POWER-DOWNS
* Released at 2 us like the first leg, then EN low for 5, 10, 20 and 50 ns at half swing from
* 12 us, with 1 ns edges. A firmware write that clears and sets EN on consecutive cycles of a
* 50 MHz bus gives 20 ns.
VB5 SA VDDB5 0
VP5 SA VDDP5 0
VO5 SA VDDO5 0
VEN5 ENS5 0 pwl(0 0 2u 0 2.01u {vdd} 12u {vdd} 12.001u 0 12.005u 0 12.006u {vdd})
REN5 ENS5 EN5 1k
x5 EN5 RSTNA VDDB5 VDDP5 VDDO5 bias_leg

VB10 SA VDDB10 0
VP10 SA VDDP10 0
VO10 SA VDDO10 0
VEN10 ENS10 0 pwl(0 0 2u 0 2.01u {vdd} 12u {vdd} 12.001u 0 12.010u 0 12.011u {vdd})
REN10 ENS10 EN10 1k
x10 EN10 RSTNA VDDB10 VDDP10 VDDO10 bias_leg

VB20 SA VDDB20 0
VP20 SA VDDP20 0
VO20 SA VDDO20 0
VEN20 ENS20 0 pwl(0 0 2u 0 2.01u {vdd} 12u {vdd} 12.001u 0 12.020u 0 12.021u {vdd})
REN20 ENS20 EN20 1k
x20 EN20 RSTNA VDDB20 VDDP20 VDDO20 bias_leg

VB50 SA VDDB50 0
VP50 SA VDDP50 0
VO50 SA VDDO50 0
VEN50 ENS50 0 pwl(0 0 2u 0 2.01u {vdd} 12u {vdd} 12.001u 0 12.050u 0 12.051u {vdd})
REN50 ENS50 EN50 1k
x50 EN50 RSTNA VDDB50 VDDP50 VDDO50 bias_leg

* Trapezoidal ringing left a constant false current in the supply sources until the next
* breakpoint, so the run uses Gear integration.
.option method=gear

.control
set num_threads=1
save i(VBA) i(VOA) i(VBB) i(VOB) @m.xa.xbias.xmn5.msky130_fd_pr__nfet_01v8[id] @m.xb.xbias.xmn5.msky130_fd_pr__nfet_01v8[id]
save i(VB5) i(VO5) i(VB10) i(VO10) i(VB20) i(VO20) i(VB50) i(VO50)
save @m.x5.xbias.xmn5.msky130_fd_pr__nfet_01v8[id] @m.x10.xbias.xmn5.msky130_fd_pr__nfet_01v8[id]
save @m.x20.xbias.xmn5.msky130_fd_pr__nfet_01v8[id] @m.x50.xbias.xmn5.msky130_fd_pr__nfet_01v8[id]
tran 10n 40u 0 10n

* SETTLED CURRENTS
let last = length(time) - 1
let unita = @m.xa.xbias.xmn5.msky130_fd_pr__nfet_01v8[id]
let unitb = @m.xb.xbias.xmn5.msky130_fd_pr__nfet_01v8[id]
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

* SHORT POWER-DOWNS AGAINST THE CLEAN RELEASE
* Each branch of a pulse leg at the end of the run against the same branch just before the pulse,
* settled from its own clean release, and the time from the release of the pulse to every branch
* within 1 % of its end value. Mismatch gives each leg its own currents, so no leg is held to
* another.
let before = mean(time lt 11.9u) * length(time) - 1
let restart_error = 0
let restart_settle = 0
foreach width 5 10 20 50
  let unitp = @m.x{$width}.xbias.xmn5.msky130_fd_pr__nfet_01v8[id]
  let biasp = i(VB{$width})
  let opampp = i(VO{$width})
  let error = abs(unitp[last] / unitp[before] - 1)
  if abs(biasp[last] / biasp[before] - 1) > error
    let error = abs(biasp[last] / biasp[before] - 1)
  end
  if abs(opampp[last] / opampp[before] - 1) > error
    let error = abs(opampp[last] / opampp[before] - 1)
  end
  let error_pct = 100 * error
  let outp = (abs(unitp / unitp[last] - 1) gt 0.01) + (abs(biasp / biasp[last] - 1) gt 0.01) + (abs(opampp / opampp[last] - 1) gt 0.01)
  let settlep = vecmax(time * (outp gt 0)) - 12u - $width * 1n
  if settlep < 0
    let settlep = 0
  end
  if unitp[last] < 0.3u
    let settlep = 1
  end
  let settlep_us = settlep * 1e6
  echo "restart_error_{$width}ns_pct = $&error_pct"
  echo "restart_settle_{$width}ns_us = $&settlep_us"
  if error_pct > restart_error
    let restart_error = error_pct
  end
  if settlep > restart_settle
    let restart_settle = settlep
  end
end

if restart_settle > settle
  let settle = restart_settle
end

let settle_us = settle * 1e6
let settle_release_us = settlea * 1e6
let settle_ramp_us = settleb * 1e6
let restart_error_pct = restart_error
let restart_settle_us = restart_settle * 1e6
let bias_current_ua = biasa[last] * 1e6
let unit_current_ua = unita[last] * 1e6
let opamp_current_ua = opampa[last] * 1e6
echo "settle_us = $&settle_us"
echo "settle_release_us = $&settle_release_us"
echo "settle_ramp_us = $&settle_ramp_us"
echo "restart_error_pct = $&restart_error_pct"
echo "restart_settle_us = $&restart_settle_us"
echo "bias_current_ua = $&bias_current_ua"
echo "unit_current_ua = $&unit_current_ua"
echo "opamp_current_ua = $&opamp_current_ua"
.endc
.end
