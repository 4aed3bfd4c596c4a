jerboa-iq ldo_startup: regulator start-up on 1 us and 10 ms input ramps, loaded by the 1.8 V domain under reset
.include $ROOT/circuit/jerboa_iq_rail.spice
.param ramp = 1u

* SUPPLY AND BENCH SOURCES
vsupply vdd3v3 0 pwl(0 0 {ramp} {vdd})
vreference vref_source 0 1.2
rreference vref_source vref 1k
ibias 0 ibias 100u
vtune tune_source 0 0.9
rtune_p tune_source tune_p 1k
rtune_n tune_source tune_n 1k

* LOGIC UNDER RESET
* jerboa_cal holds osc_en and tune_hold low and code at 8 while rst_n is low.
vhigh logic_high 0 {vdig}
vlow logic_low 0 0

* REGULATOR AND ITS DOMAIN
xldo vdd3v3 0 vref ibias_ldo vreg vreg ldo
xdomain vdd3v3 0 vreg ibias ibias_ldo tune_p tune_n logic_low logic_low logic_low logic_high logic_low logic_low
+ outi_p outi_n outq_p outq_n div_clk jerboa_iq_rail
.include $ROOT/bench/mixer_gates.spice
cdiv_clk div_clk 0 10f ; logic input and wire, estimate

* DISCHARGED RAIL
.ic v(vreg)=0

.control
set num_threads=1
save vreg xdomain.xbias.sink_mid xdomain.nbias

* FAST RAMP
tran 2n 30u 0 10n uic
let final = vreg[length(vreg)-1]
let outside = abs(vreg - final) gt 0.02*final
let settle_fast = vecmax(outside*time)
let peak_fast = vecmax(vreg)

* Thin sink device under the cascode: drain, gate, and source with body at 0 V.
let drain = v(xdomain.xbias.sink_mid)
let gate = v(xdomain.nbias)
let thin_fast = max(max(vecmax(abs(drain)), vecmax(abs(gate))), vecmax(abs(drain - gate)))
set settle_fast = "$&settle_fast"
set peak_fast = "$&peak_fast"
set thin_fast = "$&thin_fast"

* SLOW RAMP
* Settling counts from the end of the ramp, at 10 ms.
alterparam ramp = 10m
reset
tran 1u 10.2m 0 20u uic
let final = vreg[length(vreg)-1]
let outside = abs(vreg - final) gt 0.02*final
let settle_slow = max(vecmax(outside*time) - 10m, 0)
let peak_slow = vecmax(vreg)
let drain = v(xdomain.xbias.sink_mid)
let gate = v(xdomain.nbias)
let thin_slow = max(max(vecmax(abs(drain)), vecmax(abs(gate))), vecmax(abs(drain - gate)))

* FIGURES
let settle = max(1e6*settle_slow, 1e6*$settle_fast)
let peak = max(peak_slow, $peak_fast)
let thin = max(thin_slow, $thin_fast)
echo settle_us = $&settle
echo peak_v = $&peak
echo thin_max_v = $&thin
let settle_fast_us = 1e6*$settle_fast
echo settle_fast_us = $&settle_fast_us
.endc
.end
