* CELLS
* PMOS bodies sit on VBP (VDDA) while their sources sit on the gated supply.
.subckt pg_inv A Y VDD VSS VBP wn=0.42 wp=0.84 l=0.15
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp Y A VDD VBP sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends pg_inv

* Two equal long-channel inverters. Each loads the other with its gate, so the delay goes
* with l squared and tracks the corners within about 1.7 times from ss_cold to ff_hot.
.subckt pg_pair A M Y VDD VSS VBP l=1
xn1 M A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l={l} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1 M A VDD VBP sky130_fd_pr__pfet_01v8 w=1 l={l} ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 Y M VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l={l} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 Y M VDD VBP sky130_fd_pr__pfet_01v8 w=1 l={l} ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pg_pair

.subckt pg_nand2 A B Y VDD VSS VBP
xn1 Y A s1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn2 s1 B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1 Y A VDD VBP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 Y B VDD VBP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends pg_nand2

.subckt pg_nor2 A B Y VDD VSS VBP wn=0.42 wp=1.26
xp1 s1 A VDD VBP sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xp2 Y B s1 VBP sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xn1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xn2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends pg_nor2

.subckt pg_nor3 A B C Y VDD VSS VBP
xp1 s1 A VDD VBP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xp2 s2 B s1 VBP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xp3 Y C s2 VBP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xn1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn3 Y C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends pg_nor3

* Y = not (A1 A2 + B1 B2)
.subckt pg_aoi22 A1 A2 B1 B2 Y VDD VSS VBP
xp1 s1 A1 VDD VBP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp2 s1 A2 VDD VBP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp3 Y B1 s1 VBP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp4 Y B2 s1 VBP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1 Y A1 s2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn2 s2 A2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn3 Y B1 s3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn4 s3 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends pg_aoi22

* Y = not (A1 A2 A3 + B1 B2)
.subckt pg_aoi32 A1 A2 A3 B1 B2 Y VDD VSS VBP
xp1 s1 A1 VDD VBP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp2 s1 A2 VDD VBP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp3 s1 A3 VDD VBP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp4 Y B1 s1 VBP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp5 Y B2 s1 VBP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1 Y A1 s2 VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xn2 s2 A2 s3 VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xn3 s3 A3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xn4 Y B1 s4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn5 s4 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends pg_aoi32

* Y = not (A1 A2 A3 + B1 B2 + C1 C2)
.subckt pg_aoi322 A1 A2 A3 B1 B2 C1 C2 Y VDD VSS VBP
xp1 s1 A1 VDD VBP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xp2 s1 A2 VDD VBP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xp3 s1 A3 VDD VBP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xp4 s2 B1 s1 VBP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xp5 s2 B2 s1 VBP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xp6 Y C1 s2 VBP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xp7 Y C2 s2 VBP sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xn1 Y A1 s3 VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xn2 s3 A2 s4 VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xn3 s4 A3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xn4 Y B1 s5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn5 s5 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn6 Y C1 s6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn7 s6 C2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends pg_aoi322

* Y = not (B F (V + C)), the transfer gate with its floor F and ceiling C
.subckt pg_dac B F V C Y VDD VSS VBP
xp1 Y B VDD VBP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 Y F VDD VBP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp3 s1 V VDD VBP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp4 Y C s1 VBP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn1 Y B s2 VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xn2 s2 F s3 VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xn3 s3 V VSS VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
xn4 s3 C VSS VSS sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84
.ends pg_dac

* Rising-edge flop, Q = D. RST clears it to Q = 0 at any clock level.
.subckt pg_flop D Q QB CK CKB RST RSTB VDD VSS VBP
* master, open while CK is low
xt1n D CKB m1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt1p D CK m1 VBP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2 m1 RSTB m2 VDD VSS VBP pg_nand2
xf1p1 f1 m2 VDD VBP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xf1p2 m1 CKB f1 VBP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xf1n2 m1 CK f2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xf1n1 f2 m2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave, open while CK is high
xt2n m2 CK QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xt2p m2 CKB QB VBP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs2 QB RST Q VDD VSS VBP pg_nor2 wp=0.84
xf2p1 f3 Q VDD VBP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xf2p2 QB CK f3 VBP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xf2n2 QB CKB f4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xf2n1 f4 Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends pg_flop

