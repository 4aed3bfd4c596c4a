.subckt vco_bank node vss sw0 sw1 sw2 sw3 swb0 swb1 swb2 swb3

* BIT 0
* The off drains sit at vreg through the inverted bit, so no drain floats on its history and
* the off junctions are at their least capacitance.
xc0 node b0 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xs0 b0 sw0 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=6.58 ps=6.58 ; 130 Ohm, Q of 16 with the unit at 2.44 GHz; 3 um fingers hit a bin that fails at ff -40 C
xr0 b0 swb0 vss sky130_fd_pr__res_high_po w=0.35 l=88 ; 80 kOhm halved each bit, 3.3 ns for every drain

* BIT 1
xc1a node b1 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xs1a b1 sw1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=6.58 ps=6.58
xc1b node b1 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xs1b b1 sw1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=6.58 ps=6.58
xr1 b1 swb1 vss sky130_fd_pr__res_high_po w=0.35 l=44

* BIT 2
xc2a node b2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xs2a b2 sw2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=6.58 ps=6.58
xc2b node b2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xs2b b2 sw2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=6.58 ps=6.58
xc2c node b2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xs2c b2 sw2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=6.58 ps=6.58
xc2d node b2 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xs2d b2 sw2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=6.58 ps=6.58
xr2 b2 swb2 vss sky130_fd_pr__res_high_po w=0.35 l=22

* BIT 3
xc3a node b3 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xs3a b3 sw3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=6.58 ps=6.58
xc3b node b3 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xs3b b3 sw3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=6.58 ps=6.58
xc3c node b3 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xs3c b3 sw3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=6.58 ps=6.58
xc3d node b3 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xs3d b3 sw3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=6.58 ps=6.58
xc3e node b3 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xs3e b3 sw3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=6.58 ps=6.58
xc3f node b3 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xs3f b3 sw3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=6.58 ps=6.58
xc3g node b3 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xs3g b3 sw3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=6.58 ps=6.58
xc3h node b3 sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3
xs3h b3 sw3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=6.58 ps=6.58
xr3 b3 swb3 vss sky130_fd_pr__res_high_po w=0.35 l=11

.ends vco_bank
