.subckt scstage VIN VREFP VCM VREFN X VO RST B1IN B1VO T2X T2CM B2IN B2VO B2P B2M B2N T3X T3CM B3VO B3P B3M B3N VDDA VSSA

* CAPACITORS
* Each capacitor is four 250 fF units with the top plate (first pin) on the X side.
xc1a X B1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF with the 0.15 um edge growth
xc1b X B1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF with the 0.15 um edge growth
xc1c X B1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF with the 0.15 um edge growth
xc1d X B1 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF with the 0.15 um edge growth
xc2a T2 B2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF with the 0.15 um edge growth
xc2b T2 B2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF with the 0.15 um edge growth
xc2c T2 B2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF with the 0.15 um edge growth
xc2d T2 B2 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF with the 0.15 um edge growth
xc3a T3 B3 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF with the 0.15 um edge growth
xc3b T3 B3 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF with the 0.15 um edge growth
xc3c T3 B3 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF with the 0.15 um edge growth
xc3d T3 B3 sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 $ 250 fF with the 0.15 um edge growth

* ESTIMATED WIRE LOADS
cwx X VSSA 30f $ shielded X route
cwvo VO VSSA 30f
cwt2 T2 VSSA 5f
cwt3 T3 VSSA 5f
cwb1 B1 VSSA 25f $ bottom plate to substrate with its wire
cwb2 B2 VSSA 25f
cwb3 B3 VSSA 25f

* SWITCHES
* Low-Vt devices throughout, because a standard-Vt gate at 0.9 V and 1.62 V barely conducts at ss_cold.
* Each gate has its own two-inverter driver so the phase lines only see one small input.

* RST
xrst_ib rst_off RST VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum driver
xrst_ibp rst_off RST VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum driver
xrst_ob rst_on rst_off VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum driver
xrst_obp rst_on rst_off VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum driver
xrst_n VO rst_on X VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ X side, 5 kohm at ss_cold and no larger, its junctions are in Cp
xrst_p VO rst_off X VDDA sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ minimum length of the low-Vt PMOS

* B1IN
xb1in_ib b1in_off B1IN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum driver
xb1in_ibp b1in_off B1IN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum driver
xb1in_ob b1in_on b1in_off VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum driver
xb1in_obp b1in_on b1in_off VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum driver
xb1in_n B1 b1in_on VIN VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ VIN has 5 us and a 1 kohm source
xb1in_p B1 b1in_off VIN VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum length of the low-Vt PMOS

* B1VO
xb1vo_ib b1vo_off B1VO VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum driver
xb1vo_ibp b1vo_off B1VO VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum driver
xb1vo_ob b1vo_on b1vo_off VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum driver
xb1vo_obp b1vo_on b1vo_off VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum driver
xb1vo_n B1 b1vo_on VO VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ in series with C1 in the loop, 2.5 kohm keeps its pole near 60 MHz
xb1vo_p B1 b1vo_off VO VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ minimum length of the low-Vt PMOS

* T2X
xt2x_ib t2x_off T2X VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum driver
xt2x_ibp t2x_off T2X VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum driver
xt2x_ob t2x_on t2x_off VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum driver
xt2x_obp t2x_on t2x_off VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum driver
xt2x_n T2 t2x_on X VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ X side, 5 kohm at ss_cold and no larger, its junctions are in Cp
xt2x_p T2 t2x_off X VDDA sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ minimum length of the low-Vt PMOS

* T2CM
xt2cm_ib t2cm_off T2CM VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum driver
xt2cm_ibp t2cm_off T2CM VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum driver
xt2cm_ob t2cm_on t2cm_off VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum driver
xt2cm_obp t2cm_on t2cm_off VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum driver
xt2cm_n T2 t2cm_on VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mid-rail like the X side
xt2cm_p T2 t2cm_off VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ minimum length of the low-Vt PMOS

* B2IN
xb2in_ib b2in_off B2IN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum driver
xb2in_ibp b2in_off B2IN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum driver
xb2in_ob b2in_on b2in_off VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum driver
xb2in_obp b2in_on b2in_off VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum driver
xb2in_n B2 b2in_on VIN VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ VIN has 5 us and a 1 kohm source
xb2in_p B2 b2in_off VIN VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum length of the low-Vt PMOS

