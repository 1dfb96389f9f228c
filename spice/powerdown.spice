.subckt powerdown EN RSTN PD PDB VBN VBP VDDA VSSA

* ENABLE GATE
XMP1 ENB EN VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2 pull-up, high threshold for power-down leakage
XMP2 ENB RSTN VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND2 pull-up, high threshold for power-down leakage
XMN1 ENB EN N1 VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, twice the inverter width
XMN2 N1 RSTN VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series pair, twice the inverter width

* BUFFERS
XMP3 PDB ENB VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the ladder and clamp gates
XMN3 PDB ENB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the ladder and clamp gates
XMP4 PD PDB VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the ladder and clamp gates
XMN4 PD PDB VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the ladder and clamp gates

* BIAS LINE CLAMPS
XMN5 VBN PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ discharges 1 pF of mirror gates within 10 ns, long for low leakage
XMP5 VBP PDB VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, high threshold, low leakage into the core

* ESTIMATED WIRE LOADS
cwen EN VSSA 20f $ from the pin, shared with phasegen
cwrstn RSTN VSSA 20f $ from the pin, shared with phasegen
cwpd PD VSSA 20f $ crosses the macro to the bias and ladder
cwpdb PDB VSSA 20f $ crosses the macro to the bias and ladder
cwenb ENB VSSA 5f
.ends
