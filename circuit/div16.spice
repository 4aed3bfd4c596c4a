.subckt div16 vreg vss nbias run in_p in_n out_p out_n

* CML LATCH
* Tracks d while ck_p is high and holds while ck_n is high. The tail runs
* fingers x 20 uA from nbias.
.subckt div16_latch vreg vss nbias d_p d_n ck_p ck_n q_p q_n wd=2 wc=4 rl=2 fingers=10
xck1 sense ck_p tail vss sky130_fd_pr__nfet_01v8_lvt w={wc} l=0.15 nf=1 ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
xck2 hold ck_n tail vss sky130_fd_pr__nfet_01v8_lvt w={wc} l=0.15 nf=1 ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
xd1 q_n d_p sense vss sky130_fd_pr__nfet_01v8_lvt w={wd} l=0.15 nf=1 ad={0.29*wd} as={0.29*wd} pd={2*(wd+0.29)} ps={2*(wd+0.29)}
xd2 q_p d_n sense vss sky130_fd_pr__nfet_01v8_lvt w={wd} l=0.15 nf=1 ad={0.29*wd} as={0.29*wd} pd={2*(wd+0.29)} ps={2*(wd+0.29)}
xh1 q_n q_p hold vss sky130_fd_pr__nfet_01v8_lvt w={wd} l=0.15 nf=1 ad={0.29*wd} as={0.29*wd} pd={2*(wd+0.29)} ps={2*(wd+0.29)}
xh2 q_p q_n hold vss sky130_fd_pr__nfet_01v8_lvt w={wd} l=0.15 nf=1 ad={0.29*wd} as={0.29*wd} pd={2*(wd+0.29)} ps={2*(wd+0.29)}
xr1 vreg q_p vss sky130_fd_pr__res_high_po w=1 l={rl}
xr2 vreg q_n vss sky130_fd_pr__res_high_po w=1 l={rl}
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w={5*fingers} l=1 nf={fingers} ad={1.45*floor((fingers+1)/2)} as={1.45*floor((fingers+2)/2)} pd={10.58*floor((fingers+1)/2)} ps={10.58*floor((fingers+2)/2)}
.ends div16_latch

* ENTRY LATCH
* The stage-1 latch with a park device beside each clock transistor. A parked device takes nearly the
* whole tail, so the latch holds (park_hold) or tracks (park_sense) whatever the clock does, and the
* tail current stays as it is.
.subckt div16_entry_latch vreg vss nbias d_p d_n ck_p ck_n q_p q_n park_sense park_hold wd=6 wc=6 wp=1 rl=4.3 fingers=18
xck1 sense ck_p tail vss sky130_fd_pr__nfet_01v8_lvt w={wc} l=0.15 nf=1 ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
xck2 hold ck_n tail vss sky130_fd_pr__nfet_01v8_lvt w={wc} l=0.15 nf=1 ad={0.29*wc} as={0.29*wc} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
xpark1 sense park_sense tail vss sky130_fd_pr__nfet_01v8_lvt w={wp} l=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)} ; 3 um cost 20 mV of input sensitivity
xpark2 hold park_hold tail vss sky130_fd_pr__nfet_01v8_lvt w={wp} l=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xd1 q_n d_p sense vss sky130_fd_pr__nfet_01v8_lvt w={wd} l=0.15 nf=1 ad={0.29*wd} as={0.29*wd} pd={2*(wd+0.29)} ps={2*(wd+0.29)}
xd2 q_p d_n sense vss sky130_fd_pr__nfet_01v8_lvt w={wd} l=0.15 nf=1 ad={0.29*wd} as={0.29*wd} pd={2*(wd+0.29)} ps={2*(wd+0.29)}
xh1 q_n q_p hold vss sky130_fd_pr__nfet_01v8_lvt w={wd} l=0.15 nf=1 ad={0.29*wd} as={0.29*wd} pd={2*(wd+0.29)} ps={2*(wd+0.29)}
xh2 q_p q_n hold vss sky130_fd_pr__nfet_01v8_lvt w={wd} l=0.15 nf=1 ad={0.29*wd} as={0.29*wd} pd={2*(wd+0.29)} ps={2*(wd+0.29)}
xr1 vreg q_p vss sky130_fd_pr__res_high_po w=1 l={rl}
xr2 vreg q_n vss sky130_fd_pr__res_high_po w=1 l={rl}
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w={5*fingers} l=1 nf={fingers} ad={1.45*floor((fingers+1)/2)} as={1.45*floor((fingers+2)/2)} pd={10.58*floor((fingers+1)/2)} ps={10.58*floor((fingers+2)/2)}
.ends div16_entry_latch

