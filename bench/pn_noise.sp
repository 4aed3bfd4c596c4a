jerboa-iq phase noise: device noise at the operating point of vco_core, code 8, zero tune
.include $ROOT/bench/pn_fixture.spice
xdut vreg 0 nbias_ring run vctrl sw0 sw1 sw2 sw3 ip in qp qn mid_i mid_q vco_core

* NOISE PROBES
* At ring node ip, across the branches from ip to the tails and to vreg, and at the tails. The probes reach
* the extracted core's flat nets by their full names.
iprobe 0 ip dc 0 ac 1
iprobe_pair xdut.xi_tail ip dc 0 ac 1
iprobe_cross xdut.xi_ctail ip dc 0 ac 1
iprobe_follower vreg ip dc 0 ac 1
iprobe_tail 0 xdut.xi_tail dc 0 ac 1
iprobe_ctail 0 xdut.xi_ctail dc 0 ac 1

* The ring starts from an initial imbalance for the period run at the end.
.ic v(ip)=1.1 v(in)=0.8

* RESISTOR CHECK
* A follower gate resistor alone, carrying 1 uA, so that its noise can be compared with 4kT/R.
xcheck check 0 0 sky130_fd_pr__res_high_po w=0.69 l=20
icheck 0 check dc 1u ac 1

.control
set num_threads=1
set numdgt=10
set filetype=ascii

* OPERATING POINT
op
let nbias_op = v(nbias_ring)
let vctrl_op = v(vctrl)
let check_ohm = v(check) / 1u
print nbias_op
print vctrl_op
print check_ohm

* RING NODE AND ITS BRANCHES
* Every device's contribution, with each probe's transimpedance to refer it to a current. Each analysis
* leaves a density plot and an integrated one, so the density plots are noise1, noise3 and so on.
noise v(ip) iprobe dec 4 1meg 10g 1
setplot noise1
write RAW_RING
noise v(ip, xdut.xi_tail) iprobe_pair dec 4 1meg 10g 1
setplot noise3
write RAW_PAIR
noise v(ip, xdut.xi_ctail) iprobe_cross dec 4 1meg 10g 1
setplot noise5
write RAW_CROSS
noise v(ip, vreg) iprobe_follower dec 4 1meg 10g 1
setplot noise7
write RAW_FOLLOWER

* TAILS
noise v(xdut.xi_tail) iprobe_tail lin 2 1meg 2meg 1
setplot noise9
write RAW_TAIL
noise v(xdut.xi_ctail) iprobe_ctail lin 2 1meg 2meg 1
setplot noise11
write RAW_CTAIL

* BIAS AND CONTROL NODES, RESISTOR CHECK
noise v(nbias_ring) iprobe lin 2 1meg 2meg
setplot noise13
let nbias_density = onoise_spectrum[0]^2
print nbias_density
noise v(vctrl) iprobe lin 2 1meg 2meg
setplot noise15
let vctrl_density = onoise_spectrum[0]^2
print vctrl_density
noise v(check) icheck lin 2 1meg 2meg
setplot noise17
let check_density = onoise_spectrum[0]^2
print check_density

* PERIOD
* Sets the spacing of the charge pulses, so that they land at evenly spread phases.
tran 2p 9n 0 10p
let ring = v(ip) - v(in)
meas tran rise_a when ring=0 td=5n rise=1
meas tran rise_b when ring=0 td=5n rise=7
let period_ps = (rise_b - rise_a) / 6 * 1e12
print period_ps
.endc
.end
