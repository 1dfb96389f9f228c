.subckt opamp INP INN OUT VBN VDDA VSSA

* INPUT PAIR
XM1 N1 INN S1 VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low Vt for headroom at VCM at ss_cold, long for output resistance
XM2 N2 INP S2 VSSA sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XM1
* The pair is degenerated so that Gm sits near 1/RS. A 10 V/us slew with 5 MHz GBW needs Gm/ID
* near 6 /V, well below what the pair gives alone, and GBW then follows R*C over the corners.
XRS1 S1 TAIL VSSA sky130_fd_pr__res_high_po_0p35 l=26 $ about 24 kohm, 72 mV at tt, less degeneration for GBW at ss_cold
XRS2 S2 TAIL VSSA sky130_fd_pr__res_high_po_0p35 l=26 $ matches XRS1

* MIRROR LOAD
XM3 N1 N1 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=6.75 l=3 ad=1.96 as=1.96 pd=14.08 ps=14.08 $ short for the mirror pole, l = 5.3 put it near 7 MHz and cost 7 deg of reset margin at ff_hot
XM4 N2 N1 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=6.75 l=3 ad=1.96 as=1.96 pd=14.08 ps=14.08 $ matches XM3

* TAIL
XM5 TAIL VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=12 l=2 nf=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 6 uA, six unit fingers

* OUTPUT STAGE
XM6 OUT N2 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=30 l=2 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ its gate loads N2, which sets the output pole with the small Cc
* The sink is drawn as four fingers a device, which keeps the extracted core small. Its fingers
* are wide enough to lose the narrow-width effect that the 2 um unit diode still carries, so W is
* trimmed until the sink carries at tt what the 2 um fingers did. The wide fingers still track the
* diode less closely, with 12 % more current than the 2 um fingers at ss_cold and 8 % less at ff_hot.
XM7A OUT VBN M7A VSSA sky130_fd_pr__nfet_01v8 w=119.52 l=2 nf=4 ad=17.3304 as=25.9956 pd=120.68 ps=181.02 $ three stacked l = 2 units for output resistance, not 142 um because the wide fingers escape the diode's narrow-width effect, trimmed to 22.2 uA at tt
XM7B M7A VBN M7B VSSA sky130_fd_pr__nfet_01v8 w=119.52 l=2 nf=4 ad=17.3304 as=25.9956 pd=120.68 ps=181.02 $ stack unit, trimmed below 142 um like XM7A for the wide fingers
XM7C M7B VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=119.52 l=2 nf=4 ad=17.3304 as=25.9956 pd=120.68 ps=181.02 $ stack unit, trimmed below 142 um like XM7A for the wide fingers

* COMPENSATION
XCC N2 NZ sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ about 0.59 pF, GBW with the degeneration and slew with the tail and the sink
XRZ NZ OUT VSSA sky130_fd_pr__res_high_po_0p35 l=55 $ about 50 kohm, zero near the crossover offsets the load and reset switch poles
.ends
