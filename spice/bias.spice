.subckt bias VBN VBP PD PDB VDDA VSSA

* BETA MULTIPLIER CORE
XMN1 NG NG VSSA VSSA sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit side of the K = 4 pair
XMN2A VBP NG NR VSSA sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ four units, K = 4
XMN2B VBP NG NR VSSA sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ four units, K = 4
XMN2C VBP NG NR VSSA sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ four units, K = 4
XMN2D VBP NG NR VSSA sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ four units, K = 4
XMP3 NG VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ long and narrow, strong inversion for mirror matching near 1.5 %
XMP4 VBP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ matches XMP3

* DEGENERATION RESISTOR
XR1 NR R1 VSSA sky130_fd_pr__res_high_po w=0.69 l=25.2 $ sets 1 uA with K = 4
XR2 R1 R2 VSSA sky130_fd_pr__res_high_po w=0.69 l=25.2 $ sets 1 uA with K = 4
XR3 R2 R3 VSSA sky130_fd_pr__res_high_po w=0.69 l=25.2 $ sets 1 uA with K = 4
XR4 R3 VSSA VSSA sky130_fd_pr__res_high_po w=0.69 l=25.2 $ sets 1 uA with K = 4

* UNIT OUTPUT
XMP5 VBN VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ copies the core current
XMN5 VBN VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit diode for l = 2 mirrors

* UNIT LINE BOOST
* The mirror gates on VBN are several picofarads, which 1 uA alone charges in about 4 us. A boost
* source charges the line until XMD, a copy of the unit diode, sinks more than the half-unit pull-up,
* which happens about 20 mV short of the settled level. It is disabled in power-down.
XMPG1 G1 VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ two XMP5 units in series, about 0.5 uA
XMPG2 G VBP G1 VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ two XMP5 units in series, about 0.5 uA
XMD G VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the unit diode, 1 uA at the settled level
XMGH G PDB VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ arms the boost in power-down
XCG VDDA G sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ arms it on a supply ramp
XMNP1 GB G VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NAND2, minimum
XMNP2 GB PDB VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NAND2, minimum
XMNN1 GB G NA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NAND2, long for leakage
XMNN2 NA PDB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NAND2, long for leakage
XMB VBN GB VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ boost of about 10 uA at tt

* START-UP
* The clamps collapse the core within a few nanoseconds of PD, while S takes tens of nanoseconds
* to arm. S is therefore armed through a window W that opens with PD and closes about 35 to 100 ns
* after the release, so a power-down of any length leaves the start-up armed when it ends.
XMWN W PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ opens the window within a nanosecond of PD
XMWP W PD VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, charges XCW slowly after the release
XCW W VSSA sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 72 fF, window of 100 ns at ss_cold with XMWP
XMH S W VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ arms S to 95 % of VDDA inside the window at ss_cold
XCS VDDA S sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ arms it on a supply ramp, 200 fF against about 10 fF at S
XMS S NG VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ standard threshold, disarms only once the core gate is near its own level
XMI VDDA S NI VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ follower from the supply into the core gate
XMJ NI PDB NG VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens the injection in power-down

* POWER-DOWN CLAMP
XMC NG PD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ grounds the core gate

* ESTIMATED WIRE LOADS
cwvbn VBN VSSA 30f $ crosses the macro to the op-amp
cwvbp VBP VSSA 10f $ to the power-down clamp
cwng NG VSSA 5f
cwnr NR VSSA 5f
cwg G VSSA 5f
cwgb GB VSSA 5f
cws S VSSA 5f
cww W VSSA 5f
.ends
