.subckt sequencer_cosim CLK EN RSTN HI LO SAMPLE FIRST CONV DONE READY
+ CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 VDDA VSSA

* INPUT BRIDGES
* One threshold at half supply, so an input never passes through the unknown state.
ain [%vd(CLK VSSA) %vd(EN VSSA) %vd(RSTN VSSA) %vd(HI VSSA) %vd(LO VSSA)]
+ [clk_d en_d rstn_d hi_d lo_d] input_bridge
.model input_bridge adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n)

* RTL
* d_cosim cannot take back a step. When the sequencer answers later than its delay within a
* step, the step is cut short, and once at ff_hot the sequencer then missed its inputs and gave a
* wrong code. A 1 ns delay, about the clock-to-output delay of the synthesized sequencer, lets
* the answer pass without cutting the step.
acore [clk_d en_d rstn_d hi_d lo_d]
+ [sample_d first_d conv_d done_d ready_d code9_d code8_d code7_d code6_d code5_d
+ code4_d code3_d code2_d code1_d code0_d] sequencer_rtl
.model sequencer_rtl d_cosim (simulation="ivlng" delay=1n
+ sim_args=["$ROOT/build/rtl/sequencer_cosim.vvp"])

* OUTPUT BRIDGES
aout [sample_d first_d conv_d done_d ready_d code9_d code8_d code7_d code6_d code5_d
+ code4_d code3_d code2_d code1_d code0_d]
+ [%vd(SAMPLE VSSA) %vd(FIRST VSSA) %vd(CONV VSSA) %vd(DONE VSSA) %vd(READY VSSA)
+ %vd(CODE9 VSSA) %vd(CODE8 VSSA) %vd(CODE7 VSSA) %vd(CODE6 VSSA) %vd(CODE5 VSSA)
+ %vd(CODE4 VSSA) %vd(CODE3 VSSA) %vd(CODE2 VSSA) %vd(CODE1 VSSA) %vd(CODE0 VSSA)] output_bridge
.model output_bridge dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=0.3n t_fall=0.3n)
.ends sequencer_cosim