* LEVEL SHIFT
* Moves a latch output about 0.7 V down so that the next clock pair's tail keeps its Vds.
.subckt div16_shift vreg vss nbias a_p a_n y_p y_n wf=2 fingers=2
xf1 vreg a_p y_p vss sky130_fd_pr__nfet_01v8_lvt w={wf} l=0.15 nf=1 ad={0.29*wf} as={0.29*wf} pd={2*(wf+0.29)} ps={2*(wf+0.29)}
xf2 vreg a_n y_n vss sky130_fd_pr__nfet_01v8_lvt w={wf} l=0.15 nf=1 ad={0.29*wf} as={0.29*wf} pd={2*(wf+0.29)} ps={2*(wf+0.29)}
xs1 y_p nbias vss vss sky130_fd_pr__nfet_01v8 w={5*fingers} l=1 nf={fingers} ad={1.45*floor((fingers+1)/2)} as={1.45*floor((fingers+2)/2)} pd={10.58*floor((fingers+1)/2)} ps={10.58*floor((fingers+2)/2)}
xs2 y_n nbias vss vss sky130_fd_pr__nfet_01v8 w={5*fingers} l=1 nf={fingers} ad={1.45*floor((fingers+1)/2)} as={1.45*floor((fingers+2)/2)} pd={10.58*floor((fingers+1)/2)} ps={10.58*floor((fingers+2)/2)}
.ends div16_shift

* STOP
* While run is low the master of stage 1 is parked holding and its slave parked tracking, so the chain
* stays static with the ring stopped. Without it the latches self-oscillate on a zero clock.
xstop_p stop run vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstop_n stop run vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* STAGE 1
* The pre-buffer already delivers the clock near 1.0 V, so stage 1 takes it without a
* level shift. Each master reads its slave crossed, which makes the divide by two.
xm1 vreg vss nbias s1_n s1_p in_p in_n m1_p m1_n vss stop div16_entry_latch ; 0.36 mA, 1.8 kOhm for gain at ff, 85 C, low passives
xs1 vreg vss nbias m1_p m1_n in_n in_p s1_p s1_n stop vss div16_entry_latch
xl1 vreg vss nbias s1_p s1_n c2_p c2_n div16_shift wf=16 fingers=4 ; 80 uA a side

* STAGE 2
xm2 vreg vss nbias s2_n s2_p c2_p c2_n m2_p m2_n div16_latch wd=4 wc=12 rl=5 fingers=10 ; 0.2 mA, 2 kOhm
xs2 vreg vss nbias m2_p m2_n c2_n c2_p s2_p s2_n div16_latch wd=4 wc=12 rl=5 fingers=10
xl2 vreg vss nbias s2_p s2_n c3_p c3_n div16_shift wf=6 fingers=2

* STAGE 3
xm3 vreg vss nbias s3_n s3_p c3_p c3_n m3_p m3_n div16_latch wd=2 wc=6 rl=11 fingers=5 ; 0.1 mA, 4 kOhm
xs3 vreg vss nbias m3_p m3_n c3_n c3_p s3_p s3_n div16_latch wd=2 wc=6 rl=11 fingers=5
xl3 vreg vss nbias s3_p s3_n c4_p c4_n div16_shift wf=6 fingers=2

* STAGE 4
xm4 vreg vss nbias s4_n s4_p c4_p c4_n m4_p m4_n div16_latch wd=2 wc=6 rl=11 fingers=5
xs4 vreg vss nbias m4_p m4_n c4_n c4_p s4_p s4_n div16_latch wd=2 wc=6 rl=11 fingers=5
xl4 vreg vss nbias s4_p s4_n out_p out_n div16_shift wf=4 fingers=1 ; output near 0.9 V for cml2cmos

cwire_p out_p vss 10f ; wire load, estimate
cwire_n out_n vss 10f ; wire load, estimate

.ends div16
