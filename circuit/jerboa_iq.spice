.subckt jerboa_iq vdd3v3 vdig vss vref ibias tune_p tune_n clk_ref rst_n win_short
+ outi_p outi_n outq_p outq_n cal_done cal_fail count0 count1 count2 count3 count4 count5 count6 count7 count8

xanalog vdd3v3 vss vref ibias tune_p tune_n code0 code1 code2 code3 osc_en tune_hold
+ outi_p outi_n outq_p outq_n div_clk jerboa_iq_analog

* LOGIC INPUTS
ainputs [clk_ref rst_n win_short div_clk] [clk_ref_d rst_n_d win_short_d div_clk_d] jerboa_iq_input_bridge
.model jerboa_iq_input_bridge adc_bridge in_low={vdig/2} in_high={vdig/2} rise_delay=1p fall_delay=1p

* CALIBRATION LOGIC
* The deck defines the d_cosim model jerboa_cal_logic, since the compiled logic's path belongs to the run.
alogic [clk_ref_d rst_n_d win_short_d div_clk_d]
+ [osc_en_d code0_d code1_d code2_d code3_d tune_hold_d cal_done_d cal_fail_d
+ count0_d count1_d count2_d count3_d count4_d count5_d count6_d count7_d count8_d] null jerboa_cal_logic

* LOGIC OUTPUTS
* Edges of 100 ps stand in for the logic's output drivers on the vdig rail.
aoutputs [osc_en_d code0_d code1_d code2_d code3_d tune_hold_d cal_done_d cal_fail_d
+ count0_d count1_d count2_d count3_d count4_d count5_d count6_d count7_d count8_d]
+ [osc_en code0 code1 code2 code3 tune_hold cal_done cal_fail
+ count0 count1 count2 count3 count4 count5 count6 count7 count8] jerboa_iq_output_bridge
.model jerboa_iq_output_bridge dac_bridge out_low=0 out_high={vdig} out_undef={vdig/2} t_rise=100p t_fall=100p

.ends jerboa_iq
