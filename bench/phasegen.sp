phasegen edge order and supply current, driven by the sequencer under d_cosim

* SUPPLIES AND REFERENCES
vpg vdd_pg 0 {vdd}
vstage vdd_stage 0 {vdd}
vhalf half 0 {vdd/2}
vcmsrc vcm_s 0 {vcm}
rcm vcm_s VCM 50
ccm VCM 0 100n
vrefpsrc vrefp_s 0 {vcm+vref}
rrefp vrefp_s VREFP 50
crefp VREFP 0 100n
vrefnsrc vrefn_s 0 {vcm-vref}
rrefn vrefn_s VREFN 50
crefn VREFN 0 100n
vinsrc vin_s 0 {vcm+0.1}
rin vin_s VIN 1k

* CLOCK, ENABLE AND RESET
vclk clk_s 0 pulse(0 {vdd} 0.5u 5n 5n 1.245u 2.5u)
rclk clk_s CLK 1k
ven en_s 0 pwl(0 {vdd} 36u {vdd} 36.005u 0)
ren en_s EN 1k
vrstn rstn_s 0 pwl(0 0 1u 0 1.005u {vdd})
rrstn rstn_s RSTN 1k

* COMPARATOR OUTPUTS
* Decisions 15 ns after every edge: VREFP after rising edges, VREFN after falling ones.
* The comparators are held in precharge while the converter is disabled.
vdec dec 0 pulse(0 {vdd} 0.5175u 0.3n 0.3n 1.2497u 2.5u)
bdec dec_s 0 v = v(dec) * (v(en_s) > {vdd/2} ? 1 : 0)
rhi dec_s HI 1k
rlo dec_s LO 1k
* VALID_HI decides at 20 ns, VALID_LO at 20 ns after rising edges, at 45 ns after falling
* edges, and not at all after the falling edge at 29.25 us (the ceiling).
vprech_r pr 0 pulse(0 {vdd} 0.5035u 0.3n 0.3n 19n 2.5u)
vprech_f pf 0 pulse(0 {vdd} 1.7535u 0.3n 0.3n 19n 2.5u)
vslow_f sf 0 pulse(0 {vdd} 1.7535u 0.3n 0.3n 44n 2.5u)
vnever nv 0 pwl(0 0 29.2535u 0 29.2538u {vdd} 29.55u {vdd} 29.5503u 0)
bvhi vhi_s 0 v = max(0, {vdd} - v(pr) - v(pf)) * (v(en_s) > {vdd/2} ? 1 : 0)
bvlo vlo_s 0 v = max(0, {vdd} - v(pr) - v(sf) - v(nv)) * (v(en_s) > {vdd/2} ? 1 : 0)
rvhi vhi_s VALID_HI 1k
rvlo vlo_s VALID_LO 1k

* SEQUENCER
.include $ROOT/bench/sequencer_cosim.inc
xseq CLK EN RSTN HI LO SAMPLE FIRST CONV DONE READY
+ CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 vdd_pg 0 sequencer_cosim

* DEVICE UNDER TEST
.include spice/phasegen.spice
xpg CLK SAMPLE FIRST CONV HI LO VALID_HI VALID_LO EN RSTN STROBE RST B1IN B1VO T2X T2CM B2IN
+ B2VO B2P B2M B2N T3X T3CM B3VO B3P B3M B3N vdd_pg 0 phasegen

