.subckt vco_core vreg vss nbias run vctrl sw0 sw1 sw2 sw3 ip in qp qn

* RUN INVERTER
xinv_p stop run vreg vreg sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=14.3 ps=14.3
xinv_n stop run vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16 ; drives 0.4 pF of shunt gates

* RING
* Q returns to stage i crossed, the one inversion of the ring.
xi vreg vss nbias stop vctrl sw0 sw1 sw2 sw3 qn qp ip in vco_stage
xq vreg vss nbias stop vctrl sw0 sw1 sw2 sw3 ip in qp qn vco_stage

.ends vco_core
