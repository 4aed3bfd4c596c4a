* Blocks on the 1.8 V rail, with the bias that feeds them
.subckt jerboa_iq_rail vdd3v3 vss vreg ibias ibias_ldo tune_p tune_n code0 code1 code2 code3 osc_en tune_hold
+ outi_p outi_n outq_p outq_n div_clk

xbias vreg vdd3v3 vss ibias nbias ibias_ldo bias
xdrive vreg vss code0 code1 code2 code3 osc_en tune_hold sw0 sw1 sw2 sw3 run hold code_drive

* RING AND TUNING
xvi vreg vss nbias tune_p tune_n hold vctrl tune_vi
xcore vreg vss nbias run vctrl sw0 sw1 sw2 sw3 ip in qp qn vco_core

* OUTPUT BUFFERS
xbufi vreg vss nbias ip in outi_p outi_n cml_buffer
xbufq vreg vss nbias qp qn outq_p outq_n cml_buffer

* DIVIDER PATH
* The Q pre-buffer is a dummy, so both ring phases see one pre-buffer input.
xprei vreg vss nbias ip in divin_p divin_n cml_prebuffer
xpreq vreg vss nbias qp qn dummy_p dummy_n cml_prebuffer
cdummy_p dummy_p vss 10f ; wire load, estimate
cdummy_n dummy_n vss 10f ; wire load, estimate
cdivin_p divin_p vss 10f ; wire load, estimate
cdivin_n divin_n vss 10f ; wire load, estimate
xdiv vreg vss nbias divin_p divin_n div_p div_n div16
xconv vreg vss nbias div_p div_n div_clk cml2cmos

.ends jerboa_iq_rail
