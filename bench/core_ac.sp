core_ac: op-amp DC gain in the drawn core, amplifying configuration
.include spice/core.spice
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

* AMPLIFYING
* B1VO, T2X, B2M, T3CM and B3VO closed, OUT joined to VO here. The inductor only sets the DC
* level of the floating summing node, and vshift carries the AC drive of the loop.
xbias VBN VBP VSSA VDDA VDDA VSSA bias
xcore VIN VREFP VCM VREFN X OUT OUT
+ VSSA VSSA VDDA VDDA VSSA VSSA VSSA VSSA VDDA VSSA
+ VSSA VDDA VDDA VSSA VSSA VSSA VBN VDDA VSSA core
lfb OUT FB 1e9
vshift FB X dc 0 ac 1

.control
set num_threads=1
save v(OUT) v(X)

* DC GAIN
* INP sits at VCM inside the core, so only X moves, by OUT/A as in the converter.
ac dec 10 10m 20m
let gain = db(v(OUT)/v(X))[0]
set dc_gain_db = $&gain
echo "dc_gain_db = $dc_gain_db"
.endc
.end
