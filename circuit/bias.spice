.subckt bias vreg vdd3v3 vss ibias nbias ibias_ldo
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
