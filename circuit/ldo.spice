.subckt ldo vdd3v3 vss vref ibias_ldo vreg vsense

* BIAS
xbias_diode ibias_ldo ibias_ldo vdd3v3 vdd3v3 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6 ; 20 uA from the bias sink
xbias_copy tail_ref ibias_ldo vdd3v3 vdd3v3 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
xtail_diode tail_ref tail_ref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=40 ps=40
xtail tail tail_ref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=160 l=1 nf=16 ad=46.4 as=46.4 pd=320 ps=320 ; 160 uA, sets the gm behind PSR

* ERROR AMPLIFIER
* fb drives the diode side of the mirror, so a rising rail lifts the pass gate.
xinput_fb mirror fb tail vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=1 nf=8 ad=23.2 as=23.2 pd=160 ps=160 ; near weak inversion
xinput_ref gate vref tail vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=1 nf=8 ad=23.2 as=23.2 pd=160 ps=160
xload_diode mirror mirror vdd3v3 vdd3v3 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=40 ps=40
xload gate mirror vdd3v3 vdd3v3 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=2 ad=5.8 as=5.8 pd=40 ps=40

* PASS DEVICE
xpass vreg gate vdd3v3 vdd3v3 sky130_fd_pr__pfet_g5v0d10v5 w=600 l=0.5 nf=30 ad=174 as=174 pd=1200 ps=1200 ; 16 mA at 3.0 V with the gate still above 1.1 V

* COMPENSATION
xmiller gate miller sky130_fd_pr__cap_mim_m3_1 w=25 l=25 ; 1.25 pF; 1.8 pF gave -32 dB rejection at ss_hot, 0.8 pF a 2.04 V peak on a 1 us ramp
xzero miller vreg vss sky130_fd_pr__res_high_po w=1 l=5 ; 2 kOhm, left-half-plane zero near 45 MHz

* FEEDBACK DIVIDER
xdivider_top vsense fb vss sky130_fd_pr__res_high_po w=1 l=61 ; 3 x 20 kOhm, 30 uA
xdivider_bottom1 fb divider_mid vss sky130_fd_pr__res_high_po w=1 l=61
xdivider_bottom2 divider_mid vss vss sky130_fd_pr__res_high_po w=1 l=61
xfeedforward vsense fb sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pF, cancels the pole of the input gates on fb

* RAIL DECOUPLING
xdecouple vreg vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 ; 5 pF, more costs phase margin

.ends ldo
