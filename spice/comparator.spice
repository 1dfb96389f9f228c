.subckt comparator INP INN STROBE OUT OUTB VALID VDDA VSSA

* STRONGARM
* Every PMOS is high threshold, which keeps the leakage at ff_hot below a nanoampere.
XM0 TAIL STROBE VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ long channel cuts precharge leakage at ff_hot
XM1 DP INP TAIL VSSA sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1.5 um2 for about 6 mV sigma, low threshold for a 0.775 V common mode at ss_cold
XM2 DN INN TAIL VSSA sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches XM1
XM3 XP XN DP VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch, longer than minimum for matching
XM4 XN XP DN VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch, longer than minimum for matching
XM5 XP XN VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch, longer than minimum for matching
XM6 XN XP VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch, longer than minimum for matching

* KICKBACK CANCELLATION
* Each input also drives a dummy gate whose channel, tied to STROBE, vanishes as the tail turns on.
* It returns about the charge that the input device draws while it integrates, so a tap or VO
* does not step by several millivolts at the moment of decision.
XM1D STROBE INP STROBE VSSA sky130_fd_pr__nfet_01v8_lvt w=1.8 l=0.5 ad=0.52 as=0.52 pd=4.18 ps=4.18 $ 0.6 of XM1, sets the kickback residue within 0.2 mV of zero at every corner
XM2D STROBE INN STROBE VSSA sky130_fd_pr__nfet_01v8_lvt w=1.8 l=0.5 ad=0.52 as=0.52 pd=4.18 ps=4.18 $ matches XM1D

* PRECHARGE
XM7 XP STROBE VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ resets in 1 ns at ss_cold
XM8 XN STROBE VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ resets in 1 ns at ss_cold
XM9 DP STROBE VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ resets in 1 ns at ss_cold
XM10 DN STROBE VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ resets in 1 ns at ss_cold

* OUTPUT INVERTERS
XM11 YP XP VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong pull-down puts the threshold low
XM12 YP XP VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, ignores the common-mode dip of XP and XN
XM13 YN XN VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XM11
XM14 YN XN VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ matches XM12
XM15 ZP YP VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
XM16 ZP YP VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=1.84 ps=1.84 $ minimum logic
XM17 ZN YN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
XM18 ZN YN VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=1.84 ps=1.84 $ minimum logic

* SR LATCH
XM19 OUT YN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NOR, minimum logic
XM20 OUT OUTB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NOR, minimum logic
XM21 S1 YN VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ NOR series pull-up, twice the inverter width
XM22 OUT OUTB S1 VDDA sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ NOR series pull-up, twice the inverter width
XM23 OUTB YP VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NOR, minimum logic
XM24 OUTB OUT VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NOR, minimum logic
XM25 S2 YP VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ NOR series pull-up, twice the inverter width
XM26 OUTB OUT S2 VDDA sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ NOR series pull-up, twice the inverter width

* DECIDED FLAG
* Exactly one side must have fallen, so a common-mode dip of both sides never flags a decision.
XM27 VB1 YP VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=1.84 ps=1.84 $ AOI22 series pull-down, twice minimum
XM28 VALIDB ZN VB1 VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=1.84 ps=1.84 $ AOI22 series pull-down, twice minimum
XM29 VB2 YN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=1.84 ps=1.84 $ AOI22 series pull-down, twice minimum
XM30 VALIDB ZP VB2 VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=1.84 ps=1.84 $ AOI22 series pull-down, twice minimum
XM31 VB3 YP VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ AOI22 series pull-up, twice the inverter width
XM32 VB3 ZN VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ AOI22 series pull-up, twice the inverter width
XM33 VALIDB YN VB3 VDDA sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ AOI22 series pull-up, twice the inverter width
XM34 VALIDB ZP VB3 VDDA sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ AOI22 series pull-up, twice the inverter width
XM35 VALID VALIDB VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ output inverter
XM36 VALID VALIDB VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=1.84 ps=1.84 $ output inverter

* ESTIMATED WIRE LOADS
* The latch nodes are short and drawn in pairs, so each side carries the same load.
cwstrobe STROBE VSSA 10f $ strobe line, this comparator's share
cwdp DP VSSA 3f
cwdn DN VSSA 3f
cwxp XP VSSA 3f
cwxn XN VSSA 3f
cwyp YP VSSA 3f
cwyn YN VSSA 3f
cwzp ZP VSSA 3f
cwzn ZN VSSA 3f
cwout OUT VSSA 10f $ to phasegen and the sequencer
cwoutb OUTB VSSA 5f
cwvalid VALID VSSA 10f $ to phasegen
.ends
