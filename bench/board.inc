.include spice/chacyra.spice
.include bench/sequencer_cosim.inc

* REFERENCE PINS
* 50 ohm sources with 100 nF of board decoupling, and an ammeter at each macro pin
vrefp_set refp_src 0 {vcm+vref}
rrefp refp_src refp_board 50
crefp refp_board 0 100n
vrefp_pin refp_board VREFP 0
vvcm_set vcm_src 0 {vcm}
rvcm vcm_src vcm_board 50
cvcm vcm_board 0 100n
vvcm_pin vcm_board VCM 0
vrefn_set refn_src 0 {vcm-vref}
rrefn refn_src refn_board 50
crefn refn_board 0 100n
vrefn_pin refn_board VREFN 0

* SUPPLY AND INPUT PIN AMMETERS
vvdda_pin vdda_board VDDA 0
vvin_pin vin_board VIN 0

* MACRO
xdut VIN VREFP VCM VREFN CLK EN RSTN SAMPLE FIRST CONV HI LO VDDA 0 chacyra
xsequencer CLK EN RSTN HI LO SAMPLE FIRST CONV DONE READY CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VDDA 0 sequencer_cosim
