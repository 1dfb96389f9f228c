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

* DECISION
* Ahead of the stage: a mismatch run draws for each device in netlist order, and the model's
* threshold run, which leaves the stage out, then draws the same ladder and comparators.
xladder VREFP VREFN VTH_HI VTH_LO PD PDB VDDA VSSA ladder
xcomp_hi VO VTH_HI STROBE HI HI_B VALID_HI VDDA VSSA comparator
xcomp_lo VO VTH_LO STROBE LO LO_B VALID_LO VDDA VSSA comparator

* RESIDUE STAGE
xcore VIN VREFP VCM VREFN X VO VO RST B1IN B1VO T2X T2CM B2IN B2VO B2P B2M B2N T3X T3CM B3VO B3P B3M B3N VBN VDDA VSSA core

* PHASES
xphasegen CLK SAMPLE FIRST CONV HI LO VALID_HI VALID_LO EN RSTN STROBE RST B1IN B1VO T2X T2CM B2IN B2VO B2P B2M B2N T3X T3CM B3VO B3P B3M B3N VDDA VSSA phasegen

.ends chacyra
