jerboa-iq phase noise: charge pulses into ring node ip of vco_core, code 8, zero tune
.include $ROOT/bench/pn_fixture.spice
xdut vreg 0 nbias_ring run vctrl sw0 sw1 sw2 sw3 ip in qp qn mid_i mid_q vco_core

* CHARGE PULSES
* Written by the bench into the run folder. The reference run holds the same source with every pulse at zero,
* so both runs share the same breakpoints.
.include pulses.spice

* The ring starts from an initial imbalance; the injections begin after its period has settled.
.ic v(ip)=1.1 v(in)=0.8

.control
set num_threads=1
set numdgt=15
set wr_singlescale
set wr_vecnames
save v(ip) v(in)
tran 1p STOP_TIME 0 MAX_STEP
let ring = v(ip) - v(in)
wrdata WAVEFORM ring
echo run_done = 1
.endc
.end
