.include ../circuit/jerboa_iq_rail.spice
.include ../circuit/jerboa_iq_analog.spice

.include bench_sources.spice

* CONTROLS AT THE LOGIC RAIL
* The code steps from code_start to code at 2 ns where a bench sets code_start, so that bank drains can start
* from an earlier code.
.param code_start = -1
.func first_code(c, s) {s < 0 ? c : s}
.func code_bit(c, d) {floor(c / d) - 2 * floor(c / (2 * d))}
vcode0 code0 0 pwl(0 {vdig * code_bit(first_code(code, code_start), 1)} 2n {vdig * code_bit(first_code(code, code_start), 1)}
+ 2.1n {vdig * code_bit(code, 1)})
vcode1 code1 0 pwl(0 {vdig * code_bit(first_code(code, code_start), 2)} 2n {vdig * code_bit(first_code(code, code_start), 2)}
+ 2.1n {vdig * code_bit(code, 2)})
vcode2 code2 0 pwl(0 {vdig * code_bit(first_code(code, code_start), 4)} 2n {vdig * code_bit(first_code(code, code_start), 4)}
+ 2.1n {vdig * code_bit(code, 4)})
vcode3 code3 0 pwl(0 {vdig * code_bit(first_code(code, code_start), 8)} 2n {vdig * code_bit(first_code(code, code_start), 8)}
+ 2.1n {vdig * code_bit(code, 8)})
venable osc_en 0 {vdig}
vhold tune_hold 0 0

xdut vdd3v3 0 vref ibias tune_p tune_n code0 code1 code2 code3 osc_en tune_hold
+ outi_p outi_n outq_p outq_n div_clk jerboa_iq_analog

* MIXER SWITCH GATES
.include mixer_gates.spice
cdiv_clk div_clk 0 10f ; logic input and wire, estimate

* START
* The benches measure the steady state, so a 50 fC pulse across stage i starts the ring near full swing at its
* own common mode. An .ic imbalance would pull the common mode down instead, which lifts the rail by up to
* 0.27 V and leaves the ring settling for 15 ns.
ikick xdut.xrail.in xdut.xrail.ip pwl(0 0 10p 1m 50p 1m 60p 0)