* SECOND COPY WITH LATE MODE BITS
* The same mode bits 3 ns later, as a slow sequencer output would bring them. Every phase of
* this copy must follow the first copy's phases.
amode_in [%vd(SAMPLE 0) %vd(FIRST 0) %vd(CONV 0)] [sample_d first_d conv_d] mode_in
.model mode_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n)
asample_late sample_d sample_late mode_late
afirst_late first_d first_late mode_late
aconv_late conv_d conv_late mode_late
.model mode_late d_buffer (rise_delay=2.8n fall_delay=2.8n input_load=1f)
amode_out [sample_late first_late conv_late] [%vd(SAMPLE_L 0) %vd(FIRST_L 0) %vd(CONV_L 0)] mode_out
.model mode_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=0.3n t_fall=0.3n)
xpgl CLK SAMPLE_L FIRST_L CONV_L HI LO VALID_HI VALID_LO EN RSTN STROBE_L RST_L B1IN_L B1VO_L
+ T2X_L T2CM_L B2IN_L B2VO_L B2P_L B2M_L B2N_L T3X_L T3CM_L B3VO_L B3P_L B3M_L B3N_L vdd_pgl 0 phasegen
vpgl vdd_pgl 0 {vdd}

* LOADS
.include spice/scstage.spice
xstage VIN VREFP VCM VREFN X VO RST B1IN B1VO T2X T2CM B2IN B2VO B2P B2M B2N T3X T3CM B3VO
+ B3P B3M B3N vdd_stage 0 scstage
rx X VCM 100k
vvo vo_s 0 {vcm}
rvo vo_s VO 1k
cstrobe STROBE 0 10f $ estimated wire load
xstagel VIN VREFP VCM VREFN X_L VO_L RST_L B1IN_L B1VO_L T2X_L T2CM_L B2IN_L B2VO_L B2P_L B2M_L B2N_L
+ T3X_L T3CM_L B3VO_L B3P_L B3M_L B3N_L vdd_stage 0 scstage
rxl X_L VCM 100k
rvol vo_s VO_L 1k
cstrobel STROBE_L 0 10f $ estimated wire load

* Both comparators load STROBE. Their decisions are replaced by the sources above, which
* set exactly when each decision and VALID arrive.
.include spice/comparator.spice
vthhi thhi_s 0 {vcm+vref/4}
rthhi thhi_s VTH_HI 10k
cthhi VTH_HI 0 1p
vthlo thlo_s 0 {vcm-vref/4}
rthlo thlo_s VTH_LO 10k
cthlo VTH_LO 0 1p
xcomp_hi VO VTH_HI STROBE CMP_HI CMP_HI_B CMP_VALID_HI vdd_stage 0 comparator
xcomp_lo VO VTH_LO STROBE CMP_LO CMP_LO_B CMP_VALID_LO vdd_stage 0 comparator
xcomp_hil VO_L VTH_HI STROBE_L CMPL_HI CMPL_HI_B CMPL_VALID_HI vdd_stage 0 comparator
xcomp_lol VO_L VTH_LO STROBE_L CMPL_LO CMPL_LO_B CMPL_VALID_LO vdd_stage 0 comparator

.control
set num_threads=1
save CLK STROBE RST B1IN B1VO T2X T2CM B2IN B2VO B2P B2M B2N T3X T3CM B3VO B3P B3M B3N half vpg#branch
+ STROBE_L RST_L B1IN_L B1VO_L T2X_L T2CM_L B2IN_L B2VO_L B2P_L B2M_L B2N_L T3X_L T3CM_L B3VO_L B3P_L
+ B3M_L B3N_L
tran 5n 48u

* rising edge that starts clock 4, falling edge inside it, first edge, ceiling edge
meas tran er when v(CLK)=v(half) rise=1 td=25.4u
meas tran ef when v(CLK)=v(half) fall=1 td=26.6u
meas tran e1 when v(CLK)=v(half) rise=1 td=20.4u
meas tran ec when v(CLK)=v(half) fall=1 td=29.1u

