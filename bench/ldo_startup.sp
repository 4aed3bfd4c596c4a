ldo start-up from a fast and a slow input ramp

* SUPPLY AND BENCH SOURCES
vsupply_fast vdd_fast 0 pwl(0 0 1u {vdd})
vsupply_slow vdd_slow 0 pwl(0 0 10m {vdd})
vreference reference 0 1.2
ibias_fast 0 ibias_fast 100u
ibias_slow 0 ibias_slow 100u
rref_fast reference vref_fast 1k
rref_slow reference vref_slow 1k

* REGULATOR ON THE 1 US RAMP
xbias_fast vreg_fast vdd_fast 0 ibias_fast nbias_fast sink_fast bias
xldo_fast vdd_fast 0 vref_fast sink_fast vreg_fast vreg_fast ldo

* REGULATOR ON THE 10 MS RAMP
xbias_slow vreg_slow vdd_slow 0 ibias_slow nbias_slow sink_slow bias
xldo_slow vdd_slow 0 vref_slow sink_slow vreg_slow vreg_slow ldo

* LOAD STAND-IN
* Mirrors on nbias stand in for the 1.8 V domain with the ring running (12.5 mA).
* The whole section is replaced by the domain itself.
xdomain_fast vreg_fast nbias_fast 0 0 sky130_fd_pr__nfet_01v8 w=125 l=1 nf=25 m=25 ad=36 as=36 pd=250 ps=250
xdomain_slow vreg_slow nbias_slow 0 0 sky130_fd_pr__nfet_01v8 w=125 l=1 nf=25 m=25 ad=36 as=36 pd=250 ps=250
cdomain_fast vreg_fast 0 20p ; domain capacitance, estimate
cdomain_slow vreg_slow 0 20p ; domain capacitance, estimate

* DISCHARGED RAILS
.ic v(vreg_fast)=0 v(vreg_slow)=0

.control
set num_threads=1
save vreg_fast vreg_slow nbias_fast nbias_slow xbias_fast.sink_mid xbias_slow.sink_mid

* FAST RAMP
tran 2n 30u 0 10n uic
let final_fast = vreg_fast[length(vreg_fast)-1]
let outside_fast = abs(vreg_fast - final_fast) gt 0.02*final_fast
let settle_fast = vecmax(outside_fast*time)
let peak_fast = vecmax(vreg_fast)

* Thin sink device under the cascode: drain, gate, and source with body at 0 V.
let drain_fast = v(xbias_fast.sink_mid)
let gate_fast = v(nbias_fast)
let thin_fast = vecmax(abs(drain_fast))
let thin_gate_fast = vecmax(abs(gate_fast))
let thin_pair_fast = vecmax(abs(drain_fast - gate_fast))
if thin_gate_fast gt thin_fast
  let thin_fast = thin_gate_fast
end
if thin_pair_fast gt thin_fast
  let thin_fast = thin_pair_fast
end
set settle_fast = "$&settle_fast"
set peak_fast = "$&peak_fast"
set thin_fast = "$&thin_fast"

* SLOW RAMP
* Settling counts from the end of the ramp, at 10 ms.
tran 1u 10.2m 0 20u uic
let final_slow = vreg_slow[length(vreg_slow)-1]
let outside_slow = abs(vreg_slow - final_slow) gt 0.02*final_slow
let settle_slow = vecmax(outside_slow*time) - 10m
if settle_slow lt 0
  let settle_slow = 0
end
let peak_slow = vecmax(vreg_slow)

let drain_slow = v(xbias_slow.sink_mid)
let gate_slow = v(nbias_slow)
let thin_slow = vecmax(abs(drain_slow))
let thin_gate_slow = vecmax(abs(gate_slow))
let thin_pair_slow = vecmax(abs(drain_slow - gate_slow))
if thin_gate_slow gt thin_slow
  let thin_slow = thin_gate_slow
end
if thin_pair_slow gt thin_slow
  let thin_slow = thin_pair_slow
end

* FIGURES
let settle = 1e6*settle_slow
if $settle_fast*1e6 gt settle
  let settle = $settle_fast*1e6
end
let peak = peak_slow
if $peak_fast gt peak
  let peak = $peak_fast
end
let thin = thin_slow
if $thin_fast gt thin
  let thin = $thin_fast
end
echo settle_us = $&settle
echo peak_v = $&peak
echo thin_max_v = $&thin
.endc
.end