* B2VO
xb2vo_ib b2vo_off B2VO VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum driver
xb2vo_ibp b2vo_off B2VO VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum driver
xb2vo_ob b2vo_on b2vo_off VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum driver
xb2vo_obp b2vo_on b2vo_off VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum driver
xb2vo_n B2 b2vo_on VO VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tracks VO, 13 kohm at mid-rail settles 1 pF in 0.8 us
xb2vo_p B2 b2vo_off VO VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum length of the low-Vt PMOS

* B2P
xb2p_ib b2p_off B2P VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum driver
xb2p_ibp b2p_off B2P VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum driver
xb2p_ob b2p_on b2p_off VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum driver
xb2p_obp b2p_on b2p_off VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum driver
xb2p_n B2 b2p_on VREFP VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ VREFP at 1.4 V, the PMOS carries it
xb2p_p B2 b2p_off VREFP VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum length of the low-Vt PMOS

* B2M
xb2m_ib b2m_off B2M VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum driver
xb2m_ibp b2m_off B2M VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum driver
xb2m_ob b2m_on b2m_off VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum driver
xb2m_obp b2m_on b2m_off VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum driver
xb2m_n B2 b2m_on VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mid-rail DAC level and park
xb2m_p B2 b2m_off VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ minimum length of the low-Vt PMOS

* B2N
xb2n_ib b2n_off B2N VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum driver
xb2n_ibp b2n_off B2N VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum driver
xb2n_ob b2n_on b2n_off VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum driver
xb2n_obp b2n_on b2n_off VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum driver
xb2n_n B2 b2n_on VREFN VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ VREFN at 0.4 V, the NMOS carries it
xb2n_p B2 b2n_off VREFN VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum length of the low-Vt PMOS

* T3X
xt3x_ib t3x_off T3X VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum driver
xt3x_ibp t3x_off T3X VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum driver
xt3x_ob t3x_on t3x_off VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum driver
xt3x_obp t3x_on t3x_off VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum driver
xt3x_n T3 t3x_on X VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ X side, 5 kohm at ss_cold and no larger, its junctions are in Cp
xt3x_p T3 t3x_off X VDDA sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ minimum length of the low-Vt PMOS

* T3CM
xt3cm_ib t3cm_off T3CM VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum driver
xt3cm_ibp t3cm_off T3CM VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum driver
xt3cm_ob t3cm_on t3cm_off VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum driver
xt3cm_obp t3cm_on t3cm_off VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum driver
xt3cm_n T3 t3cm_on VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mid-rail like the X side
xt3cm_p T3 t3cm_off VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ minimum length of the low-Vt PMOS

* B3VO
xb3vo_ib b3vo_off B3VO VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum driver
xb3vo_ibp b3vo_off B3VO VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum driver
xb3vo_ob b3vo_on b3vo_off VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum driver
xb3vo_obp b3vo_on b3vo_off VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum driver
xb3vo_n B3 b3vo_on VO VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tracks VO, 13 kohm at mid-rail settles 1 pF in 0.8 us
xb3vo_p B3 b3vo_off VO VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum length of the low-Vt PMOS

* B3P
xb3p_ib b3p_off B3P VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum driver
xb3p_ibp b3p_off B3P VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum driver
xb3p_ob b3p_on b3p_off VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum driver
xb3p_obp b3p_on b3p_off VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum driver
xb3p_n B3 b3p_on VREFP VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ VREFP at 1.4 V, the PMOS carries it
xb3p_p B3 b3p_off VREFP VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum length of the low-Vt PMOS

* B3M
xb3m_ib b3m_off B3M VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum driver
xb3m_ibp b3m_off B3M VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum driver
xb3m_ob b3m_on b3m_off VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum driver
xb3m_obp b3m_on b3m_off VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum driver
xb3m_n B3 b3m_on VCM VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mid-rail DAC level, park and sampling reset
xb3m_p B3 b3m_off VCM VDDA sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ minimum length of the low-Vt PMOS

* B3N
xb3n_ib b3n_off B3N VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum driver
xb3n_ibp b3n_off B3N VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum driver
xb3n_ob b3n_on b3n_off VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum driver
xb3n_obp b3n_on b3n_off VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum driver
xb3n_n B3 b3n_on VREFN VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ VREFN at 0.4 V, the NMOS carries it
xb3n_p B3 b3n_off VREFN VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ minimum length of the low-Vt PMOS

.ends scstage
