opamp_ac: op-amp open-loop gain and loop phase margin in the residue stage
.include spice/core.spice
.include spice/comparator.spice
.include spice/bias.spice

* SUPPLY AND REFERENCES
vdda VDDA 0 {vdd}
vssa VSSA 0 0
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

* SAMPLING RESET
* RST, B1IN, T2X, B2IN, T3CM and B3M closed, so VO is shorted to X with C1 and C2 on VIN.
xbias_r VBN_R VBP_R VSSA VDDA VDDA VSSA bias
vinj_r VO_R OUT_R dc 0 ac 0
iinj_r 0 OUT_R dc 0 ac 0
xcore_r VIN VREFP VCM VREFN X_R OUT_R VO_R
+ VDDA VDDA VSSA VDDA VSSA VDDA VSSA VSSA VSSA VSSA
+ VSSA VDDA VSSA VSSA VDDA VSSA VBN_R VDDA VSSA core
xcomp_hi_r VO_R VTH_HI VSSA HI_R HIB_R VALID_HI_R VDDA VSSA comparator
xcomp_lo_r VO_R VTH_LO VSSA LO_R LOB_R VALID_LO_R VDDA VSSA comparator

* AMPLIFYING
* B1VO, T2X, B2M, T3CM and B3VO closed. The inductor only sets the DC level of the floating
* summing node, and vshift moves VO away from X for the gain at the ends of the swing.
xbias_a VBN_A VBP_A VSSA VDDA VDDA VSSA bias
vinj_a VO_A OUT_A dc 0 ac 0
iinj_a 0 OUT_A dc 0 ac 0
xcore_a VIN VREFP VCM VREFN X_A OUT_A VO_A
+ VSSA VSSA VDDA VDDA VSSA VSSA VSSA VSSA VDDA VSSA
+ VSSA VDDA VDDA VSSA VSSA VSSA VBN_A VDDA VSSA core
xcomp_hi_a VO_A VTH_HI VSSA HI_A HIB_A VALID_HI_A VDDA VSSA comparator
xcomp_lo_a VO_A VTH_LO VSSA LO_A LOB_A VALID_LO_A VDDA VSSA comparator
lfb_a VO_A FB_A 1e9
vshift_a FB_A X_A dc 0 ac 0

.control
set num_threads=1
save v(OUT_R) v(VO_R) vinj_r#branch v(OUT_A) v(VO_A) vinj_a#branch v(X_A)

* LOOP GAIN, TIAN INJECTION
* The sweep starts above the resonance of the DC inductor with C1, where the amplifying loop has a notch.
alter vinj_r acmag=1
alter vinj_a acmag=1
ac dec 40 1k 1g
alter vinj_r acmag=0
alter vinj_a acmag=0
alter iinj_r acmag=1
alter iinj_a acmag=1
ac dec 40 1k 1g
let f = real(frequency)

* Each crossing is taken between the last point above 0 dB and the first below it, and only
* when every point before it is above 0 dB, so a second crossing leaves the figure unset.
let tv = -ac1.v(OUT_R)/ac1.v(VO_R)
let ib = -vinj_r#branch
let ti = (1-ib)/ib
let t = (tv*ti-1)/(tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let above = tdb gt 0
let k = mean(above)*length(above)
if (k gt 0) and (k lt length(above))
  if mean(above[0,k-1]) eq 1
    let w = tdb[k-1]/(tdb[k-1]-tdb[k])
    let pm_reset = 180+tph[k-1]+w*(tph[k]-tph[k-1])
    set pm_reset_deg = $&pm_reset
  end
end

let tv = -ac1.v(OUT_A)/ac1.v(VO_A)
let ib = -vinj_a#branch
let ti = (1-ib)/ib
let t = (tv*ti-1)/(tv+ti+2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let loop_db = tdb
let loop_phase = tph
wrdata loop_gain.txt loop_db loop_phase
let above = tdb gt 0
let k = mean(above)*length(above)
if (k gt 0) and (k lt length(above))
  if mean(above[0,k-1]) eq 1
    let w = tdb[k-1]/(tdb[k-1]-tdb[k])
    let pm_amp = 180+tph[k-1]+w*(tph[k]-tph[k-1])
    set pm_amp_deg = $&pm_amp
    let pm_worst = min(pm_reset, pm_amp)
    set pm_deg = $&pm_worst
  end
end

* UNITY-GAIN FREQUENCY
* From the voltage injection, since INP is held at VCM inside the core and only X moves.
* Above about 100 MHz the stage's capacitive feedthrough lifts the ratio again, so the first crossing is taken.
let gdb = db(ac1.v(OUT_A)/ac1.v(X_A))
let k = 0
let last = length(gdb) - 1
while (k lt last) and (gdb[k] gt 0)
  let k = k + 1
end
if (k gt 0) and (gdb[k] le 0)
  let w = gdb[k-1]/(gdb[k-1]-gdb[k])
  let gbw = exp(ln(f[k-1])+w*(ln(f[k])-ln(f[k-1])))/1e6
  set gbw_mhz = $&gbw
end

* DC GAIN
* Driven through the DC loop, so INP stays at VCM and X moves only by VO/A as in the converter.
* Driving INP instead would add the common-mode gain of the stage to the figure.
alter iinj_r acmag=0
alter iinj_a acmag=0
alter vshift_a acmag=1
ac dec 10 10m 20m
let gain = db(v(OUT_A)/v(X_A))[0]
set gain_mid_db = $&gain
alter vshift_a dc=-0.5
ac dec 10 10m 20m
let gain = db(v(OUT_A)/v(X_A))[0]
set gain_low_db = $&gain
alter vshift_a dc=0.5
ac dec 10 10m 20m
let gain = db(v(OUT_A)/v(X_A))[0]
set gain_high_db = $&gain

echo "dc_gain_db = $gain_mid_db"
echo "dc_gain_low_db = $gain_low_db"
echo "dc_gain_high_db = $gain_high_db"
echo "gbw_mhz = $gbw_mhz"
echo "phase_margin_reset_deg = $pm_reset_deg"
echo "phase_margin_amp_deg = $pm_amp_deg"
echo "phase_margin_deg = $pm_deg"
.endc
.end
