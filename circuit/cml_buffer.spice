.subckt cml_buffer vreg vss nbias in_p in_n out_p out_n

* INPUT PAIR
xm1 out_n in_p tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xm2 out_p in_n tail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* LOADS
xr1 vreg out_n vss sky130_fd_pr__res_high_po w=2 l=1.85 ; 0.55 kOhm
xr2 vreg out_p vss sky130_fd_pr__res_high_po w=2 l=1.85

* TAIL
* Sized for 2 mA, but the tail node sits near 0.2 V at a 0.95 V input common mode, so
* about 1.8 mA flows at tt.
xm3 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=500 l=1 nf=100 ad=72.5 as=73.95 pd=529 ps=539.58

cwire_p out_p vss 10f ; wire load, estimate
cwire_n out_n vss 10f ; wire load, estimate

.ends cml_buffer
