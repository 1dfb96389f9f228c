.include bias.spice
.include powerdown.spice
.include core.spice
.include ladder.spice
.include comparator.spice
.include phasegen.spice

.subckt chacyra VIN VREFP VCM VREFN CLK EN RSTN SAMPLE FIRST CONV HI LO VDDA VSSA

* BIAS AND POWER-DOWN
xbias VBN VBP PD PDB VDDA VSSA bias
xpowerdown EN RSTN PD PDB VBN VBP VDDA VSSA powerdown

* RESIDUE STAGE
xcore VIN VREFP VCM VREFN X VO VO RST B1IN B1VO T2X T2CM B2IN B2VO B2P B2M B2N T3X T3CM B3VO B3P B3M B3N VBN VDDA VSSA core

* DECISION
xladder VREFP VREFN VTH_HI VTH_LO PD PDB VDDA VSSA ladder
xcomp_hi VO VTH_HI STROBE HI HI_B VALID_HI VDDA VSSA comparator
xcomp_lo VO VTH_LO STROBE LO LO_B VALID_LO VDDA VSSA comparator

* PHASES
xphasegen CLK SAMPLE FIRST CONV HI LO VALID_HI VALID_LO EN RSTN STROBE RST B1IN B1VO T2X T2CM B2IN B2VO B2P B2M B2N T3X T3CM B3VO B3P B3M B3N VDDA VSSA phasegen

.ends chacyra
