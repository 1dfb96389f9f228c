.subckt tgate A B PHASE VDDA VSSA wn=1 wp=5

* DRIVER
* Two inverters, so a phase line sees one small gate and the switch gets both polarities. They stay
* on VDDA in power-down, where each phase line is low and only xdrv_n1 and xdrv_p2 are off.
xdrv_n1 off PHASE VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrv_p1 off PHASE VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrv_n2 on off VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrv_p2 on off VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ off in power-down, where l = 0.15 leaks 37 nA at ff_hot and l = 0.35 under 1 pA

* TRANSMISSION GATE
* Low-Vt devices, because a standard-Vt gate at 0.9 V and 1.62 V barely conducts at ss_cold.
* The low-Vt PMOS has a 0.35 um minimum length.
xsw_n A on B VSSA sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xsw_p A off B VDDA sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends tgate

* The same switch for VREFP. At 1.62 V the off gate sits only 0.22 V above VREFP, where a low-Vt
* PMOS leaked 1.8 nA into a floating bottom plate at ff and 85 C (2 mV/us on VO in P4), so this
* PMOS is standard-Vt. With 1.4 V of gate drive it conducts as well. The NMOS is kept for symmetry
* with the other switches' drivers and layout, and barely conducts at 1.4 V.
.subckt tgate_refp A B PHASE VDDA VSSA wn=1 wp=2
* DRIVER
* Two inverters, so a phase line sees one small gate and the switch gets both polarities. They stay
* on VDDA in power-down, where each phase line is low and only xdrv_n1 and xdrv_p2 are off.
xdrv_n1 off PHASE VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrv_p1 off PHASE VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrv_n2 on off VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdrv_p2 on off VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ off in power-down, where l = 0.15 leaks 37 nA at ff_hot and l = 0.35 under 1 pA

* TRANSMISSION GATE
xsw_n A on B VSSA sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xsw_p A off B VDDA sky130_fd_pr__pfet_01v8 w={wp} l=0.35 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends tgate_refp

.subckt scstage VIN VREFP VCM VREFN X VO RST B1IN B1VO T2X T2CM B2IN B2VO B2P B2M B2N T3X T3CM B3VO B3P B3M B3N VDDA VSSA

* CAPACITORS
* Each capacitor is four units with the top plate (first pin) on the X side: 250 fF for C2 and C3,
* and 248.2 fF for C1, whose extracted value also takes the couplings of a transfer.
xc1a X B1 sky130_fd_pr__cap_mim_m3_1 w=10.99 l=10.99 $ 248.2 fF: trimmed for the coupling that the holding plate on VO adds to C1 in a transfer
xc1b X B1 sky130_fd_pr__cap_mim_m3_1 w=10.99 l=10.99 $ 248.2 fF: trimmed for the coupling that the holding plate on VO adds to C1 in a transfer
xc1c X B1 sky130_fd_pr__cap_mim_m3_1 w=10.99 l=10.99 $ 248.2 fF: trimmed for the coupling that the holding plate on VO adds to C1 in a transfer
xc1d X B1 sky130_fd_pr__cap_mim_m3_1 w=10.99 l=10.99 $ 248.2 fF: trimmed for the coupling that the holding plate on VO adds to C1 in a transfer
xc2a T2 B2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF with the 0.15 um edge growth
xc2b T2 B2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF with the 0.15 um edge growth
xc2c T2 B2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF with the 0.15 um edge growth
xc2d T2 B2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF with the 0.15 um edge growth
xc3a T3 B3 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF with the 0.15 um edge growth
xc3b T3 B3 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF with the 0.15 um edge growth
xc3c T3 B3 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF with the 0.15 um edge growth
xc3d T3 B3 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF with the 0.15 um edge growth

* TOP-PLATE SWITCHES
* The X-side gates are sized for 5 kohm at VCM at ss_cold and no larger, because their junctions add to Cp.
xrst VO X RST VDDA VSSA tgate wn=1 wp=5 $ unity-gain reset, on X
xt2x T2 X T2X VDDA VSSA tgate wn=1 wp=5 $ on X
xt2cm T2 VCM T2CM VDDA VSSA tgate wn=1 wp=5 $ mid-rail like the X side
xt3x T3 X T3X VDDA VSSA tgate wn=1 wp=5 $ on X
xt3cm T3 VCM T3CM VDDA VSSA tgate wn=1 wp=5 $ mid-rail like the X side

* C1 BOTTOM PLATE
xb1in B1 VIN B1IN VDDA VSSA tgate wn=1 wp=2 $ VIN has 5 us and a 1 kohm source
xb1vo B1 VO B1VO VDDA VSSA tgate wn=2 wp=10 $ in series with C1 in the loop, 2.5 kohm keeps its pole near 60 MHz

* C2 BOTTOM PLATE
xb2in B2 VIN B2IN VDDA VSSA tgate wn=1 wp=2 $ VIN has 5 us and a 1 kohm source
xb2vo B2 VO B2VO VDDA VSSA tgate wn=1 wp=2 $ tracks VO, 13 kohm at mid-rail settles 1 pF in 0.8 us
xb2p B2 VREFP B2P VDDA VSSA tgate_refp wn=1 wp=2 $ VREFP at 1.4 V, the PMOS carries it
xb2m B2 VCM B2M VDDA VSSA tgate wn=1 wp=5 $ mid-rail DAC level and park
xb2n B2 VREFN B2N VDDA VSSA tgate wn=1 wp=2 $ VREFN at 0.4 V, the NMOS carries it

* C3 BOTTOM PLATE
xb3vo B3 VO B3VO VDDA VSSA tgate wn=1 wp=2 $ tracks VO, 13 kohm at mid-rail settles 1 pF in 0.8 us
xb3p B3 VREFP B3P VDDA VSSA tgate_refp wn=1 wp=2 $ VREFP at 1.4 V, the PMOS carries it
xb3m B3 VCM B3M VDDA VSSA tgate wn=1 wp=5 $ mid-rail DAC level, park and sampling reset
xb3n B3 VREFN B3N VDDA VSSA tgate wn=1 wp=2 $ VREFN at 0.4 V, the NMOS carries it
.ends scstage