meas tran r_t2x when v(T2X)=v(half) fall=1 td=25.4u
meas tran r_t3cm when v(T3CM)=v(half) fall=1 td=25.4u
meas tran r_stl when v(STROBE)=v(half) fall=1 td=25.4u
meas tran r_sth when v(STROBE)=v(half) rise=1 td=25.4u
meas tran r_b2n when v(B2N)=v(half) fall=1 td=25.4u
meas tran r_pk when v(B2M)=v(half) rise=1 td=25.4u
meas tran r_b3vo when v(B3VO)=v(half) fall=1 td=25.4u
meas tran r_t2cm when v(T2CM)=v(half) rise=1 td=25.4u
meas tran r_t3x when v(T3X)=v(half) rise=1 td=25.4u
meas tran r_pke when v(B2M)=v(half) fall=1 td=25.4u
meas tran r_b3p when v(B3P)=v(half) rise=1 td=25.4u
meas tran r_b2vo when v(B2VO)=v(half) rise=1 td=25.4u

meas tran f_t2cm when v(T2CM)=v(half) fall=1 td=26.6u
meas tran f_t3x when v(T3X)=v(half) fall=1 td=26.6u
meas tran f_stl when v(STROBE)=v(half) fall=1 td=26.6u
meas tran f_sth when v(STROBE)=v(half) rise=1 td=26.6u
meas tran f_b3p when v(B3P)=v(half) fall=1 td=26.6u
meas tran f_pk when v(B3M)=v(half) rise=1 td=26.6u
meas tran f_b2vo when v(B2VO)=v(half) fall=1 td=26.6u
meas tran f_t2x when v(T2X)=v(half) rise=1 td=26.6u
meas tran f_t3cm when v(T3CM)=v(half) rise=1 td=26.6u
meas tran f_pke when v(B3M)=v(half) fall=1 td=26.6u
meas tran f_b2n when v(B2N)=v(half) rise=1 td=26.6u
meas tran f_b3vo when v(B3VO)=v(half) rise=1 td=26.6u

meas tran s_rst when v(RST)=v(half) fall=1 td=20.4u
meas tran s_b1in when v(B1IN)=v(half) fall=1 td=20.4u
meas tran s_b2in when v(B2IN)=v(half) fall=1 td=20.4u
meas tran s_b3m when v(B3M)=v(half) fall=1 td=20.4u
meas tran s_b1vo when v(B1VO)=v(half) rise=1 td=20.4u

meas tran c_b2n when v(B2N)=v(half) rise=1 td=29.1u

meas tran i_conv avg vpg#branch from=23.0025u to=33.0025u
meas tran i_off avg vpg#branch from=38u to=48u
meas tran off_max max v(STROBE) from=38u to=48u

* delays in ns, each from its own edge
let r1 = (r_t2x - er)*1e9
let r2 = (r_t3cm - er)*1e9
let r3 = (r_stl - er)*1e9
let r4 = (r_sth - er)*1e9
let r5 = (r_b2n - er)*1e9
let r6 = (r_pk - er)*1e9
let r7 = (r_b3vo - er)*1e9
let r8 = (r_t2cm - er)*1e9
let r9 = (r_t3x - er)*1e9
let r10 = (r_pke - er)*1e9
let r11 = (r_b3p - er)*1e9
let r12 = (r_b2vo - er)*1e9
let f1 = (f_t2cm - ef)*1e9
let f2 = (f_t3x - ef)*1e9
let f3 = (f_stl - ef)*1e9
let f4 = (f_sth - ef)*1e9
let f5 = (f_b3p - ef)*1e9
let f6 = (f_pk - ef)*1e9
let f7 = (f_b2vo - ef)*1e9
let f8 = (f_t2x - ef)*1e9
let f9 = (f_t3cm - ef)*1e9
let f10 = (f_pke - ef)*1e9
let f11 = (f_b2n - ef)*1e9
let f12 = (f_b3vo - ef)*1e9
let s1 = (s_rst - e1)*1e9
let s2 = (s_b1in - e1)*1e9
let s3 = (s_b2in - e1)*1e9
let s4 = (s_b3m - e1)*1e9
let s5 = (s_b1vo - e1)*1e9
let c1 = (c_b2n - ec)*1e9

