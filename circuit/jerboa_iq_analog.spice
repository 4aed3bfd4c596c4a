.subckt jerboa_iq_analog vdd3v3 vss vref ibias tune_p tune_n code0 code1 code2 code3 osc_en tune_hold
+ outi_p outi_n outq_p outq_n div_clk

xldo vdd3v3 vss vref ibias_ldo vreg vreg ldo
xrail vdd3v3 vss vreg ibias ibias_ldo tune_p tune_n code0 code1 code2 code3 osc_en tune_hold
+ outi_p outi_n outq_p outq_n div_clk jerboa_iq_rail

.ends jerboa_iq_analog