.subckt phasegen CLK SAMPLE FIRST CONV HI LO VALID_HI VALID_LO EN RSTN STROBE RST B1IN B1VO
+ T2X T2CM B2IN B2VO B2P B2M B2N T3X T3CM B3VO B3P B3M B3N VDDA VSSA

* ENABLE AND GATED SUPPLY
* The logic runs from vdd_int, because about 300 minimum devices on VDDA would leak over a
* microampere at ff_hot. Every output has its own pull-down for power-down.
xen EN RSTN ena_b VDDA VSSA VDDA pg_nand2
xena ena_b ena VDDA VSSA VDDA pg_inv
xhdr vdd_int ena_b VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ high Vt for leakage, wide for the switching peaks
xdcap VSSA vdd_int VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 130 fF

* CLOCK
xck1 CLK clk_b vdd_int VSSA VDDA pg_inv
xck2 clk_b ck vdd_int VSSA VDDA pg_inv wn=0.84 wp=1.68 $ decode, strobe and two lines
xck3 ck ckf_b vdd_int VSSA VDDA pg_inv
xck4 ckf_b ckf vdd_int VSSA VDDA pg_inv $ the flops, two gates after ck
xlate ck hl_b hl vdd_int VSSA VDDA pg_pair l=0.5 $ clock that follows the flop outputs
xstr ck hs_m hs vdd_int VSSA VDDA pg_pair l=2.5 $ strobe tap, 7 ns at tt
xstrn hs hs_n vdd_int VSSA VDDA pg_inv
xstrd hs hs_d vdd_int VSSA VDDA pg_inv wp=1 l=2.5 $ load equal to a next section, so the tap rises and falls alike

* MODE RETIMING
* Gray code, SAMPLE 00, FIRST 01, CONV 11, idle 10, so one bit changes at each mode edge.
xd0 FIRST CONV d0_b vdd_int VSSA VDDA pg_nor2 wp=0.84
xd0i d0_b d0 vdd_int VSSA VDDA pg_inv
xd1 SAMPLE FIRST d1 vdd_int VSSA VDDA pg_nor2 wp=0.84
xf0 d0 g0 g0_b ckf ckf_b ena_b ena vdd_int VSSA VDDA pg_flop
xf1 d1 g1 g1_b ckf ckf_b ena_b ena vdd_int VSSA VDDA pg_flop

* PHASE ROLES
* Each role is decoded once. The low-half roles read ck, which leads the flops, and the
* high-half roles read hl, which follows them, so no decode passes a wrong phase at a mode edge.
xrs g0 g1 s_0 vdd_int VSSA VDDA pg_nor2 wp=0.84 $ sampling
xrt2 g0_b ck t2_0 vdd_int VSSA VDDA pg_nor2 wp=0.84 $ C2 transfers
xrt2i t2_0 t2_0b vdd_int VSSA VDDA pg_inv
xra2 g1 t2_0b a2_0 vdd_int VSSA VDDA pg_nand2 $ C2 top on X
xrt3 g0_b g1_b hl_b t3_0 vdd_int VSSA VDDA pg_nor3 $ C3 transfers
xrq3 s_0 t3_0 q3_0 vdd_int VSSA VDDA pg_nor2 wp=0.84 $ C3 samples VO
xrst g1 hl g0 hl_b st_b vdd_int VSSA VDDA pg_aoi22 $ this phase began at an edge that ended P4 to P13
xrsti st_b st vdd_int VSSA VDDA pg_inv

