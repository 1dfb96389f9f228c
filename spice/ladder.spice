.subckt ladder VREFP VREFN VTH_HI VTH_LO PD PDB VDDA VSSA

* SERIES SWITCHES
XMT TOP PD VREFP VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ keeps both taps within 2 mV of their ideal levels
XMB BOTTOM PDB VREFN VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ keeps both taps within 2 mV of their ideal levels

* DIVIDER
XR8 TOP N7 VSSA sky130_fd_pr__res_high_po w=0.69 l=52 $ 25 kohm unit, 5 uA from 1 V
XR7 N7 N6 VSSA sky130_fd_pr__res_high_po w=0.69 l=52 $ 25 kohm unit
XR6 N6 VTH_HI VSSA sky130_fd_pr__res_high_po w=0.69 l=52 $ 25 kohm unit
XR5 VTH_HI N4 VSSA sky130_fd_pr__res_high_po w=0.69 l=52 $ 25 kohm unit
XR4 N4 VTH_LO VSSA sky130_fd_pr__res_high_po w=0.69 l=52 $ 25 kohm unit
XR3 VTH_LO N2 VSSA sky130_fd_pr__res_high_po w=0.69 l=52 $ 25 kohm unit
XR2 N2 N1 VSSA sky130_fd_pr__res_high_po w=0.69 l=52 $ 25 kohm unit
XR1 N1 BOTTOM VSSA sky130_fd_pr__res_high_po w=0.69 l=52 $ 25 kohm unit

* TAP DECOUPLING
XCH VTH_HI VSSA sky130_fd_pr__cap_mim_m3_1 w=44 l=44 $ 4 pF against 47 kohm, kickback decays by 1.2 us
XCL VTH_LO VSSA sky130_fd_pr__cap_mim_m3_1 w=44 l=44 $ 4 pF against 47 kohm, kickback decays by 1.2 us

* ESTIMATED WIRE LOADS
cwhi VTH_HI VSSA 20f $ to the comparators
cwlo VTH_LO VSSA 20f $ to the comparators
cwtop TOP VSSA 10f
cwbottom BOTTOM VSSA 10f
cwn1 N1 VSSA 5f
cwn2 N2 VSSA 5f
cwn4 N4 VSSA 5f
cwn6 N6 VSSA 5f
cwn7 N7 VSSA 5f
.ends
