opamp_slew: slew and settling of the residue stage while amplifying
.include spice/core.spice
.include spice/comparator.spice
.include spice/bias.spice

* SUPPLY AND REFERENCES
vdda VDDA 0 {vdd}
vcore VDDA VDD_CORE 0
vrefp REFP_SRC 0 {vcm+vref}
rrefp REFP_SRC VREFP 50
crefp VREFP 0 100n
vcm CM_SRC 0 {vcm}
rcm CM_SRC VCM 50
ccm VCM 0 100n
vrefn REFN_SRC 0 {vcm-vref}
rrefn REFN_SRC VREFN 50
crefn VREFN 0 100n
vin IN_SRC 0 {vcm}
rin IN_SRC VIN 1k
vth_hi TH_HI_SRC 0 {vcm+vref/4}
rth_hi TH_HI_SRC VTH_HI 10k
vth_lo TH_LO_SRC 0 {vcm-vref/4}
rth_lo TH_LO_SRC VTH_LO 10k
xbias VBN VBP VSSA VDDA VDDA 0 bias
vssa VSSA 0 0

* PHASES
* The stage is reset for 1 us with VIN at VCM and then amplifies with C1 in feedback and C3
* sampling VO. C2 then transfers every 4 us, with its bottom plate moved from VCM to VREFP (VO falls
* to 0.4 V), back to VCM, to VREFN (VO rises to 1.4 V) and back. Each move opens the old level 10 ns
* after its edge and closes the new one 30 ns after it, as the converter does. The steps lie far
* apart because VBN takes more than 1 us to recover from the kick of each step.
.param e = 0.5n
vrst RST 0 pwl(0 {vdd} 1.003u {vdd} {1.003u+e} 0)
vb1in B1IN 0 pwl(0 {vdd} 1.010u {vdd} {1.010u+e} 0)
vb2in B2IN 0 pwl(0 {vdd} 1.010u {vdd} {1.010u+e} 0)
vb3m B3M 0 pwl(0 {vdd} 1.010u {vdd} {1.010u+e} 0)
vb1vo B1VO 0 pwl(0 0 1.035u 0 {1.035u+e} {vdd})
vb3vo B3VO 0 pwl(0 0 1.035u 0 {1.035u+e} {vdd})
vt2x T2X 0 {vdd}
vt3cm T3CM 0 {vdd}
vb2m B2M 0 pwl(0 0 1.035u 0 {1.035u+e} {vdd} 3.010u {vdd} {3.010u+e} 0
+ 7.030u 0 {7.030u+e} {vdd} 11.010u {vdd} {11.010u+e} 0 15.030u 0 {15.030u+e} {vdd})
vb2p B2P 0 pwl(0 0 3.030u 0 {3.030u+e} {vdd} 7.010u {vdd} {7.010u+e} 0)
vb2n B2N 0 pwl(0 0 11.030u 0 {11.030u+e} {vdd} 15.010u {vdd} {15.010u+e} 0)

* STAGE AND LOAD
xcore VIN VREFP VCM VREFN X VO VO RST B1IN B1VO T2X 0 B2IN 0 B2P B2M B2N 0 T3CM B3VO 0 B3M 0
+ VBN VDD_CORE VSSA core
xcomp_hi VO VTH_HI 0 HI HIB VALID_HI VDDA VSSA comparator
xcomp_lo VO VTH_LO 0 LO LOB VALID_LO VDDA VSSA comparator

* At the default reltol the charge on the floating summing node drifted, and VO crept by 0.25 mV/us
* at ss_cold after the step to 1.4 V. At reltol 1e-4 it holds, and Gear integration gave the same
* settling times within 4 %.
.option reltol=1e-4

.control
set num_threads=1
save v(VO) vcore#branch
tran 1n 19u 0 2n

* STEPS
* Each step starts when the new DAC level closes. Its final value is the mean of the last 0.2 us
* before the next move, and it has settled at the last time VO is 0.49 mV (0.5 LSB) away from it.
* The slew is the steepest 50 mV between 10 and 90 % of the step, from crossings on a 5 mV
* grid, each interpolated between the samples either side of it.
compose start values 3.030u 7.030u 11.030u 15.030u
compose fall values 1 0 0 1
let slew_fall = 1e3
let slew_rise = 1e3
let settle = 0
let k = 0
while k < 4
  let begin = start[k]
  let stop = begin + 3.98u
  let tail = (time gt stop - 0.2u) * (time lt stop)
  let final = mean(v(VO) * tail) / mean(tail)
  let before = (time gt begin - 0.2u) * (time lt begin - 0.02u)
  let initial = mean(v(VO) * before) / mean(before)
  let inside = (time gt begin) * (time lt stop)
  let away = abs(v(VO) - final) gt 0.49m
  let settle_k = vecmax(time * inside * away) - begin
  if settle_k > settle
    let settle = settle_k
  end

  let swing = final - initial
  let direction = swing / abs(swing)
  let levels = floor(0.8 * abs(swing) / 5m) - 9
  let slew_k = 0
  let j = 0
  while j < levels
    let level_a = initial + direction * (0.1 * abs(swing) + j * 5m)
    let level_b = level_a + direction * 50m
    let after_a = inside * (direction * (v(VO) - level_a) gt 0)
    let index_a = floor(mean(time lt vecmin(time + 1 - after_a)) * length(time) + 0.5)
    let cross_a = time[index_a-1] + (level_a - v(VO)[index_a-1]) / (v(VO)[index_a] - v(VO)[index_a-1]) * (time[index_a] - time[index_a-1])
    let after_b = inside * (direction * (v(VO) - level_b) gt 0)
    let index_b = floor(mean(time lt vecmin(time + 1 - after_b)) * length(time) + 0.5)
    let cross_b = time[index_b-1] + (level_b - v(VO)[index_b-1]) / (v(VO)[index_b] - v(VO)[index_b-1]) * (time[index_b] - time[index_b-1])
    let rate = 50m / (cross_b - cross_a) / 1e6
    if rate > slew_k
      let slew_k = rate
    end
    let j = j + 1
  end
  if fall[k] eq 1
    if slew_k < slew_fall
      let slew_fall = slew_k
    end
  else
    if slew_k < slew_rise
      let slew_rise = slew_k
    end
  end
  echo "step $&k: from $&initial to $&final V, $&slew_k V/us, settled after $&settle_k s"
  let k = k + 1
end

* CURRENT WHILE HOLDING
let hold = (time gt 2.5u) * (time lt 3u)
let icore = mean(vcore#branch * hold) / mean(hold)

let settle_ns = settle * 1e9
let opamp_current_ua = icore * 1e6
echo "slew_rise_vus = $&slew_rise"
echo "slew_fall_vus = $&slew_fall"
echo "settle_ns = $&settle_ns"
echo "opamp_current_ua = $&opamp_current_ua"
.endc
.end