* ROLE LINES
* Taps: o top plates open, b bottom plates open, k top plates close, f transfer floor and
* park end, v VO close, c transfer ceiling. A pair at the end of a line drives less than one
* inside it, so its rising and falling delays differ, and each length is set on the edge
* that the outputs use.
xso s_0 s_om s_o vdd_int VSSA VDDA pg_pair l=1.26 $ o tap
xsb s_o s_bm s_b vdd_int VSSA VDDA pg_pair l=2.7 $ b tap
xsk s_b s_km s_k vdd_int VSSA VDDA pg_pair l=2.33 $ k tap
xson s_o s_on vdd_int VSSA VDDA pg_inv
xsbn s_b s_bn vdd_int VSSA VDDA pg_inv
xskn s_k s_kn vdd_int VSSA VDDA pg_inv

xao a2_0 a_om a_o vdd_int VSSA VDDA pg_pair l=0.98 $ o tap
xab a_o a_bm a_b vdd_int VSSA VDDA pg_pair l=3.17 $ b tap
xak a_b a_km a_k vdd_int VSSA VDDA pg_pair l=1.25 $ k tap, ahead of the long v section that it drives
xav a_k a_vm a_v vdd_int VSSA VDDA pg_pair l=6.03 $ v tap, 39.5 ns at tt on the falling edge that closes B2VO
xaon a_o a_on vdd_int VSSA VDDA pg_inv
xakn a_k a_kn vdd_int VSSA VDDA pg_inv

xto t3_0 t3_om t3_o vdd_int VSSA VDDA pg_pair l=1.04 $ o tap
xtb t3_o t3_bm t3_b vdd_int VSSA VDDA pg_pair l=2.85 $ b tap
xtk t3_b t3_km t3_k vdd_int VSSA VDDA pg_pair l=1.71 $ k tap
xtf t3_k t3_fm t3_f vdd_int VSSA VDDA pg_pair l=4.25 $ f tap, 30 ns at ff_hot on its rising edge
xtc t3_f t3_cm t3_c vdd_int VSSA VDDA pg_pair l=8 $ c tap, the longest section that stays convergent at ss_cold
xton t3_o t3_on vdd_int VSSA VDDA pg_inv
xtkn t3_k t3_kn vdd_int VSSA VDDA pg_inv

xwb t2_0 t2_bm t2_b vdd_int VSSA VDDA pg_pair l=3.42 $ b tap, sets the later taps of C2
xwk t2_b t2_km t2_k vdd_int VSSA VDDA pg_pair l=1.71 $ k tap
xwf t2_k t2_fm t2_f vdd_int VSSA VDDA pg_pair l=4.36 $ f tap, 30 ns at ff_hot on its rising edge
xwc t2_f t2_cm t2_c vdd_int VSSA VDDA pg_pair l=8 $ c tap

xqb q3_0 q3_bm q3_b vdd_int VSSA VDDA pg_pair l=2.92 $ b tap, ahead of the long v section that it drives
xqv q3_b q3_vm q3_v vdd_int VSSA VDDA pg_pair l=7.3 $ v tap, 39.5 ns at tt on the rising edge that closes B3VO
xqbn q3_b q3_bn vdd_int VSSA VDDA pg_inv
xqvn q3_v q3_vn vdd_int VSSA VDDA pg_inv

* STROBE
* Low from each edge to the strobe tap, and high after it only where a decision is due.
xsx ck hs_n clk_b hs xnor vdd_int VSSA VDDA pg_aoi22
xsn xnor st strobe_b vdd_int VSSA VDDA pg_nand2
xso2 strobe_b STROBE vdd_int VSSA VDDA pg_inv wn=1 wp=2 $ two StrongARM clock loads
xsoff STROBE ena_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* TOP-PLATE SWITCHES
xorst s_on s_kn RST vdd_int VSSA VDDA pg_nor2
xot2x a_on a_kn T2X vdd_int VSSA VDDA pg_nor2
xot2cm a_o a_k T2CM vdd_int VSSA VDDA pg_nor2
xot3x t3_on t3_kn T3X vdd_int VSSA VDDA pg_nor2
xot3cm t3_o t3_k T3CM vdd_int VSSA VDDA pg_nor2

