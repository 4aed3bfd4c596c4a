.subckt vco_bank node vss sw0 sw1 sw2 sw3

* BIT 0
xc0 node b0 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xs0 b0 sw0 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=6.58 ps=6.58 ; 130 Ohm, Q of 16 with the unit at 2.44 GHz; 3 um fingers hit a bin that fails at ff -40 C

* BIT 1
xc1a node b1a sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xs1a b1a sw1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=6.58 ps=6.58
xc1b node b1b sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xs1b b1b sw1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=6.58 ps=6.58

* BIT 2
xc2a node b2a sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xs2a b2a sw2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=6.58 ps=6.58
xc2b node b2b sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xs2b b2b sw2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=6.58 ps=6.58
xc2c node b2c sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xs2c b2c sw2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=6.58 ps=6.58
xc2d node b2d sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xs2d b2d sw2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=6.58 ps=6.58

* BIT 3
xc3a node b3a sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xs3a b3a sw3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=6.58 ps=6.58
xc3b node b3b sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xs3b b3b sw3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=6.58 ps=6.58
xc3c node b3c sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xs3c b3c sw3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=6.58 ps=6.58
xc3d node b3d sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xs3d b3d sw3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=6.58 ps=6.58
xc3e node b3e sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xs3e b3e sw3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=6.58 ps=6.58
xc3f node b3f sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xs3f b3f sw3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=6.58 ps=6.58
xc3g node b3g sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xs3g b3g sw3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=6.58 ps=6.58
xc3h node b3h sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
xs3h b3h sw3 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=6.58 ps=6.58

.ends vco_bank
