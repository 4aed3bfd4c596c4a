jerboa-iq quadrature: I/Q phase at the mixer gates, code 8, zero tune
.include $ROOT/bench/analog_fixture.spice
.param code = 8
.param tune = 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(outi_p) v(outi_n) v(outq_p) v(outq_n)
tran 2p 15n 0 10p

linearize v(outi_p) v(outi_n) v(outq_p) v(outq_n)
let outi = v(outi_p) - v(outi_n)
let outq = v(outq_p) - v(outq_n)
wrdata quadrature.txt outi outq
.endc
.end
