.include opamp.spice
.include scstage.spice

* OUT and VO are joined one level up. Keeping them apart lets a bench break the loop between them.
.subckt core VIN VREFP VCM VREFN X OUT VO RST B1IN B1VO T2X T2CM B2IN B2VO B2P B2M B2N T3X T3CM B3VO B3P B3M B3N VBN VDDA VSSA
xopamp VCM X OUT VBN VDDA VSSA opamp
xstage VIN VREFP VCM VREFN X VO RST B1IN B1VO T2X T2CM B2IN B2VO B2P B2M B2N T3X T3CM B3VO B3P B3M B3N VDDA VSSA scstage
.ends core
