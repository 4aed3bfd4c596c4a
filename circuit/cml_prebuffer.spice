.subckt cml_prebuffer vreg vss nbias in_p in_n out_p out_n

* INPUT PAIR
xm1 out_n in_p tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 out_p in_n tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* LOADS
* A gain of about 2 lets the ring's smallest swing (0.37 V at code 15) steer the divider's first clock
* pairs. At unity gain the divider lost count at ff, 85 C and low passives. The shared resistor carries
* the whole tail current and sets the output common mode near 1.0 V, the level those clock pairs need.
xrc vreg common vss sky130_fd_pr__res_high_po w=1 l=1.27 ; 0.8 kOhm
xr1 common out_n vss sky130_fd_pr__res_high_po w=1 l=4.37 ; 1.8 kOhm
xr2 common out_p vss sky130_fd_pr__res_high_po w=1 l=4.37

* TAIL
xm3 tail nbias vss vss sky130_fd_pr__nfet_01v8 w=125 l=1 nf=25 ad=18.85 as=20.3 pd=137.54 ps=148.12 ; 0.5 mA

cwire_p out_p vss 10f ; wire load, estimate
cwire_n out_n vss 10f ; wire load, estimate

.ends cml_prebuffer