compose top_open values $&r1 $&r2 $&f1 $&f2 $&s1
compose dac_open values $&r5 $&f5
compose strobe_low values $&r3 $&f3
compose strobe_high values $&r4 $&f4
compose bottom_open values $&r7 $&f7 $&s2 $&s3 $&s4
compose park_start values $&r6 $&f6
compose top_close values $&r8 $&r9 $&f8 $&f9
compose park_end values $&r10 $&f10
compose vo_close values $&r12 $&f12

let top_open_max = vecmax(top_open)
let top_open_min = vecmin(top_open)
let strobe_low_max = vecmax(strobe_low)
let strobe_max = vecmax(strobe_high)
let strobe_min = vecmin(strobe_high)
let bottom_open_max = vecmax(bottom_open)
let bottom_open_min = vecmin(bottom_open)
let park_start_max = vecmax(park_start)
let park_start_min = vecmin(park_start)
let top_close_max = vecmax(top_close)
let top_close_min = vecmin(top_close)
let park_end_max = vecmax(park_end)
let vo_close_min = vecmin(vo_close)
let vo_close_max = vecmax(vo_close)
echo "top_open_ns = $&top_open_max"
echo "top_open_min_ns = $&top_open_min"
let dac_open_max = vecmax(dac_open)
let dac_open_min = vecmin(dac_open)
echo "dac_open_ns = $&dac_open_max"
echo "dac_open_min_ns = $&dac_open_min"
echo "strobe_low_ns = $&strobe_low_max"
echo "strobe_ns = $&strobe_max"
echo "strobe_min_ns = $&strobe_min"
echo "bottom_open_ns = $&bottom_open_max"
echo "bottom_open_min_ns = $&bottom_open_min"
echo "park_start_ns = $&park_start_max"
echo "top_close_ns = $&top_close_max"
echo "top_close_min_ns = $&top_close_min"
echo "bottom_close_ns = $&s5"
echo "park_end_ns = $&park_end_max"
echo "vo_close_ns = $&vo_close_min"
echo "vo_close_max_ns = $&vo_close_max"
echo "dac_close_ns = $&r11"
echo "dac_close_wait_ns = $&f11"
echo "dac_close_ceiling_ns = $&c1"

* transitions of every output from the middle of P0 to the end of P15, against the count
* that the roles give for this decision pattern (a glitch adds two)
let window = (time gt 16.1u) and (time lt 35.4u)
let last = length(time) - 1
let before = last - 1
let glitch_free = 1
let level = v(STROBE) gt v(half)
let toggles = mean(abs(level[1,$&last] - level[0,$&before]) * window[1,$&last]) * last
let glitch_free = glitch_free and (abs(toggles - 20) lt 0.5)
if abs(toggles - 20) gt 0.5
  echo "STROBE toggles $&toggles times"
end
let level = v(RST) gt v(half)
let toggles = mean(abs(level[1,$&last] - level[0,$&before]) * window[1,$&last]) * last
let glitch_free = glitch_free and (abs(toggles - 1) lt 0.5)
if abs(toggles - 1) gt 0.5
  echo "RST toggles $&toggles times"
end
let level = v(B1IN) gt v(half)
let toggles = mean(abs(level[1,$&last] - level[0,$&before]) * window[1,$&last]) * last
let glitch_free = glitch_free and (abs(toggles - 1) lt 0.5)
if abs(toggles - 1) gt 0.5
  echo "B1IN toggles $&toggles times"
end
let level = v(B1VO) gt v(half)
let toggles = mean(abs(level[1,$&last] - level[0,$&before]) * window[1,$&last]) * last
let glitch_free = glitch_free and (abs(toggles - 1) lt 0.5)
if abs(toggles - 1) gt 0.5
  echo "B1VO toggles $&toggles times"
end
let level = v(T2X) gt v(half)
let toggles = mean(abs(level[1,$&last] - level[0,$&before]) * window[1,$&last]) * last
let glitch_free = glitch_free and (abs(toggles - 9) lt 0.5)
if abs(toggles - 9) gt 0.5
  echo "T2X toggles $&toggles times"
