jerboa-iq spur: ring frequency at code 8 with the 1.8 V domain on a bench rail, rail and input stepped at 1 ns
.include $ROOT/circuit/jerboa_iq_rail.spice
.param rail_step = 0
.param input_step = 0

* STEPPED RAIL AND INPUT
* The steps come after the operating point, so the slow filter nodes (the tune converter's reference, the
* tail filter) stay where they are at 1 MHz, and only the fast part of the pushing is measured.
vrail vreg 0 pwl(0 1.8 1n 1.8 1.5n {1.8 + rail_step})
vinput vdd3v3 0 pwl(0 {vdd} 1n {vdd} 1.5n {vdd + input_step})
ibias 0 ibias 100u
* The regulator's bias diode takes the bias block's sink current from the 3.3 V input.
xsink_diode ibias_ldo ibias_ldo vdd3v3 vdd3v3 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

* TUNE, CODE 8 AND ENABLE
vtune tune_source 0 0.9
rtune_p tune_source tune_p 1k
rtune_n tune_source tune_n 1k
vhigh logic_high 0 {vdig}
vlow logic_low 0 0

xrail vdd3v3 0 vreg ibias ibias_ldo tune_p tune_n logic_low logic_low logic_low logic_high
+ logic_high logic_low outi_p outi_n outq_p outq_n div_clk jerboa_iq_rail
.include $ROOT/bench/mixer_gates.spice
cdiv_clk div_clk 0 10f ; logic input and wire, estimate

* The steady state is all this bench measures, so the ring starts from an initial imbalance.
.ic v(xrail.ip)=1.1 v(xrail.in)=0.8

.control
set num_threads=1
set numdgt=10
save v(outi_p) v(outi_n)
tran 2p 15n 0 10p
let outi = v(outi_p) - v(outi_n)
meas tran rise_a when outi=0 td=8n rise=1
meas tran rise_b when outi=0 td=8n rise=11
let freq_hz = 10 / (rise_b - rise_a)
print freq_hz
.endc
.end
