jerboa-iq spur: regulator rejection at 1 MHz, loaded by the 1.8 V domain with the ring running at code 8
.include $ROOT/circuit/jerboa_iq_rail.spice

* SUPPLY AND BENCH SOURCES
vsupply vdd3v3 0 dc {vdd} ac 1
vreference reference 0 1.2
rreference reference vref 1k
ibias 0 ibias 100u

* TUNE, CODE 8 AND ENABLE
vtune tune_source 0 0.9
rtune_p tune_source tune_p 1k
rtune_n tune_source tune_n 1k
vhigh logic_high 0 {vdig}
vlow logic_low 0 0

xldo vdd3v3 0 vref ibias_ldo vreg vreg ldo
xrail vdd3v3 0 vreg ibias ibias_ldo tune_p tune_n logic_low logic_low logic_low logic_high
+ logic_high logic_low outi_p outi_n outq_p outq_n div_clk jerboa_iq_rail
.include $ROOT/bench/mixer_gates.spice
cdiv_clk div_clk 0 10f ; logic input and wire, estimate

.control
set num_threads=1
set numdgt=10
save vreg
ac lin 1 1meg 1meg
let psr_real = real(v(vreg))
let psr_imag = imag(v(vreg))
print psr_real
print psr_imag
.endc
.end