end
let level = v(T2CM) gt v(half)
let toggles = mean(abs(level[1,$&last] - level[0,$&before]) * window[1,$&last]) * last
let glitch_free = glitch_free and (abs(toggles - 9) lt 0.5)
if abs(toggles - 9) gt 0.5
  echo "T2CM toggles $&toggles times"
end
let level = v(B2IN) gt v(half)
let toggles = mean(abs(level[1,$&last] - level[0,$&before]) * window[1,$&last]) * last
let glitch_free = glitch_free and (abs(toggles - 1) lt 0.5)
if abs(toggles - 1) gt 0.5
  echo "B2IN toggles $&toggles times"
end
let level = v(B2VO) gt v(half)
let toggles = mean(abs(level[1,$&last] - level[0,$&before]) * window[1,$&last]) * last
let glitch_free = glitch_free and (abs(toggles - 9) lt 0.5)
if abs(toggles - 9) gt 0.5
  echo "B2VO toggles $&toggles times"
end
let level = v(B2P) gt v(half)
let toggles = mean(abs(level[1,$&last] - level[0,$&before]) * window[1,$&last]) * last
let glitch_free = glitch_free and (abs(toggles - 0) lt 0.5)
if abs(toggles - 0) gt 0.5
  echo "B2P toggles $&toggles times"
end
let level = v(B2M) gt v(half)
let toggles = mean(abs(level[1,$&last] - level[0,$&before]) * window[1,$&last]) * last
let glitch_free = glitch_free and (abs(toggles - 10) lt 0.5)
if abs(toggles - 10) gt 0.5
  echo "B2M toggles $&toggles times"
end
let level = v(B2N) gt v(half)
let toggles = mean(abs(level[1,$&last] - level[0,$&before]) * window[1,$&last]) * last
let glitch_free = glitch_free and (abs(toggles - 10) lt 0.5)
if abs(toggles - 10) gt 0.5
  echo "B2N toggles $&toggles times"
end
let level = v(T3X) gt v(half)
let toggles = mean(abs(level[1,$&last] - level[0,$&before]) * window[1,$&last]) * last
let glitch_free = glitch_free and (abs(toggles - 8) lt 0.5)
if abs(toggles - 8) gt 0.5
  echo "T3X toggles $&toggles times"
end
let level = v(T3CM) gt v(half)
let toggles = mean(abs(level[1,$&last] - level[0,$&before]) * window[1,$&last]) * last
let glitch_free = glitch_free and (abs(toggles - 8) lt 0.5)
if abs(toggles - 8) gt 0.5
  echo "T3CM toggles $&toggles times"
end
let level = v(B3VO) gt v(half)
let toggles = mean(abs(level[1,$&last] - level[0,$&before]) * window[1,$&last]) * last
let glitch_free = glitch_free and (abs(toggles - 9) lt 0.5)
if abs(toggles - 9) gt 0.5
  echo "B3VO toggles $&toggles times"
end
let level = v(B3P) gt v(half)
let toggles = mean(abs(level[1,$&last] - level[0,$&before]) * window[1,$&last]) * last
let glitch_free = glitch_free and (abs(toggles - 8) lt 0.5)
if abs(toggles - 8) gt 0.5
  echo "B3P toggles $&toggles times"
end
let level = v(B3M) gt v(half)
let toggles = mean(abs(level[1,$&last] - level[0,$&before]) * window[1,$&last]) * last
let glitch_free = glitch_free and (abs(toggles - 9) lt 0.5)
if abs(toggles - 9) gt 0.5
  echo "B3M toggles $&toggles times"
end
let level = v(B3N) gt v(half)
let toggles = mean(abs(level[1,$&last] - level[0,$&before]) * window[1,$&last]) * last
let glitch_free = glitch_free and (abs(toggles - 0) lt 0.5)
if abs(toggles - 0) gt 0.5
  echo "B3N toggles $&toggles times"
