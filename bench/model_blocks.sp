model blocks: capacitances, gain and noise of the stage
.include @HEADER@
* KLU breaks .noise, so this deck uses the default solver.
.option sparse
.include @NETLIST@

* SUPPLY AND REFERENCES
vdda VDDA 0 {vdd}
ven EN 0 {vdd}
vrstn RSTN 0 {vdd}
vrefp_set refp_src 0 {vcm+vref}
rrefp refp_src refp_board 50
crefp refp_board 0 100n
vrefp_ac VREFP refp_board 0
vvcm_set vcm_src 0 {vcm}
rvcm vcm_src VCM 50
cvcm VCM 0 100n
vrefn_set refn_src 0 {vcm-vref}
rrefn refn_src VREFN 50
crefn VREFN 0 100n
vvin vin_src 0 dc {vcm} ac 0
rvin vin_src VIN 1k

* PHASES
* Held by the control section, one configuration at a time.
vrst RST 0 0
vb1in B1IN 0 0
vb1vo B1VO 0 0
vt2x T2X 0 0
vt2cm T2CM 0 0
vb2in B2IN 0 0
vb2vo B2VO 0 0
vb2p B2P 0 0
vb2m B2M 0 0
vb2n B2N 0 0
vt3x T3X 0 0
vt3cm T3CM 0 0
vb3vo B3VO 0 0
vb3p B3P 0 0
vb3m B3M 0 0
vb3n B3N 0 0

* BLOCKS
* In the order of the top level, so that every device takes its mismatch draw from there.
xbias VBN VBP PD PDB VDDA 0 bias
xpowerdown EN RSTN PD PDB VBN VBP VDDA 0 powerdown
xladder VREFP VREFN VTH_HI VTH_LO PD PDB VDDA 0 ladder
xcomp_hi VO VTH_HI 0 HI HI_B VALID_HI VDDA 0 comparator
xcomp_lo VO VTH_LO 0 LO LO_B VALID_LO VDDA 0 comparator
xcore VIN VREFP VCM VREFN X OUT VO RST B1IN B1VO T2X T2CM B2IN B2VO B2P B2M B2N T3X T3CM B3VO B3P B3M B3N VBN VDDA 0 core

* LOOP
* The inductor closes the op-amp's DC loop from OUT to X and is open at the AC frequencies.
* For the capacitances X and VO are held at their own operating point by sources, so the
* current into X measures the coupling from VO, VREFP or X itself.
rlink OUT VO 1m
lfb OUT FB 1e9
vshift FB X dc 0 ac 0
rhold X XH 1e12
vxac XH 0 dc 0 ac 0
rvo vo_src VO 1e12
vvo vo_src 0 dc {vcm} ac 0

.csparam vdd_level = {vdd}
* X sits within millivolts of VCM in every configuration. Without a guess there, the operating
* points of the gain runs at ss_cold fell on VO near 0.44 V for some levels.
.nodeset v(X)={vcm}
.csparam vcm_level = {vcm}

.control
set num_threads=1
set phases = ( vrst vb1in vb1vo vt2x vt2cm vb2in vb2vo vb2p vb2m vb2n vt3x vt3cm vb3vo vb3p vb3m vb3n )
* C2 transfers on VREFP and C3 samples VO
set odd = ( vb1vo vt2x vb2p vt3cm vb3vo )
* C3 transfers on VREFP and C2 samples VO
set even = ( vb1vo vt3x vb3p vt2cm vb2vo )
* C3's bottom plate alone on VREFP
set bottom = ( vb1vo vt2x vb2m vt3cm vb3p )
set sampling = ( vrst vb1in vt2x vb2in vt3cm vb3m )

* OPERATING POINT OF A TRANSFER
foreach phase $phases
  alter $phase dc=0
end
foreach phase $odd
  alter $phase dc=$&vdd_level
end
op
let held = v(X)
set x_rest = "$&held"
let held = v(VO)
set vo_rest = "$&held"
alter vxac dc=$x_rest
alter vvo dc=$vo_rest
alter rvo 1m
alter rhold 1m

* CAPACITANCES AT X
* Each is the current into X at 1 kHz for a unit step on VO, VREFP or X itself.
alter vvo acmag=1
ac lin 1 1k 1k
let capacitance = imag(i(vxac)) / (2 * pi * 1k)
echo "c1_odd = $&capacitance"
alter vvo acmag=0
alter vrefp_ac acmag=1
ac lin 1 1k 1k
let capacitance = imag(i(vxac)) / (2 * pi * 1k)
echo "c2 = $&capacitance"
alter vrefp_ac acmag=0
alter vxac acmag=1
ac lin 1 1k 1k
let capacitance = -imag(i(vxac)) / (2 * pi * 1k)
echo "x_total_odd = $&capacitance"
alter vxac acmag=0

foreach phase $odd
  alter $phase dc=0
end
foreach phase $even
  alter $phase dc=$&vdd_level
end
alter vvo acmag=1
ac lin 1 1k 1k
let capacitance = imag(i(vxac)) / (2 * pi * 1k)
echo "c1_even = $&capacitance"
alter vvo acmag=0
alter vrefp_ac acmag=1
ac lin 1 1k 1k
let capacitance = imag(i(vxac)) / (2 * pi * 1k)
echo "c3 = $&capacitance"
alter vrefp_ac acmag=0
alter vxac acmag=1
ac lin 1 1k 1k
let capacitance = -imag(i(vxac)) / (2 * pi * 1k)
echo "x_total_even = $&capacitance"
alter vxac acmag=0

foreach phase $even
  alter $phase dc=0
end
foreach phase $bottom
  alter $phase dc=$&vdd_level
end
alter vrefp_ac acmag=1
ac lin 1 1k 1k
let capacitance = imag(i(vxac)) / (2 * pi * 1k)
echo "c_bottom = $&capacitance"
alter vrefp_ac acmag=0

foreach phase $bottom
  alter $phase dc=0
end
foreach phase $sampling
  alter $phase dc=$&vdd_level
end
alter vvin acmag=1
ac lin 1 1k 1k
let capacitance = imag(i(vxac)) / (2 * pi * 1k)
echo "c_sample = $&capacitance"
alter vvin acmag=0
alter rvo 1e12
alter rhold 1e12

* GAIN
* Open loop from X to OUT at five levels of VO, the loop closed at DC through the inductor.
foreach phase $sampling
  alter $phase dc=0
end
foreach phase $odd
  alter $phase dc=$&vdd_level
end
alter vshift acmag=1
set index = 1
foreach level 0.4 0.65 0.9 1.15 1.4
  let shift = $level - vcm_level
  alter vshift dc=$&shift
  op
  let found = v(VO)
  echo "level_$index = $&found"
  ac lin 1 10m 10m
  let found = db(v(OUT) / v(X))
  echo "gain_$index = $&found"
  let next = $index + 1
  set index = "$&next"
end

* NOISE ACROSS THE SAMPLING CAPACITOR
* C3 samples VO while C2 transfers.
alter vshift dc=0
noise v(@SAMPLING_BOTTOM@, @SAMPLING_TOP@) vshift dec 10 1k 1g
let total = onoise_total
echo "residue_noise = $&total"

* NOISE SAMPLED WITH THE INPUT
* Across C1 while it samples VIN with the amplifier in its reset.
foreach phase $odd
  alter $phase dc=0
end
foreach phase $sampling
  alter $phase dc=$&vdd_level
end
noise v(X, @INPUT_PLATE@) vvin dec 10 1k 1g
let total = onoise_total
echo "sample_noise = $&total"
.endc
.end
