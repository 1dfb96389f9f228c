powerdown_blocks: power-down current of each analog block alone
.include spice/bias.spice
.include spice/powerdown.spice
.include spice/core.spice
.include spice/ladder.spice
.include spice/comparator.spice

* The blocks are joined as in the converter, but every block takes VDDA and its reference pins
* through its own ammeter. Every phase line and STROBE is held low, as phasegen holds them.

* SUPPLY AND CONTROLS
vvdda VDDA 0 {vdd}
ven en_src 0 0
ren en_src EN 1k
vrstn rstn_src 0 {vdd}
rrstn rstn_src RSTN 1k

* REFERENCES AND INPUT
vrefp_set refp_src 0 {vcm+vref}
rrefp refp_src VREFP 50
crefp VREFP 0 100n
vcm_set vcm_src 0 {vcm}
rvcm vcm_src VCM 50
cvcm VCM 0 100n
vrefn_set refn_src 0 {vcm-vref}
rrefn refn_src VREFN 50
crefn VREFN 0 100n
vin_set vin_src 0 {vcm+0.3*vref}
rvin vin_src VIN 1k

* BLOCK AMMETERS
vbias_dd VDDA VDD_BIAS 0
vpd_dd VDDA VDD_PD 0
vopamp_dd VDDA VDD_OPAMP 0
vstage_dd VDDA VDD_STAGE 0
vstage_refp VREFP REFP_STAGE 0
vstage_cm VCM CM_STAGE 0
vstage_refn VREFN REFN_STAGE 0
vstage_in VIN IN_STAGE 0
vladder_dd VDDA VDD_LADDER 0
vladder_refp VREFP REFP_LADDER 0
vladder_refn VREFN REFN_LADDER 0
vcomp_hi_dd VDDA VDD_COMP_HI 0
vcomp_lo_dd VDDA VDD_COMP_LO 0

* BLOCKS
xbias VBN VBP PD PDB VDD_BIAS 0 bias
xpowerdown EN RSTN PD PDB VBN VBP VDD_PD 0 powerdown
xopamp CM_STAGE X VO VBN VDD_OPAMP 0 opamp
xstage IN_STAGE REFP_STAGE CM_STAGE REFN_STAGE X VO 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 VDD_STAGE 0 scstage
xladder REFP_LADDER REFN_LADDER VTH_HI VTH_LO PD PDB VDD_LADDER 0 ladder
xcomp_hi VO VTH_HI 0 HI HI_B VALID_HI VDD_COMP_HI 0 comparator
xcomp_lo VO VTH_LO 0 LO LO_B VALID_LO VDD_COMP_LO 0 comparator

* Both SR latches come out of the operating point balanced half way, which the converter never
* leaves them, so they start from a held decision.
.ic v(HI)=0 v(HI_B)={vdd} v(LO)=0 v(LO_B)={vdd}

.control
set num_threads=1
save vbias_dd#branch vpd_dd#branch vopamp_dd#branch vstage_dd#branch vstage_refp#branch vstage_cm#branch
+ vstage_refn#branch vstage_in#branch vladder_dd#branch vladder_refp#branch vladder_refn#branch
+ vcomp_hi_dd#branch vcomp_lo_dd#branch v(VO) v(X)

* A failed operating point would silently start the transient from a wrong state, so every
* figure is an average over the second half of a transient.
tran 100n 20u
meas tran bias avg vbias_dd#branch from=10u to=20u
meas tran pd avg vpd_dd#branch from=10u to=20u
meas tran opamp avg vopamp_dd#branch from=10u to=20u
meas tran stage_dd avg vstage_dd#branch from=10u to=20u
meas tran stage_refp avg vstage_refp#branch from=10u to=20u
meas tran stage_cm avg vstage_cm#branch from=10u to=20u
meas tran stage_refn avg vstage_refn#branch from=10u to=20u
meas tran stage_in avg vstage_in#branch from=10u to=20u
meas tran ladder_dd avg vladder_dd#branch from=10u to=20u
meas tran ladder_refp avg vladder_refp#branch from=10u to=20u
meas tran ladder_refn avg vladder_refn#branch from=10u to=20u
meas tran comp_hi avg vcomp_hi_dd#branch from=10u to=20u
meas tran comp_lo avg vcomp_lo_dd#branch from=10u to=20u
meas tran vo_level avg v(VO) from=10u to=20u
meas tran x_level avg v(X) from=10u to=20u

* BLOCK SUMS
* Current that leaves a block at one pin never cancels a draw at another.
let stage_ref = max(stage_refp, 0) + max(stage_cm, 0) + max(stage_refn, 0) + max(stage_in, 0)
let stage = max(stage_dd, 0) + stage_ref
let ladder = max(ladder_dd, 0) + max(ladder_refp, 0) + max(ladder_refn, 0)
let total = max(bias, 0) + max(pd, 0) + max(opamp, 0) + stage + ladder + max(comp_hi, 0) + max(comp_lo, 0)

let bias_na = bias * 1e9
let powerdown_na = pd * 1e9
let opamp_na = opamp * 1e9
let stage_vdda_na = stage_dd * 1e9
let stage_reference_na = stage_ref * 1e9
let stage_na = stage * 1e9
let ladder_vdda_na = ladder_dd * 1e9
let ladder_na = ladder * 1e9
let comparator_hi_na = comp_hi * 1e9
let comparator_lo_na = comp_lo * 1e9
let blocks_na = total * 1e9
echo "bias_na = $&bias_na"
echo "powerdown_na = $&powerdown_na"
echo "opamp_na = $&opamp_na"
echo "stage_vdda_na = $&stage_vdda_na"
echo "stage_reference_na = $&stage_reference_na"
echo "stage_na = $&stage_na"
echo "ladder_vdda_na = $&ladder_vdda_na"
echo "ladder_na = $&ladder_na"
echo "comparator_hi_na = $&comparator_hi_na"
echo "comparator_lo_na = $&comparator_lo_na"
echo "blocks_na = $&blocks_na"
echo "vo_v = $&vo_level"
echo "x_v = $&x_level"
.endc
.end