end
echo "glitch_free = $&glitch_free"

* the copy with late mode bits, phase by phase against the first copy
let late_dev = 0
let dev = vecmax(abs(v(STROBE) - v(STROBE_L)) * window)
if dev gt late_dev
  let late_dev = dev
end
let dev = vecmax(abs(v(RST) - v(RST_L)) * window)
if dev gt late_dev
  let late_dev = dev
end
let dev = vecmax(abs(v(B1IN) - v(B1IN_L)) * window)
if dev gt late_dev
  let late_dev = dev
end
let dev = vecmax(abs(v(B1VO) - v(B1VO_L)) * window)
if dev gt late_dev
  let late_dev = dev
end
let dev = vecmax(abs(v(T2X) - v(T2X_L)) * window)
if dev gt late_dev
  let late_dev = dev
end
let dev = vecmax(abs(v(T2CM) - v(T2CM_L)) * window)
if dev gt late_dev
  let late_dev = dev
end
let dev = vecmax(abs(v(B2IN) - v(B2IN_L)) * window)
if dev gt late_dev
  let late_dev = dev
end
let dev = vecmax(abs(v(B2VO) - v(B2VO_L)) * window)
if dev gt late_dev
  let late_dev = dev
end
let dev = vecmax(abs(v(B2P) - v(B2P_L)) * window)
if dev gt late_dev
  let late_dev = dev
end
let dev = vecmax(abs(v(B2M) - v(B2M_L)) * window)
if dev gt late_dev
  let late_dev = dev
end
let dev = vecmax(abs(v(B2N) - v(B2N_L)) * window)
if dev gt late_dev
  let late_dev = dev
end
let dev = vecmax(abs(v(T3X) - v(T3X_L)) * window)
if dev gt late_dev
  let late_dev = dev
end
let dev = vecmax(abs(v(T3CM) - v(T3CM_L)) * window)
if dev gt late_dev
  let late_dev = dev
end
let dev = vecmax(abs(v(B3VO) - v(B3VO_L)) * window)
if dev gt late_dev
  let late_dev = dev
end
let dev = vecmax(abs(v(B3P) - v(B3P_L)) * window)
if dev gt late_dev
  let late_dev = dev
end
let dev = vecmax(abs(v(B3M) - v(B3M_L)) * window)
if dev gt late_dev
  let late_dev = dev
end
let dev = vecmax(abs(v(B3N) - v(B3N_L)) * window)
if dev gt late_dev
  let late_dev = dev
end
if late_dev gt v(half)[0]
  echo "a phase of the late copy differs by $&late_dev V"
end
let late_match = late_dev lt v(half)[0]
echo "late_mode_deviation_v = $&late_dev"

* order after every edge
let ok_strobe = (top_open_max lt strobe_min) and (strobe_max lt bottom_open_min) and (vecmax(dac_open) lt strobe_min)
let ok_strobe = ok_strobe and (r5 gt r1) and (f5 gt f2)
let ok_top = bottom_open_max lt top_close_min
let ok_bottom = (s1 lt s2) and (s2 lt s5) and (s4 lt s5)
let ok_park = (r5 lt r6) and (f5 lt f6) and (r10 lt r12) and (f10 lt f12)
let ok_dac = (r11 gt r9) and (f11 gt f8) and (f11 gt 45) and (c1 gt f11)
let order_ok = ok_strobe and ok_top and ok_bottom and ok_park and ok_dac and glitch_free and late_match
echo "order_ok = $&order_ok"
if order_ok eq 0
  echo "order checks $&ok_strobe $&ok_top $&ok_bottom $&ok_park $&ok_dac $&glitch_free $&late_match"
end

let i_conv_ua = -i_conv*1e6
let i_off_na = -i_off*1e9
echo "supply_current_ua = $&i_conv_ua"
echo "powerdown_current_na = $&i_off_na"
echo "powerdown_strobe_max_v = $&off_max"
.endc
.end