* BOTTOM-PLATE SWITCHES
xob1in s_bn s_kn B1IN vdd_int VSSA VDDA pg_nor2
xob2in s_bn s_kn B2IN vdd_int VSSA VDDA pg_nor2
xob1vo s_b s_k B1VO vdd_int VSSA VDDA pg_nor2
xob2vo a_b a_v B2VO vdd_int VSSA VDDA pg_nor2
xob3vo q3_bn q3_vn B3VO vdd_int VSSA VDDA pg_nor2

* TRANSFER
* A transfer closes at the floor once both comparators have decided, and at the ceiling
* regardless, with the level that the SR latches then hold. It opens after the top plate has
* left X, so its charge injection stays off the residue, and before the strobe, so a fast
* decision of the same edge never reaches a closed DAC switch.
xvld VALID_HI VALID_LO valid_b vdd_int VSSA VDDA pg_nand2
xvldi valid_b valid vdd_int VSSA VDDA pg_inv
xhib HI hi_b vdd_int VSSA VDDA pg_inv
xdo2 a_o a_odm a_od vdd_int VSSA VDDA pg_pair l=1 $ the DAC switch opens about 1 ns after its top plate
xdac2 a_od t2_f valid t2_c dac2_b vdd_int VSSA VDDA pg_dac
xdac2i dac2_b dac2 vdd_int VSSA VDDA pg_inv
xdo3 t3_o t3_odm t3_od vdd_int VSSA VDDA pg_pair l=1 $ the DAC switch opens about 1 ns after its top plate
xdac3 t3_od t3_f valid t3_c dac3_b vdd_int VSSA VDDA pg_dac
xdac3i dac3_b dac3 vdd_int VSSA VDDA pg_inv
xob2p dac2_b hi_b B2P vdd_int VSSA VDDA pg_nor2
xob2n dac2_b HI LO B2N vdd_int VSSA VDDA pg_nor3
xob3p dac3_b hi_b B3P vdd_int VSSA VDDA pg_nor2
xob3n dac3_b HI LO B3N vdd_int VSSA VDDA pg_nor3
* The capacitor that leaves the transfer parks its bottom plate on VCM from the middle of
* its k section, after its DAC switch has opened, to the floor tap.
xom2 dac2 hi_b LO t2_km t2_f b2m_b vdd_int VSSA VDDA pg_aoi32
xom2i b2m_b B2M vdd_int VSSA VDDA pg_inv
xom3 dac3 hi_b LO t3_km t3_f s_b s_k b3m_b vdd_int VSSA VDDA pg_aoi322
xom3i b3m_b B3M vdd_int VSSA VDDA pg_inv

* OUTPUT PULL-DOWNS
xpd1 RST ena_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd2 B1IN ena_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd3 B1VO ena_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd4 T2X ena_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd5 T2CM ena_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd6 B2IN ena_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd7 B2VO ena_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd8 B2P ena_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd9 B2M ena_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd10 B2N ena_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd11 T3X ena_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd12 T3CM ena_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd13 B3VO ena_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd14 B3P ena_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd15 B3M ena_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpd16 B3N ena_b VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ESTIMATED WIRE LOADS
* Each phase runs about 100 um to its driver in the core, and the roles fan out across the block.
cwrst RST VSSA 15f
cwb1in B1IN VSSA 15f
cwb1vo B1VO VSSA 15f
cwt2x T2X VSSA 15f
cwt2cm T2CM VSSA 15f
cwb2in B2IN VSSA 15f
cwb2vo B2VO VSSA 15f
cwb2p B2P VSSA 15f
cwb2m B2M VSSA 15f
cwb2n B2N VSSA 15f
cwt3x T3X VSSA 15f
cwt3cm T3CM VSSA 15f
cwb3vo B3VO VSSA 15f
cwb3p B3P VSSA 15f
cwb3m B3M VSSA 15f
cwb3n B3N VSSA 15f
cwck ck VSSA 5f
cwckf ckf VSSA 3f
cwena ena_b VSSA 10f $ header gate and every pull-down
cwvdd vdd_int VSSA 20f
.ends phasegen
