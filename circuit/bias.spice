.subckt bias vreg vdd3v3 vss ibias run nbias nbias_ring ibias_ldo
* vreg has no use in this block and stays in the port list for the analog top.

* REFERENCE DIODE
* A subcircuit cannot join two ports directly, so a short kit resistor ties the pin to nbias.
xlink ibias nbias vss sky130_fd_pr__res_high_po w=5 l=0.5
xdiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=25 l=1 nf=5 ad=7.25 as=7.25 pd=52.9 ps=52.9 ; 100 uA, 20 uA per 5 um

* NBIAS DECOUPLING
xdecap1 vss nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6 ; 4 x 0.85 pF
xdecap2 vss nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xdecap3 vss nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xdecap4 vss nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

* RING TAIL FILTER
* The reference diode's noise, mostly flicker, frequency-modulates the ring through its tails, so the ring's
* tail gates sit behind a low-pass of about 25 kHz. While the ring is stopped the switch bypasses the resistor,
* so the filter has settled long before reset release.
xfilter nbias nbias_ring vss sky130_fd_pr__res_high_po w=0.35 l=110 ; 100 kOhm
xfilter_cap1 vss nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 nf=10 ad=8.7 as=14.5 pd=61.8 ps=103 ; 7 x 8.5 pF
xfilter_cap2 vss nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 nf=10 ad=8.7 as=14.5 pd=61.8 ps=103
xfilter_cap3 vss nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 nf=10 ad=8.7 as=14.5 pd=61.8 ps=103
xfilter_cap4 vss nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 nf=10 ad=8.7 as=14.5 pd=61.8 ps=103
xfilter_cap5 vss nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 nf=10 ad=8.7 as=14.5 pd=61.8 ps=103
xfilter_cap6 vss nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 nf=10 ad=8.7 as=14.5 pd=61.8 ps=103
xfilter_cap7 vss nbias_ring vss vss sky130_fd_pr__nfet_01v8 w=100 l=10 nf=10 ad=8.7 as=14.5 pd=61.8 ps=103
xbypass_inv_p stop run vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbypass_inv_n stop run vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbypass nbias stop nbias_ring vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LDO AMPLIFIER SINK
xsink sink_mid nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6 ; 20 uA
xsink_cascode ibias_ldo cascode_gate sink_mid vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

* CASCODE GATE DIVIDER
* The cascode gate sits at 5/11 of vdd3v3 and never at vreg, because a gate on vreg holds the
* regulator at 0 V on a slow ramp. The sink drain then stays near 0.5 V at 3.6 V and saturated at 3.0 V.
xcascode1 vdd3v3 cascode1 vss sky130_fd_pr__res_high_po w=1 l=100 ; 11 x 33 kOhm, 9 uA at 3.3 V
xcascode2 cascode1 cascode2 vss sky130_fd_pr__res_high_po w=1 l=100
xcascode3 cascode2 cascode3 vss sky130_fd_pr__res_high_po w=1 l=100
xcascode4 cascode3 cascode4 vss sky130_fd_pr__res_high_po w=1 l=100
xcascode5 cascode4 cascode5 vss sky130_fd_pr__res_high_po w=1 l=100
xcascode6 cascode5 cascode_gate vss sky130_fd_pr__res_high_po w=1 l=100
xcascode7 cascode_gate cascode7 vss sky130_fd_pr__res_high_po w=1 l=100
xcascode8 cascode7 cascode8 vss sky130_fd_pr__res_high_po w=1 l=100
xcascode9 cascode8 cascode9 vss sky130_fd_pr__res_high_po w=1 l=100
xcascode10 cascode9 cascode10 vss sky130_fd_pr__res_high_po w=1 l=100
xcascode11 cascode10 vss vss sky130_fd_pr__res_high_po w=1 l=100

.ends bias
