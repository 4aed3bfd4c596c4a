.subckt tune_vi vreg vss nbias tune_p tune_n hold vctrl
* nbias is left unused. Tails mirrored from it brought the bias diode's flicker noise to vctrl and had no
* headroom at ss_cold under a 0.7 V input.

* HOLD SWITCHES
xhinv_p holdb hold vreg vreg sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
xhinv_n holdb hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xpass_pn tune_p holdb gate_p vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=22.32 ps=22.32
xpass_pp tune_p hold gate_p vreg sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=22.32 ps=22.32
xpass_nn tune_n holdb gate_n vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=22.32 ps=22.32
xpass_np tune_n hold gate_n vreg sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=22.32 ps=22.32
xshunt_p gate_p hold mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
xshunt_n gate_n hold mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58

* DIVIDER
* Twelve 25 kOhm units: ref at 7/12 of vreg for the centre current, mid at vreg/2 for the hold level.
xdiv1 vreg div1 vss sky130_fd_pr__res_high_po w=0.35 l=24.13
xdiv2 div1 div2 vss sky130_fd_pr__res_high_po w=0.35 l=24.13
xdiv3 div2 div3 vss sky130_fd_pr__res_high_po w=0.35 l=24.13
xdiv4 div3 div4 vss sky130_fd_pr__res_high_po w=0.35 l=24.13
xdiv5 div4 ref vss sky130_fd_pr__res_high_po w=0.35 l=24.13
xdiv6 ref mid vss sky130_fd_pr__res_high_po w=0.35 l=24.13
xdiv7 mid div7 vss sky130_fd_pr__res_high_po w=0.35 l=24.13
xdiv8 div7 div8 vss sky130_fd_pr__res_high_po w=0.35 l=24.13
xdiv9 div8 div9 vss sky130_fd_pr__res_high_po w=0.35 l=24.13
xdiv10 div9 div10 vss sky130_fd_pr__res_high_po w=0.35 l=24.13
xdiv11 div10 div11 vss sky130_fd_pr__res_high_po w=0.35 l=24.13
xdiv12 div11 vss vss sky130_fd_pr__res_high_po w=0.35 l=24.13

* REFERENCE FILTER
* About 20 pF on ref. With the divider's 73 kOhm the pole sits near 110 kHz, so divider noise and rail
* ripple at 1 MHz reach the centre current 9 times weaker, and ref settles to 1% within 7 us of vreg.
xref_cap1 vss ref vss vss sky130_fd_pr__nfet_01v8 w=40 l=10 nf=4 ad=11.6 as=11.6 pd=42.32 ps=42.32
xref_cap2 vss ref vss vss sky130_fd_pr__nfet_01v8 w=40 l=10 nf=4 ad=11.6 as=11.6 pd=42.32 ps=42.32
xref_cap3 vss ref vss vss sky130_fd_pr__nfet_01v8 w=40 l=10 nf=4 ad=11.6 as=11.6 pd=42.32 ps=42.32
xref_cap4 vss ref vss vss sky130_fd_pr__nfet_01v8 w=40 l=10 nf=4 ad=11.6 as=11.6 pd=42.32 ps=42.32
xref_cap5 vss ref vss vss sky130_fd_pr__nfet_01v8 w=40 l=10 nf=4 ad=11.6 as=11.6 pd=42.32 ps=42.32
xref_cap6 vss ref vss vss sky130_fd_pr__nfet_01v8 w=40 l=10 nf=4 ad=11.6 as=11.6 pd=42.32 ps=42.32

* DEGENERATED PAIR
xin_p vctrl gate_p src_p vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.25 nf=10 ad=11.6 as=11.6 pd=45.8 ps=45.8
xin_n fold gate_n src_n vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.25 nf=10 ad=11.6 as=11.6 pd=45.8 ps=45.8
xtail_p src_p vss vss sky130_fd_pr__res_high_po w=1.41 l=8.77 ; 2.3 kOhm
xtail_n src_n vss vss sky130_fd_pr__res_high_po w=1.41 l=8.77
xdeg src_p src_n vss sky130_fd_pr__res_high_po w=1.41 l=6 ; 1.6 kOhm, so the output diode turns off before -0.4 V at every corner

* FOLDING MIRROR
* The tune_n drain current is folded onto vctrl, so the common mode cancels and the difference counts twice.
xfold_in fold fold vreg vreg sky130_fd_pr__pfet_01v8 w=48 l=1 nf=12 ad=13.92 as=13.92 pd=54.96 ps=54.96 ; l=1 for low gm
xfold_out vctrl fold vreg vreg sky130_fd_pr__pfet_01v8 w=48 l=1 nf=12 ad=13.92 as=13.92 pd=54.96 ps=54.96

* CENTRE CURRENT
* A degenerated lvt device with its gate on ref sets the zero-tune current of the output diode, so that
* current follows neither the tune common mode nor nbias.
xcentre vctrl ref src_c vss sky130_fd_pr__nfet_01v8_lvt w=36 l=0.15 nf=9 ad=10.44 as=10.44 pd=41.22 ps=41.22
xcentre_r src_c vss vss sky130_fd_pr__res_high_po w=2.85 l=15.4 ; 1.9 kOhm

* OUTPUT DIODE
* Same length as the triode pfets, so vctrl follows their threshold. Near the negative end of the tune range
* the diode turns off and the mirror pulls vctrl up, which leaves the triode pfets fully off.
xdiode vctrl vctrl vreg vreg sky130_fd_pr__pfet_01v8 w=14 l=0.15 nf=4 ad=4.06 as=4.06 pd=16.32 ps=16.32

.ends tune_vi
