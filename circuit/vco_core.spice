.subckt vco_core vreg vss nbias run vctrl sw0 sw1 sw2 sw3 ip in qp qn mid_i mid_q

* RUN INVERTER
xinv_p stop run vreg vreg sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=3.48 as=3.48 pd=14.3 ps=14.3
xinv_n stop run vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16 ; drives 0.4 pF of shunt gates

* INVERTED BITS
* The bank's off drains are held at vreg through these.
xbit0_p swb0 sw0 vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit0_n swb0 sw0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbit1_p swb1 sw1 vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit1_n swb1 sw1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbit2_p swb2 sw2 vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit2_n swb2 sw2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbit3_p swb3 sw3 vreg vreg sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbit3_n swb3 sw3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* RING
* Q returns to stage i crossed, the one inversion of the ring.
xi vreg vss nbias stop vctrl sw0 sw1 sw2 sw3 swb0 swb1 swb2 swb3 qn qp ip in mid_i vco_stage
xq vreg vss nbias stop vctrl sw0 sw1 sw2 sw3 swb0 swb1 swb2 swb3 ip in qp qn mid_q vco_stage

.ends vco_core
