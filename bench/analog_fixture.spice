.include ../circuit/jerboa_iq_rail.spice
.include ../circuit/jerboa_iq_analog.spice

.include bench_sources.spice

* CONTROLS AT THE LOGIC RAIL
vcode0 code0 0 {vdig * (floor(code / 1) - 2 * floor(code / 2))}
vcode1 code1 0 {vdig * (floor(code / 2) - 2 * floor(code / 4))}
vcode2 code2 0 {vdig * (floor(code / 4) - 2 * floor(code / 8))}
vcode3 code3 0 {vdig * floor(code / 8)}
venable osc_en 0 {vdig}
vhold tune_hold 0 0

xdut vdd3v3 0 vref ibias tune_p tune_n code0 code1 code2 code3 osc_en tune_hold
+ outi_p outi_n outq_p outq_n div_clk jerboa_iq_analog

* MIXER SWITCH GATES
.include mixer_gates.spice
cdiv_clk div_clk 0 10f ; logic input and wire, estimate

* The steady state is all this bench measures, so the ring starts from an initial imbalance.
.ic v(xdut.xrail.ip)=1.1 v(xdut.xrail.in)=0.8
